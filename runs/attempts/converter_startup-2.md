# converter_startup, attempt 2

Run: `signoff sim signoff/adc.toml converter --corner CORNER -j 1`, schematic, one run at each corner.

| Corner | startup_cycles | flash1_before_amplify_ns | sndr_db | CPU minutes |
|---|---|---|---|---|
| tt | 2.0 | 0.804 | 61.92 | 34.7 |
| ss_cold | 2.5 | 1.427 | 60.72 | 36.7 |
| ff_hot | 2.5 | 0.643 | 62.51 | 33.9 |

The ss_cold run was made before the last change to the comparator latch and decoder (MRXN and MRXP 0.65 um, 2 fF on xn and xp, the decoder's hold devices and node capacitors); tt and ff_hot are the design as committed.

Design as run: every OTA has an active-high RST input. While RST is high, low-Vt transmission gates hold OUTP and OUTN at VCM and the CMFB control node at `bref`, so the sense and refresh capacitors start with the charge VCM - bref that the loop settles to. The bench drives RST from a power-on reset source that follows the supply ramp through 1 kohm and falls in 2 ns at 0.65 us, 150 ns after the 0.5 us ramp. The boost capacitors are judged just before PH1 rises, at the end of their precharge.

Analysis: at tt the output common modes of the SHA, MDAC1 and MDAC2 are within 3.9 mV of VCM from the first active phase on, and the count is set by the first check one clock period after the ramp. Released at 0.58 us, before the first clock edge, MDAC2 started 150 mV off at ss_cold, because the release fell inside its amplify phase; released at 0.65 us every OTA starts within 14 mV (local start-up deck of the SHA, MDAC1 and MDAC2 without the sub-ADCs). The switches are 4 um (NMOS) and 8 um (PMOS) wide: 2 um and 4 um left the outputs 0.5 V low at ss_cold, where the 5.7 pF load gates are dragged up with the supply. The boost charge at the end of the precharge spans 1.7957 to 1.7963 V over the last 64 conversions at tt, independent of the input.

Next: none; the row is met at every corner.
