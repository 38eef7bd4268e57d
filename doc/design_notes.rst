Design notes
============

Sampling switch and bootstrap
-----------------------------

Each SHA input is sampled by ``bootstrap_switch``, which follows the improved
gate bootstrap of "A 10b 150 MSample/s 1.8V 123 mW CMOS A/D Converter"
(section III.1). The sampler is a thick-oxide NMOS (MN) with a bootstrapped gate,
in parallel with a low-Vt PMOS (MP) whose gate is PH1B. MN sits in an isolated
p-well over deep n-well with its body tied to IN, so its threshold does not rise
with the input. The p-well to deep n-well junction is modelled by DW.

While PH1 is low, MC charges the top plate of the boost capacitor CB to VDD, MB
holds its bottom plate at VSS, and MG holds the sampler gate G at VSS. When PH1
rises, M11 connects the top plate to G and the bottom plate is connected to IN,
so G settles at IN plus the charge stored on CB, less what is shared with the gate
of MN and the wiring of G. The boost is at least 0.9 VDD at every corner with the
7.2 pF capacitor. MN's gate holds an accumulation charge during the hold phase that
grows with IN, so the boost falls by about 25 mV over the input range. MP conducts
more at the top of the range and makes up for it.

Three details carry the technique of the reference. Every device whose terminals
rise above VDD is a g5v0d10v5 device, and every other device is a thin one. M13
ties the gate of the precharge device MC to the top plate as soon as PH1B falls,
so MC is off before the bottom plate rises and no boost charge flows back into
VDD. It plays the part of the turn-off switch M13 of the reference. The bottom plate is
driven through a CMOS pair, the boosted thick M9 and the clocked thin M10, so M9
stays small and adds little to the top-plate parasitic. A clocked low-Vt NMOS
(M12) completes that pair. Without it, the falling PH1B edge would pull the
floating bottom plate about 0.5 V below VSS at the start of tracking and put
2.3 V across M10.

The top-plate switches (PH1E) and the flip switches (PH2) of ``sha_frontend`` are
low-Vt transmission gates with their gates between VSS and VDD. The top-plate
switches pass VCMI anywhere from 0.5 to 1.1 V. The flip switches pass the
amplifier output (0.6 to 1.2 V) with at most 290 ohm at ss_cold, so their pole
stays far above the SHA loop crossover. PH1E falls before PH1, so the top plate
opens first and the charge injected by the input switch does not reach the
sampled charge.

The kit's plain ``diode_pw2nd_05v5`` gives a series resistance that ngspice turns
into a near-short under the kit's scale option, which breaks the transient at
large areas. DW therefore uses the kit's ``diode_pw2nd_05v5_esd`` wrapper, which
contains the same junction with that resistance removed. Its area is the well
area divided by the wrapper's factor of 1.54.

The table gives each device's largest voltage between any two of its terminals
in normal operation at 1.98 V and 105 C, taken from the ``switch_ron`` testbench
and a transient of the front end tracking a full-scale 4.92 MHz sine with VCMI at
0.9 V.

.. list-table::
   :header-rows: 1
   :widths: 10 22 8 10 50

   * - Device
     - Model
     - Oxide
     - Vmax (V)
     - Reason
   * - MN
     - nfet_g5v0d10v5
     - thick
     - 1.88
     - Gate reaches VDD + VIN (3.06 V) above VSS, over a well that follows IN
   * - MP
     - pfet_01v8_lvt
     - thin
     - 1.99
     - All terminals between VSS and VDD
   * - DW
     - diode_pw2nd_05v5_esd
     - n/a
     - 1.40
     - Reverse biased by VDD - IN
   * - CB
     - cap_mim_m3_1
     - n/a
     - 1.98
     - Holds VDD
   * - MC
     - pfet_g5v0d10v5
     - thick
     - 2.17
     - Drain and well on the top plate, which reaches VDD + VIN
   * - M13
     - pfet_g5v0d10v5
     - thick
     - 2.97
     - Source on the top plate, gate at VSS while tracking
   * - M14
     - nfet_g5v0d10v5
     - thick
     - 3.13
     - Drain follows the top plate while tracking
   * - MB
     - nfet_01v8
     - thin
     - 1.98
     - Bottom plate stays between VSS and VIN
   * - MG
     - nfet_g5v0d10v5
     - thick
     - 3.02
     - Drain on the boosted gate
   * - M11
     - pfet_g5v0d10v5
     - thick
     - 2.97
     - Source and drain on the top plate and the boosted gate
   * - M9
     - nfet_g5v0d10v5
     - thick
     - 3.02
     - Gate on the boosted gate, body at VSS
   * - M10
     - pfet_01v8_lvt
     - thin
     - 2.01
     - Bottom plate undershoots VSS by 25 mV at the PH1 edge
   * - M12
     - nfet_01v8_lvt
     - thin
     - 1.98
     - All terminals between VSS and VDD
   * - MTPN, MTNN
     - nfet_01v8_lvt
     - thin
     - 1.98
     - Top plate stays between VSS and VDD
   * - MTPP, MTNP
     - pfet_01v8_lvt
     - thin
     - 1.98
     - Top plate stays between VSS and VDD
   * - MFPN, MFNN
     - nfet_01v8_lvt
     - thin
     - 1.98
     - Bottom plate and amplifier output stay between VSS and VDD
   * - MFPP, MFNP
     - pfet_01v8_lvt
     - thin
     - 1.98
     - Bottom plate and amplifier output stay between VSS and VDD

M10 has the least margin against the 2.05 V limit, because the bottom plate is
kicked by the PH1 and PH1B edges. With VCMI at 0.5 V the top plate dips 50 mV
below VSS when the flip switches close, and MTPP and MTNP then see 2.03 V at
1.98 V supply.
