# mdac1_residue CPU, attempt 2

Run: the deck of attempt 1 with `.options reltol=2e-3 abstol=1e-10 klu`, `signoff sim` at tt through a second configuration, under `/usr/bin/time -f %U`, schematic.

| Setting | CPU minutes | error_mv | flash1_before_amplify_ns | Largest change of one residue |
|---|---|---|---|---|
| reltol 1e-3 (copy of the attempt 1 deck) | 9.58 | 0.497 | 1.423 | reference |
| reltol 2e-3, abstol 1e-10 | 7.72 | 0.549 | 1.488 | 0.35 mV (input +507 mV) |

Design as run: as in attempt 1.

Analysis: the looser setting saves 19%. Every residue but one stays within 0.03 mV, and the stage codes are the same. The residue of the top input (477 mV, the largest output swing) moved by 0.35 mV, which is more than a tenth of the margin at ss_cold (3 mV limit, 1.06 mV there, 0.19 mV), so the setting is rejected. Even kept, it would leave the bench at about 7 minutes against 5.

Next: a larger truncation tolerance (trtol) at the kept reltol, which acts on the rejected time points at the clock edges.
