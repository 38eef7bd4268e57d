Design failures
===============

Each failure met during design, with its cause and the fix. Figures are from
the schematic unless noted.

Clock generator
---------------

Non-overlap of 0.77 ns at ff_hot
   One clkdlybuf4s50 in each feedback path gave 1.01 ns at tt and 0.77 ns at
   ff_hot, under the 1.0 ns budget. A clkdlybuf4s15 was added after it, which
   gives 0.85 ns at ff_hot and 1.8 ns at ss_cold (standalone run with 1 pF on
   each phase). The margin at ff_hot is still short of the budget and is
   listed in ``signoff/pending``.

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
   At the clock edge the drain nodes jump by about 1 V and kick the ladder taps
   by about 100 mV differential. A 93 ohm ladder segment reduces it, but with
   14 comparators firing together it still sets the sub-ADC threshold errors.
