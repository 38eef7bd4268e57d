Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below names a concrete failing case, how serious it is, the fix
that was folded into the design, and the bench or run that covers it. A second
reading of the plan added the cases D1 and D2. Where a bench does not yet meet
its figure, the row stands in ``signoff/pending`` with its best value.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - MDAC1 amplified from the previous residue. A step from -504 mV to
       +504 mV left 3.2 mV after 44 ns, and an open-loop output with an offset
       rails and leaves 4.1 mV.
     - Each OTA shorts its outputs while its stage samples (the SHA while it
       tracks), so every amplify step starts from VCM. GBW of 230 MHz or more.
     - ``mdac1_residue``: an input inside the outer end of every sub-range,
       each applied after an input of the opposite extreme.
   * - R2
     - serious
     - The OTA swing equals the residue range. A full VR residue plus 10 mV of
       common-mode error needs 0.268 V per side, and the gain at VCM overstates
       the gain there.
     - DC gain of 72 dB held over 0.30 V per side around VCM.
     - ``loops`` DC sweep (project row ``ota_swing``), ``mdac1_residue`` at
       the outer sub-ranges.
   * - R3
     - serious
     - The outermost comparators have the worst offset. At ss_cold an input
       device gated at T2 (0.676 V) barely conducts.
     - Input devices chosen and sized for the outermost taps.
     - ``comparator_offset`` on T2/T30 at every corner, 40 samples.
   * - R4
     - serious
     - Unequal gm of the signal and reference pairs shifts a threshold by about
       21 mV, which with 2.4 sigma of offset exceeds the 32 mV redundancy.
     - Redundancy split into 24 mV random, 4 mV systematic, 2.5 mV OTA offset
       and 1.5 mV margin. Every FLASH1 comparator is benched on its own taps.
     - ``subadc_thresholds`` (project row ``subadc_threshold_error``) with the
       signal common mode at VCM +/- 10 mV.
   * - R5
     - serious
     - A thick sampler with its body at VSS has a threshold of about 1.40 V at
       a 1.156 V input at ss_cold, and on-resistance spans 40 to 170 ohm.
     - Sampler in an isolated p-well over deep n-well with its body on the
       input, and a clocked low-Vt PMOS beside it.
     - ``switch_ron`` (project rows ``sampling_switch_ron`` and
       ``sampling_switch_ron_variation``), and the crossing ss with cap low.
   * - R6
     - serious
     - Thin switches passing VCM to VREFP are barely on at ss_cold. The SHA
       flip switch needs 1.3 kohm or less.
     - Low-Vt devices for every such switch.
     - ``loops`` (the SHA loop includes the flip switch at its on-state),
       ``mdac1_residue`` at ss_cold.
   * - R7
     - serious
     - A late FLASH3 decision at ss_cold lands near the DCL register edge, and
       a bench that reads the bits at fixed times never sees it.
     - The DCL captures each word half a clock period after its decision. The
       converter bench samples the latch outputs at the transistor clock edges
       less the register setup time from the kit's Liberty at that corner.
     - ``converter`` at every corner.
   * - R8
     - serious
     - The summed bench budgets exceed the CI time, and the converter bench
       alone reaches the default run limit.
     - The converter bench saves only latch outputs, clocks, OTA outputs,
       boost caps and supply currents. Its ``minutes`` is set from a measured
       run.
     - CPU time of the converter bench at tt, recorded in ``runs/``.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R9
     - minor
     - With 0.3 pF of top-plate parasitic the MDAC1 feedback factor is 0.105
       and the time constant 7.2 ns at 210 MHz.
     - GBW of 230 MHz or more, so the time constant is 6.6 ns or less.
     - ``loops`` (``gbw_mhz``), ``ota_settling``, ``mdac1_residue``.
   * - R10
     - minor
     - The SHA load at ss_cold is about 2.4 pF, and a loop set for 60 degrees
       on 2.2 pF gives 57.8 degrees.
     - Second pole placed for 60 degrees on 2.5 pF.
     - ``loops`` (``pm_sha_deg`` at every corner).
   * - R11
     - minor
     - An SC CMFB with a refresh ratio of 1/4 needs 15 to 18 cycles to settle.
     - Refresh cap equal to the sense cap.
     - ``converter`` (``startup_cycles``), ``ota_settling``.
   * - R12
     - minor
     - Flash kickback can reach MDAC1 if a comparator fires before the top
       plates open.
     - Each flash clock is derived from its top-plate phase through a fixed
       delay.
     - ``converter`` (edge order), ``mdac1_residue``.
   * - R13
     - minor
     - The decision window was not bounded.
     - From PH2E (PH1E) falling to the amplify phase at least the decision,
       latch and decoder time plus 0.3 ns.
     - ``converter`` at ss_cold.
   * - R14
     - minor
     - The SNDR budget missed the stretch goal and ignored the top-plate
       parasitic in kT/C.
     - Budget recomputed: 1.9e-7 V2, 58.2 dB.
     - ``model`` (not built yet).
   * - R15
     - minor
     - The outer sub-ranges reach the full VR at full scale.
     - The gain must hold over the whole range.
     - ``mdac1_residue`` at the outer sub-ranges.
   * - R16
     - minor
     - The SHA spectrum bench drove 1 Vpp where its row asks for full scale.
     - ``sha_sfdr`` drives 1.024 Vpp.
     - ``sha_sfdr``.
   * - R17
     - minor
     - The extracted-layout rows pass on the schematic until the front end is
       drawn.
     - ``frontend_layout`` stays in ``signoff/pending`` until then.
     - ``signoff/pending``.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - The DCL hold check used the slow decision delay for every input. With
       capture on the edge that also starts the next decision, a fast corner
       could mix old and new bits while every row passes.
     - The DCL is clocked by the converter clock CLK. FLASH1 and FLASH3 words
       are captured on its falling edge and FLASH2 words on its rising edge,
       half a period after each decision, so the next decision is half a
       period away from every capture edge. The flow's constraints give the
       inputs a separate minimum delay from the fastest decision.
     - ``converter`` at every corner (words sampled at the capture edges less
       setup); the ``flow`` hold slack once the flow is built.
   * - D1a
     - minor
     - At ss_cold, with extracted clock generator cells, flash latch outputs
       change again as comparators reset, nanoseconds after the registering
       edge.
     - None: hold margin there is those nanoseconds less clock insertion.
     - No bench; kit SPICE cells hide it.
   * - D2
     - serious
     - The plan allowed thin switches with boosted gates. A thin MDAC2 switch
       with a boosted gate at ff_hot would see 2.94 V, and ``thin_device_voltage``
       only measures the front-end run.
     - Every switch with a boosted gate is g5v0d10v5. Thin switches use
       low-Vt devices with gates between VSS and VDD, and no MDAC switch is
       boosted.
     - ``sha_sfdr`` (``thin_vmax_v`` over every thin device of the SHA, MDAC1
       and FLASH1); the MDAC cells have no boosted node.

Changes to the plan since the review
------------------------------------

The changes below were made during design. They have not been through an
independent review yet. Each lists the case that forced it and the runs that
cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Case
     - Severity
     - Failing case
     - Change
     - Covered by
   * - C1
     - serious
     - A StrongARM with the signal and reference pairs on its own input
       kicked the ladder taps by about 100 mV differential at each clock edge.
       With 14 comparators firing together the FLASH1 thresholds moved by 10 to
       32 mV, and the offset sigma was 8.5 to 11 mV.
     - A static preamplifier (gain about 5.5) ahead of the latch, with one pair
       for INP against REFP and one for INN against REFN, each on its own tail.
       The 43 comparators draw about 2.5 mW at tt, inside the 6 mW budget of
       the non-OTA blocks.
     - ``comparator_offset``, ``subadc_thresholds``, ``converter`` (power and
       decision timing).
   * - C2
     - serious
     - The OTA output common mode sat up to 25 mV from VCM at ff_hot, outside
       the 10 mV band of the start-up row.
     - The CMFB refresh reference comes from a replica of the output stage held
       at VCM by a small amplifier.
     - ``ota_settling`` (``cm_error_mv``, ``startup_cycles``), ``converter``
       (``startup_cycles``).

Second round
------------

A second review read the specification, the updated plan and the blocks that
changed after the first complete circuit (the preamplified comparator, the
replica-referenced CMFB, the clock generator, the capture edges of the
correction logic and the converter bench). Its CPU figures were checked on the
first 15 cycles of the converter at tt with a ``.tran`` step of 0.5 ns and of
2 ns.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - The model has no sampling instant. The transistors sample when PH1E
       opens the top plates, 0.25 to 0.6 ns after the CLK edge, which is worth
       2.7 to 6 LSB rms on the 4.84 MHz input against the 1 LSB agreement
       limit.
     - The sampling instant at each corner becomes a model parameter measured
       on the transistors, and the converter bench feeds the model the input
       at those instants. Not built yet: it comes with the model.
     - ``model_agreement`` at every corner, once the model is built.
   * - S2
     - serious
     - The start-up rule was wrong. With the load-gate capacitance on the
       CMFB control node each refresh leaves 0.45 of the error, so the
       converter took 10 cycles against 8.
     - Each OTA holds its outputs at VCM and its CMFB control node at
       ``bref`` while a power-on reset is high. The reset follows the supply
       ramp and is released 150 ns after it, so every loop starts from the
       charge that it settles to.
     - ``converter_startup`` at every corner.
   * - S3
     - serious
     - CI took 58 minutes on 8 cores, and its runs summed to about 300 CPU
       minutes. On a 2-core machine that is about 150 minutes, over CI's
       120-minute limit.
     - Each bench's step, tolerances and method were chosen from a measured
       comparison at two settings (``runs/settings.md``). The converter
       record starts 4 cycles after the first clock edge, the residue bench
       starts from the power-on reset with three warm-up inputs from its own
       order, and neither the residue bench nor the SHA spectrum run carries
       the correction logic registers. The residue bench reads the outer end
       of every sub-range (19 cycles in place of 33), and the ladder fault is
       judged at tt alone. CI on commit 470f5be still used 269 CPU minutes, at
       least 135 minutes on 2 cores (``runs/cpu.md``: converter 30.4 / 36.7 /
       27.4 CPU minutes a corner for its transistor run against 20,
       ``sha_sfdr`` 28.3 to 35.8 against 10, ``mdac1_residue`` 6.4 to 9.3
       against 5), because every time point evaluates the real load of the
       next stage and the clock generator, and a 63-sample SHA record reads
       the SFDR several decibels off. A MIM-cap delay in the clock generator
       brought CI to 179 CPU minutes but was taken out after the fourth round
       (N1 to N3). The budget stays open in ``signoff/pending``.
     - ``runs/cpu.md`` and the CI time in ``runs/ci.md``. The model bench,
       characterisation included, took 3.2 to 4.0 CPU minutes against 3.
   * - S4
     - serious
     - The drawn front end could not pass LVS with the well diode in the
       schematic, and that diode was an n+ to p-well junction with 3.5 times
       the capacitance of the real one.
     - The p-well to deep n-well junction left the cell for ``spice/sha.spice``
       as the kit's pw2dn junction with the drawn well area.
     - LVS in ``signoff/frontend.toml``, ``sha_sfdr`` on the extracted front
       end.
   * - S5
     - minor
     - No bench showed the stability of the amplifier that holds the CMFB
       replica at VCM.
     - The ``loops`` bench opens the replica loop at the gate of MRA1 in a
       copy of the cell and prints ``pm_cmref_deg``, the worse margin with the
       refresh switches open and closed. The amplifier needed no change.
     - ``cmfb_reference_phase_margin`` (``loops``) at every corner.
   * - S6
     - serious
     - The kit's standard-cell netlists carry no junction areas, so stack
       nodes of the comparator's set-reset latch, the DAC decoder and the
       clock generator swung past the rails and failed the device-voltage row
       on a modelling error.
     - The comparator's set-reset latch and the DAC decoder are own gates with
       junction areas, the decoder one leaf cell that both MDACs use through
       the stage level, and a resistor between the preamplifier outputs keeps
       them under VDD during the latch reset. The clock generator's feedback
       uses short-channel delay cells. ``make kit-stress`` repeats the stress
       run with every standard cell from its extracted layout. The row is
       still missed at tt and ff_hot in the kit's own cells: the correction
       logic register (dfxtp_1) lifts an isolated master-latch node to 2.24 V
       at ff_hot from its extracted layout, and the clock generator reads
       2.12 V there. Every kit flip-flop tried (thirteen types) lifts the same
       node by 0.2 to 0.3 V. In the CI run on commit a8e1c11 (extracted front
       end) own cells read 1.86 V at tt, 1.74 V at ss_cold
       and 2.04 V at ff_hot. The row stays open after three attempts.
     - ``thin_device_voltage`` at every corner.
   * - S7
     - minor
     - The FLASH1 decision window at ss_cold held by about 0.2 ns.
     - The comparator clocks rise faster (CK2 on a clkbuf_16, CK1 on a
       clkbuf_8), and the time from the last FLASH1 output to the start of
       MDAC1's amplify phase is a project row with a 0.3 ns floor.
     - Project row ``flash1_before_amplify`` (``converter``) at every corner,
       and the crossings in ``runs/crossings.md``.

Third round: model, correction logic bench and flow
---------------------------------------------------

A third review read only the specification, the plan and a description of the
model, its characterisation, the logic bench, the flow, the two planted faults
of this part, the long records and the CPU figures. Its cases were worked with
a small DCL and model of its own, built from the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - serious
     - The whole CI run was 250 CPU minutes before the model, and the model
       adds about 36 (characterisation in the converter at three corners, the
       model bench, its fault, the logic bench and the flow). On a 2-core
       machine that is at least 143 minutes against the 120-minute limit.
     - The model fault runs at tt alone (M6). The flash outputs of the
       converter are loaded by the input stage of the correction logic's
       register in place of the whole register, which is only their load
       there. The CPU budget stays open where it is still missed.
     - ``runs/ci.md``, ``runs/cpu.md``, ``signoff/pending``
   * - M3
     - serious
     - A sampling instant fitted on a few near-Nyquist conversions covers
       little of the input's phase, so distortion leaks into the fitted gain
       and delay. 30 ps of delay error takes the agreement from 0.81 to
       0.98 LSB rms.
     - The stages deck reads a 4.44 MHz sine over five conversions after two
       warm-up conversions. The instant is taken from the CLK pin's 50%
       crossing in the deck and from the clock edge in the model, whose time
       precision is 1 ps. The parameters were checked against a whole
       converter run (``runs/characterise.md``).
     - ``model_agreement`` at every corner
   * - M4
     - serious
     - Both resets of the logic bench fell while the clock ran, so a register
       without a reset value was loaded with known data before release and no
       unknown code was seen.
     - The power-up reset is released before the first clock edge, and every
       code bit is counted from then on. With the reset of ``word1_aligned``
       removed, the bench counts 10 unknown bits.
     - ``logic_reset_unknowns``, ``tests/test_logic.py``
   * - M5
     - minor
     - A characterisation of the stages from the supply ramp was estimated at
       3.2 to 6.8 CPU minutes against its 3-minute budget.
     - The stages deck runs two warm-up conversions after the supply ramp.
       It took 3.7, 4.3 and 2.9 CPU minutes at tt, ss_cold and ff_hot, and
       the budget stays open.
     - ``runs/cpu.md``, ``runs/attempts/characterise_cpu-*``
   * - M6
     - minor
     - The model fault reran the model bench at three corners although the
       slip is the same at every corner.
     - The fault is judged on ``model_sndr_typical``, the model SNDR at tt.
     - ``[[fault]] mdac1_flip_cap``
   * - M7
     - minor
     - At an input of exactly n mV the strict comparison of the comparators
       and the reference floor(vin / 1 mV) disagree.
     - An input within 1 uV of a 1 mV edge may take either neighbouring code,
       and such checks are counted apart (``edge_vectors``). The ramp sits
       0.1 mV off the edges.
     - ``logic_failures``
   * - M8
     - minor
     - The model never gives an inconsistent comparator pair, so a DCL that
       decodes a pair differently from the DAC would pass.
     - A second copy of the DCL takes 2,048 random comparator words, bubbles
       and inconsistent pairs included, and each code is checked against
       the DAC's pair function computed in the testbench. A pair decode that
       agrees on every thermometer word gives 2,013 failures.
     - ``logic_failures``, ``tests/test_logic.py``
   * - M9
     - minor
     - The 64 compared conversions start 4 cycles after the first clock edge,
       inside the 8 cycles that the start-up budget allows.
     - The converter settles within 2.0 to 3.0 cycles at every corner
       (``converter_startup``), so the first compared sample follows a
       settled converter. The model is fed the same input at the same edges.
     - ``converter_startup``, ``model_agreement``

Claims not upheld in this round:

- M2 held that the planted logic fault (FLASH2 captured on the falling edge)
  changes no code, because a half-period delay is still valid at the summing
  edge. In ``rtl/dcl.sv`` the stage 2 word passes a rising-edge register and
  then a falling-edge alignment register, so a word captured on the falling
  edge reaches the sum one conversion late. The bench gives 2,463 failures
  with the patch applied.
- A missing clip cannot be seen, because 512 + 64 D1 + 8 D2 + D3 - 8 spans
  exactly 0 to 1023 for every word. The inputs beyond full scale still check
  both ends.

Fourth round: changes for simulation time
-----------------------------------------

A fourth review read only the specification, the plan and a description of
three changes made to cut CI time: a buffer ramping a MIM capacitor as the
clock generator's feedback delay, the residue bench reduced to the outer end of
every sub-range, and the ladder fault judged at tt alone. Delays were taken from
the kit's Liberty tables, which reproduced the measured non-overlap within 6 to
10%.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - serious
     - Two cap_mim_m3_1 devices in the clock generator break the block list,
       which asks for a non-overlapping clock generator built from
       sky130_fd_sc_hd cells.
     - The five dlymetal6s6s_1 cells a path were restored. Three
       dlygate4sd3_1 a path, the cells-only alternative, put 2.40 V on their
       own devices at ff_hot (``runs/attempts/converter_cpu-5.md``).
     - ``xschem/clockgen.sch``
   * - N2
     - serious
     - The RC delay is shortest in the cold with the capacitor's low corner:
       about 1.03 ns of non-overlap at ff, -40 C and 1.98 V with cap low,
       against 1.0 ns, a point inside the specification's ranges that no run
       covers.
     - Removed with N1. The delay cells are slowest to fastest at ff_hot,
       where ``clock_nonoverlap`` is judged.
     - ``clock_nonoverlap``
   * - N3
     - serious
     - The SHA output SFDR fell from 78.8 to 71.5 dB at tt and from 71.4 to
       70.0 dB at ss_cold with the new delay, and no timing change explains
       a spur of 136 uV against 59 uV.
     - Removed with N1. The cause was not found (``doc/failures.rst``).
     - ``frontend_sfdr``
   * - N4
     - minor
     - The only device-voltage figure for the new path came from the path
       alone.
     - Removed with N1.
     - ``thin_device_voltage``
   * - N5
     - serious
     - A half-width middle segment moves the +/-32 mV thresholds by 14.5 mV
       differential, but the fault reads 8 mV, so the figure might be per
       side and the 4 mV budget judged at 8 mV.
     - Not upheld. ``subadc_thresholds`` searches the differential trip
       against the ideal differential threshold within +/-8 mV, and a trip
       outside the window reads as its edge, so 8 mV is the window's limit.
     - ``subadc_threshold_error``
   * - N6
     - minor
     - CI still uses more than 160 CPU minutes.
     - The budget stays open with its per-bench figures.
     - ``signoff/pending``, ``runs/cpu.md``

Claims not upheld in this round: the 16-input residue set keeps every
sub-range and stage code with both residue signs, and its worst errors agree
with the 30-input runs within 0.08 mV. Each input follows one of the opposite
sign, at least 438 mV away. A tt-only fault row proves the slip as the
all-corner row did, since the ladder ratio does not change with the corner.
