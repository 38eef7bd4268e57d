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
     - ``mdac1_residue``: two inputs inside the edges of every sub-range, each
       applied after an input of the opposite extreme.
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
