Design failures
===============

Each failure met during design, with its cause and the fix. Figures are from
the schematic unless noted.

Clock generator
---------------

Non-overlap of 0.77 ns at ff_hot
   One clkdlybuf4s50 in each feedback path gave 1.01 ns at tt and 0.77 ns at
   ff_hot, under the 1.0 ns budget. A second delay cell after it (clkdlybuf4s15,
   then clkdlybuf4s25) gave only 0.85 and 0.89 ns. Two clkdlybuf4s50 in series
   give 1.02 ns at ff_hot, 1.32 ns at tt and 2.31 ns at ss_cold (standalone run
   with 1 pF on each phase).

Bootstrap switch and SHA front end
----------------------------------

Deep n-well diode stops the transient
   Under the kit's scale option the internal series resistance of the plain
   ``diode_pw2nd`` models becomes a near-short, and the transient ends with
   "timestep too small" at a well area of a few um2. The wrapper
   ``diode_pw2nd_05v5_esd``, which holds the same junction without that
   resistance, models the sampler's p-well.

Bottom plate driven below VSS
   The falling PH1B edge at the start of tracking pulled the floating boost
   capacitor 0.5 V below VSS and put 2.3 V on the thin PMOS beside the bottom
   plate switch. A clocked low-Vt NMOS (gate on PH1) in parallel holds the
   bottom plate, leaving about 25 mV of undershoot.

Boost lost through the precharge device
   The precharge PMOS, with its gate on the sampler gate, leaked boost charge
   back to VDD while the bottom plate rose. It now has its own gate node,
   pulled to the top plate while tracking and to VSS while holding.

Boost under 0.9 VDD
   The sampler's gate charge, which depends on the input, took part of the
   boost charge. The boost capacitor went from 2.5 pF to 7.2 pF.

On-resistance of 44 ohm at slow-hot, low supply
   The sampler went from 160 um to 208 um wide, giving 33.7 ohm there.

Top-plate and flip switches too weak at ss_cold
   The first size gave 570 ohm. NMOS 40 um and PMOS 80 um give 285 ohm at
   0.9 V at ss_cold.

OTA
---

Output common mode pinned at 1.69 V in the loop bench
   A 1 Tohm DC path on the CMFB node lost to gate leakage. The bench uses
   100 Mohm, whose pole is far below the band.

Top current sources in triode
   The cascode bias left 0.15 V across them. A narrower bias diode now gives
   0.42 to 0.49 V.

DC gain of 76.7 dB at tt
   Longer cascode and load devices and more headroom for the top sources
   raised it to 82.9 dB.

SHA phase margin of 44.7 degrees at ss_cold
   The flip switch on-resistance, a low folding-node pole and 20% less
   second-stage current at ss_cold. A larger flip switch, a shorter NMOS
   cascode, matched sink lengths and a larger nulling resistor give 63.4
   degrees.

Power of 6.7 mW at tt
   Matching the sink and output lengths raised the mirrored current by 28%.
   Narrower output devices bring it to 5.7 mW.

Comparator
----------

Hysteresis from a NAND set-reset latch
   The NAND input load depends on the latch state, which gave about 2 mV of
   hysteresis. Inverter buffers drive a NOR latch instead.

Threshold moves with the common mode
   A plain input device gated at T2 has 3 to 6 times less gm than one at T30
   at ss_cold. Source degeneration of each input device flattens gm across
   the taps.

Floating sources under a tail switch
   During reset the sources charged to about 0.96 V and the weak device
   turned on late. The clocked switch moved to the drain side.

Latch device mismatch
   nfet_01v8 latch devices at W=2 L=0.15 referred 23 mV of offset to the
   input. Low-Vt devices at W=4 L=0.5 give about 9 mV.

Kickback of the drain-side switch
   At the clock edge the drain nodes jump by about 1 V and kicked the ladder
   taps by about 100 mV differential. With 14 comparators firing together the
   sub-ADC thresholds moved by 10 to 32 mV, and the offset sigma was 8.5 to
   11 mV. A static preamplifier now sits in front of the latch (two pairs with
   their own tails, each comparing one signal input with one reference input),
   which keeps the kickback off the taps and divides the latch offset by its
   gain. The ladder went back to 500 ohm segments.

Slow taps after a large input step
   Signal steps couple through the preamplifier's gate capacitance into the
   ladder taps. With 1 kohm segments the middle taps lagged by about 4 mV in
   the threshold bench. 500 ohm segments settle within the bench's 3.4 ns.

Preamplifier tail near triode at ss_cold
   A tail under a pair gated at T2 kept only 83 mV, so the two pairs' gm
   differed by 18% and 10 mV of common mode moved the thresholds by 1.6 mV.
   Tails four times wider lower Vdsat from 0.15 to 0.09 V.

Latch slowed by its wire loads
   Wire loads of 5 fF and 3 fF raised the ss_cold decision time to 1.25 ns,
   and 10 of 40 samples failed the decision test. The estimates were cut to
   3 fF on the preamplifier outputs and 1 fF on the latch nodes, which fit a
   compact cell.

OTA common mode
---------------

Output common mode 8 to 25 mV off VCM
   The refresh reference came from a diode replica whose devices saw other
   drain voltages than the output stage, and with a switched-capacitor loop
   the output common-mode error equals that difference. A replica of the
   output stage, held at VCM by a small amplifier that drives its load gate,
   now makes the reference. The error is 0.1 to 2.9 mV at every corner.

Single-finger replica
   A one-finger replica draws 7.5% less current than the multi-finger output
   device at the same density. The replica now has the output stage's finger
   width.

Refresh capacitor not reset at ss_cold
   Minimum-size refresh switches (16 ns) left 7.8 mV of error within 47 ns.
   They are 2.4 to 5 times wider.

Slow common-mode start-up
   The 5.7 pF gate of the output loads let the error fall by only 0.64 a cycle.
   Doubling the refresh capacitor gives 2 to 5 cycles.

Converter and benches
---------------------

Residue judged against the nominal reference
   The first residue run gave 5.6 mV at tt, growing with the stage code. The
   two ladders draw their current through the bench's 5 ohm reference sources,
   so VR at the MDAC is about 0.8 mV below 512 mV, and the ideal residue was
   computed with 512 mV. The bench now takes VR from the reference nodes at the
   stage. The remaining error is the gain error of about 0.07%.

Converter bench over its run limit
   With Gear integration and a relative tolerance of 3e-4 the converter ran
   over 30 minutes at tt without finishing. ngspice's statistics over the first
   0.75 us showed 13,441 equations, 3.7 iterations a time point and 75% of the
   time in device evaluation (2,392 transistors). The benches now use
   trapezoidal integration with a relative tolerance of 1e-3 and the KLU
   solver.

Open failures
-------------

Thin devices above 2.05 V in the SHA spectrum run
   The ``sha_sfdr`` stress run (SHA, stage 1 and the clock generator, every
   node saved over six cycles) shows two causes. The kit's standard-cell SPICE
   gives no junction areas, so the inner node of a series stack (the PMOS pair
   of a NOR2 in the comparator latch, the NMOS stack of a NAND3 in the MDAC
   decoder) has almost no capacitance and is pushed 0.6 to 0.8 V past a rail
   when the stack turns off (2.6 V at tt). In the project's own cells, the
   latch reset of each comparator couples through the gate-drain capacitance
   of the latch input pair onto the preamplifier outputs, which sit near VDD
   when the preamplifier is far from balance, and lifts them 0.46 V above VDD
   at ff_hot (2.44 V from drain to body of a preamplifier input device). Both
   are open. The fixes in view are to simulate the standard cells from their
   extracted layout, and to hold the preamplifier outputs during the latch
   reset (more capacitance there, or a slower reset edge).

Non-overlap under the real loads
   In the converter run the non-overlap is 0.93 ns at tt and 0.70 ns at
   ff_hot, against 1.32 ns and 1.02 ns in the standalone run with 1 pF loads.
   The phases drive more than that, and the 50% crossing of the loaded phase
   arrives later. Open: the feedback must be taken after the final drivers
   with more delay, or the budget checked at the switches' thresholds.

Common-mode start-up after the supply ramp
   The bench clock starts one cycle after the 0.5 us supply ramp, so no OTA
   refreshes its CMFB during the ramp and the output common modes start about
   0.54 V low. They then fall by about 0.45 a cycle, and the last one is within
   10 mV of VCM about 9 cycles after the ramp at tt, against 8. Open: precharge
   the sense capacitors during the ramp, or keep the refresh running.
