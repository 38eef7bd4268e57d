Design notes
============

Sampling switch and bootstrap
-----------------------------

Each SHA input is sampled by ``bootstrap_switch``, which follows the improved
gate bootstrap of "A 10b 150 MSample/s 1.8V 123 mW CMOS A/D Converter"
(section III.1). The sampler is a thick-oxide NMOS (MN) with a bootstrapped gate,
in parallel with a low-Vt PMOS (MP) whose gate is PH1B. MN sits in an isolated
p-well over deep n-well with its body tied to IN, so its threshold does not rise
with the input.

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

The p-well to deep n-well junction of each sampler is not part of the cell,
because Magic extracts no device for it and LVS would find a schematic diode
unmatched. ``spice/sha.spice`` places it on each input with its cathode on VDD,
sized as drawn (14.98 x 15.93 um, 238.6 um2 and 61.8 um). The combined
library's ``diode_pw2dn`` card carries a series resistance that ngspice turns
into a near-short under the library's scale option, so the junction uses the
kit's ``diode_pw2dn_noresistor`` card. ``spice/well_junction.spice`` sets its
two corner factors from the combined library's own pw2dn factors, so both cards
give the same capacitance (84.9 fF at 0.9 V reverse bias at tt).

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

Front-end layout
----------------

``sha_frontend`` is drawn by ``layout/sha_frontend.tcl`` from the kit's Magic
device generators and measures 205 x 136 um (27,880 um2, from signoff's
``sha_frontend.area_um2``). The two bootstrap switches sit on the left, the P
switch above the centre line and the N switch its mirror image below it, so
both signal paths see the same wiring. Each thick sampler sits in its own
p-well over deep n-well inside three rings: its own p+ ring on the input,
which is its body, the n-well isolation ring on VDD over the edge of the deep
n-well, and an outer p+ ring on VSS. The boost capacitor, four 30 um MIM units,
covers the sampler and the boost devices. These stand in one row between two
groups of metal2 tracks, gates below and drains and sources above, with the
thin devices, the thick ones and the n-well on the boosted top plate kept apart
at the kit's 5 V spacings.

The inputs enter from the left on metal2, and the bottom-plate nets leave to
the right into the sampling capacitor array. It holds 2 x 4 units of 12.1 um
(0.30 pF) in ABBA over BAAB, with a ring of 16 grounded dummies. Each unit
connects only to the plate lines in the channel beside it, bottom plates on
metal3 with the top plates on metal4 over them, so no plate line crosses
another, and each side has two units in each row. The top-plate switches
(PH1E) and flip switches (PH2) stand in a column on the right beside the clock,
VCMI and supply spines, and TOPP, TOPN, OUTP and OUTN leave at the right edge.
Every port is labelled on metal in the top cell.

.. figure:: sha_frontend.png

   The drawn front end, made from the GDS by ``make layout-png``
   (``layout/png.py``).

``signoff/frontend.toml`` checks the drawing on its own: DRC with the kit's
KLayout deck and Magic's full rules, LVS against the schematic, and the sampling
switch on-resistance and its spread on the extracted netlist. In
``signoff/adc.toml`` the front end is simulated from its extracted layout with
coupling capacitance, so ``sha_sfdr``, the device-voltage row and the converter
see the drawn front end. The extraction (``signoff run signoff/frontend.toml`` on
commit b1c840b, tt) shows 343 fF from top to bottom plate of
each boost capacitor beside its 7.2 pF, and 77 fF between the top and bottom
plate lines of each sampling capacitor, which flips with it and adds no gain
error. The P and N values agree within 0.3%.

Amplifier
---------

One ``ota`` cell serves the SHA and both MDACs. The first stage is a low-Vt PMOS
input pair (240 uA tail) folded into NMOS sinks and cascodes, and the second
stage is an NMOS common source with about 1.2 mA a side under low-Vt PMOS loads.
Miller capacitors of 0.52 pF with res_high_po nulling resistors set the
crossover near 310 MHz. The input common mode VCMI is 0.6 V, which leaves the
tail about 0.3 V at ss_cold. One 40 uA bench current into IBIAS sets every bias.

Each sink of the folded cascode is split into two halves with their gates on
both first-stage outputs. The halves sense the common mode only, so they set the
first-stage common mode and leave the differential gain alone. The sinks and
the second-stage NMOS devices form a mirror at L = 0.3 um, so the output stage
current follows the sink current.

The sinks set the amplifier's noise. Each carries the whole folded current,
and its gm is about that of an input device, so they give 333 uV of the
426 uV rms of amplifier noise at the SHA output at tt. An input pair of 2.4
times the gm on twice the tail current, with the Miller capacitors doubled,
brought the noise estimate at the input from 475 to 339 uV, but it cut the SHA
output SFDR at ss_cold to 65.9 dB. Sinks and output devices of half the width
at the same length and ratio brought the estimate at ff_hot from 558 to 481 uV
and met the model row, but left the MDAC output common modes up to 17.5 mV from
VCM at the end of the amplify phase at ff_hot, so the converter never counted
as started. Longer sinks cost the SHA phase margin at ss_cold, because the
output devices share their length. The first-cut amplifier is therefore kept
(``runs/attempts/model_sndr-1.md`` to ``-4.md``).

The output common mode is held by a switched-capacitor loop. Sense capacitors
(150 fF) tie both outputs to the control node of the PMOS loads. Refresh
capacitors of 300 fF are charged between VCM and the reference ``bref`` while
the stage samples (PHR) and join the sense capacitors while it is active (PHA).
The output common mode then settles at VCM plus the difference between the
control voltage that the loads need and ``bref``. ``bref`` is therefore made by
a replica of the output stage, 2/11 of its size, with its gates on the real
first-stage outputs. A small amplifier drives the replica load so that the
replica output sits at VCM, and that load gate is ``bref``.

While PHR is high the output short switch ties OUTP to OUTN, so every hold or
amplify step starts from VCM (no memory of the previous residue).

During power-up the RST input holds OUTP and OUTN at VCM and the control node
at ``bref`` through low-Vt transmission gates (4 um NMOS, 8 um PMOS), so the
sense and refresh capacitors start with the charge that the loop settles to.
RST comes from a power-on reset that follows the supply and is released 150 ns
after the supply is up, between clock phases. Without it the common modes
started about 0.54 V low and the converter took 10 cycles to start.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - INP, INN
     - inputs; OUTP rises when INP rises
   * - OUTP, OUTN
     - outputs
   * - VCM
     - wanted output common mode, 0.9 V
   * - IBIAS
     - 40 uA from the bench into a diode
   * - PHA, PHAB
     - active phase (SHA hold, MDAC amplify) and its complement
   * - PHR, PHRB
     - reset phase (the stage samples) and its complement
   * - RST
     - power-on reset, active high

Flash comparator and ladder
---------------------------

Each comparator is a static preamplifier in front of a StrongARM latch. The
preamplifier has two NMOS low-Vt pairs with their own tails. One pair compares
INP with REFP and the other INN with REFN, and their drain currents sum in
shared res_high_po loads (gain about 5.5). Both pairs are at balance at the
threshold, so they need no linear range for the 448 mV reference difference of
the outermost taps, and a common-mode gap between the signal and the ladder
moves the threshold only through the small gm difference of the two pairs. The
tails are mirrored from a diode fed by a res_high_po from VDD. The preamplifier
keeps the latch kickback off the ladder and the signal, and divides the latch
offset by its gain. A res_high_po between the two preamplifier outputs keeps an
output far from balance 0.25 V under VDD, so the rising latch reset cannot
couple it past VDD through the latch input devices. The latch input drains have
no reset devices of their own and precharge through the cross-coupled pair.

Inverter buffers drive the set-reset latch, which holds the decision while CLK
is low. It is a pair of minimum cross-coupled inverters, overridden by one NMOS
pull-down on each output (MS, MC). It has no series stack, so no inner node can
be kicked past a rail, and every device carries its junction areas.

This departs from the plan, which put the signal and reference pairs straight
into the StrongARM. The plain StrongARM with degenerated inputs kicked the
ladder taps by about 100 mV at each clock edge and missed the offset and
threshold budgets (see ``failures.rst``).

The ladder has 32 res_high_po segments of 500 ohm between VREFN and VREFP,
taps T1 to T31, T16 at VCM. FLASH1 and FLASH2 (``subadc``) use the odd taps,
with the comparator of P_i on T(16+m)/T(16-m) and that of N_i on T(16-m)/T(16+m)
for m = 2i - 1. FLASH3 (``flash``) uses the even taps.

MDACs
-----

``mdac1`` and ``mdac2`` are flip-around stages with eight unit capacitors a
side (0.2 pF and 0.1 pF, cap_mim_m3_1) and a gain of eight. Every unit samples
the stage input through a low-Vt transmission gate during PHS, with bottom-plate
sampling (the top plates are released first by PHSE onto VCMI). During PHA unit 0
is flipped to the output and units 1 to 7 go to VREFP, VCM or VREFN as the
decoder says. Each unit's top plate faces the summing node, so the larger
bottom-plate parasitic sits on the driven side.

Each DAC unit has its own ``dac_decoder`` cell, placed by the stage level in
``spice/stage.spice`` so that both MDACs use the same leaf cell. The decoder is
made of own gates with junction areas on every device, and its series stacks
are ordered so that no inner node is left floating under a falling input. It
uses exactly the function of the correction logic: unit i goes to +VR/2 (VREFP on the P side, VREFN on the N
side) when P_i and N_i are both set, to -VR/2 when neither is set, and to VCM
otherwise. Every decoder output is gated by PHA, so all DAC switches are open
while the stage samples. VREFP passes through a low-Vt PMOS, VREFN through a
low-Vt NMOS and VCM through a low-Vt transmission gate. No MDAC node is boosted.
Any switch with a boosted gate must be a g5v0d10v5 device, and every thin switch
is a low-Vt device whose gate swings between VSS and VDD.

.. list-table::
   :header-rows: 1

   * - Cell
     - PHS, PHSE (sample)
     - PHA (amplify)
     - Comparator clock
   * - mdac1
     - PH2, PH2E
     - PH1
     - CK2 (FLASH1)
   * - mdac2
     - PH1, PH1E
     - PH2
     - CK1 (FLASH2)

Clock generator
---------------

``clockgen`` is built from sky130_fd_sc_hd cells only (460 devices). Two
cross-coupled NOR2 gates make the non-overlapping phases. Each is fed back
through five dlymetal6s6s_1 delay cells from the final, loaded late phase, so a
phase rises only after the other has fallen at its switches. The delay cells
are short-channel cells. A long-channel delay cell such as clkdlybuf4s50 or
dlygate4sd3_1 drives its weak inner node 0.3 to 0.4 V past a rail at ff_hot,
which puts up to 2.40 V on two of its devices. A buffer ramping a 0.22 pF MIM
capacitor gave the same delay for 16 to 19% fewer Newton iterations in every
bench, but it is not kept: it puts a capacitor into a block that is built from
standard cells, its delay shrinks in the cold with the capacitor's low corner
(about 1.03 ns of non-overlap estimated at ff, -40 C, 1.98 V with cap low), and
the SHA output SFDR read 7 dB lower at tt with it for reasons not found
(``runs/attempts/converter_cpu-6.md``, ``doc/design_review.rst``).

The early phase (PH1E, PH2E) is tapped after the NOR through small inverters,
and the late phase (PH1, PH2) follows it through a clkdlybuf4s25, so the top
plates open 0.1 to 0.5 ns before the bottom plates. The drivers are sized to
their measured gate loads: PH1 and PH2 on clkinv_8, PH1B and PH2B on clkinv_16,
PH1E on clkinv_4, PH1EB on clkinv_8, PH2E and PH2EB on clkinv_2. Each phase
carries an estimated wire load (60 fF, and 40 fF on PH2E and PH2EB, which run
to MDAC1 only). The comparator clocks are the inverted early phases through a
clkdlybuf4s15 and a clock buffer, CK2 (29 comparators) on a clkbuf_16 and CK1
(14 comparators) on a clkbuf_8, so both rise in under 0.5 ns at ss_cold.

The figures below are printed by the ``converter`` bench under the real loads
(schematic blocks, front end from its extracted layout), in the CI run on
commit 470f5be (``runs/ci.md``).

.. list-table::
   :header-rows: 1

   * - Figure (converter bench)
     - tt
     - ss_cold
     - ff_hot
   * - Non-overlap, late phase falling to the other early phase rising
     - 1.63 ns
     - 2.84 ns
     - 1.18 ns
   * - Last FLASH1 output change to the start of MDAC1's amplify phase
     - 1.45 ns
     - 2.62 ns
     - 1.10 ns
   * - PH2E falling to CK2 rising
     - 0.39 ns
     - 0.72 ns
     - 0.31 ns

Correction logic
----------------

``rtl/dcl.sv`` is clocked by the converter clock CLK. FLASH1 and FLASH3 decide
shortly after PH2E falls, near the rising edge of CLK, and their words are
registered on the falling edge. FLASH2 decides shortly after PH1E falls and its
word is registered on the rising edge. Each word is thus captured half a period
after its decision. The stage 1 word is delayed by a rising and a falling
register, the stage 2 word by a falling register. The three aligned codes are
added and the sum is registered on the rising edge.

.. list-table::
   :header-rows: 1

   * - Word of sample k
     - Decided
     - Captured
   * - FLASH1 (stage 1, 14 bits)
     - after PH2E falls, cycle k+1
     - falling edge of CLK, cycle k+1
   * - FLASH2 (stage 2, 14 bits)
     - after PH1E falls, cycle k+1
     - rising edge of CLK, cycle k+2
   * - FLASH3 (15 bits)
     - after PH2E falls, cycle k+2
     - falling edge of CLK, cycle k+2
   * - CODE
     -
     - rising edge of CLK, cycle k+3

Each stage code is d = sum(P_i + N_i) - 7 and the flash code is the number of
ones, so CODE = 512 + 64 d1 + 8 d2 + d3 - 8, clipped to 0..1023.

The logic testbench (``benches/logic_tb.sv``, bench ``logic``) runs the model
and ``rtl/dcl.sv`` in Icarus. The model is ideal except for the stage 1 and
stage 2 thresholds, which carry a fixed offset draw of 6 mV sigma (at most
14.6 mV, inside the 32 mV redundancy), so every code must equal
clip(512 + floor(vin / 1 mV)) of the input that the model sampled, three rising
edges later. The inputs are the values beyond full scale in both directions,
every stage 1 and stage 2 threshold referred to the input (nominal and as
drawn, and 2 uV either side), a ramp over the whole range and 2,048 random
values. A second copy of the logic takes 2,048 random comparator words with
bubbles and inconsistent pairs, checked against the DAC's pair function. The
power-up reset ends before the first clock edge, and two more resets fall in
the middle of conversions, one with CLK high and one with CLK low. Every code
bit that is unknown after the first assertion counts in ``reset_unknowns``.

``flow/run.py`` takes the logic through the stock OpenROAD flow on sky130hd
with slow (ss_n40C_1v60) and fast (ff_100C_1v95) Liberty, and times the routed
block with its extracted parasitics and a 5% derate, one corner at a time. The
SDC gives the flash inputs their latest decision time at ss_cold as maximum
input delay and their earliest at ff_hot as minimum, both measured at the CLK
pin from the converter's transistor waves (``flow/input_delays.py``,
``runs/flow_input_delays.md``).

.. list-table::
   :header-rows: 1

   * - Inputs
     - Edge
     - Maximum delay (ss_cold)
     - Minimum delay (ff_hot)
   * - FLASH1 and FLASH3
     - rising
     - 1.880 ns
     - 0.662 ns
   * - FLASH2
     - falling
     - 2.350 ns
     - 0.788 ns

Because each word is captured half a period after its decision, these inputs
keep about 48 ns of setup slack. At ss_cold, with the clock generator's cells
from their extracted layouts, a latch output can change again while its
comparator resets, a few nanoseconds after the edge that registers it, so the
hold margin there is those few nanoseconds less the clock insertion delay, not
half a period. The reset input has a 10 ns bound and no removal check, since
its release has no fixed relation to CLK and any word that it spoils is flushed
within two cycles while the analog stages still settle from the same reset.
Both corners are timed on the flow's single OpenRCX extraction.

Real-number model
-----------------

``model/`` describes the converter up to the 43 comparator bits in
SystemVerilog with real-valued signals, one block a file. The testbench
``benches/model_tb.sv`` places ``rtl/dcl.sv`` behind it, so the model's codes
pass through the same correction logic as the transistors' codes.

.. list-table::
   :header-rows: 1

   * - Block
     - Equation
     - Timing
   * - ``sha``
     - held = sha_gain * vin + sha_offset (+ noise)
     - reads the source sample_delay_ns after the CLK falling edge
   * - ``mdac``
     - residue = (1 - settling) * (gain * g * vin - reference * sum (C_i / C_0) d_i + offset)
     - samples 0.3 ns after its edge, delivers half a period later
   * - ``subadc``
     - bit k = vin > threshold_k (+ offset draw)
     - reads 0.3 ns after its edge, decides 1.5 ns later

In the MDAC, C_0 is the flip unit, C_1 to C_7 are the DAC units, g is the sum
of all eight units over 8 C_0, and d_i is +1 when P_i and N_i are both set, -1
when neither is and 0 otherwise, as the DAC switches use them. With
``+mismatch=1`` each unit is drawn with a sigma of 0.47 %um over the square
root of its area (100 um2 in MDAC1, 50 um2 in MDAC2) and each comparator
threshold with ``comparator_sigma_mv``. With ``+noise=1`` the SHA adds a
Gaussian term of ``noise_uv``, the whole converter's input-referred noise.
Every draw has its own fixed seed (``adc/model.py``).

The parameters come from ``benches/characterise.py`` at the corner of the
bench that calls it, and are read by name from a file, so a missing one stops
the model. Four short decks run through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``:

- The SHA (extracted front end) and both stages with the clock generator, from
  the supply ramp, read over five conversions of a 4.44 MHz sine after two
  warm-up conversions. The SHA gain, offset and sampling instant, and each
  MDAC's gain, reference step and offset, are fitted from the held values and
  residues. The settling fraction comes from the tail of each amplify phase.
- The 15 FLASH3 comparators searched on their own taps. FLASH1 and FLASH2 take
  their own tap voltages plus the comparator error interpolated from FLASH3.
- Sixteen comparators with the kit's mismatch for ``comparator_sigma_mv``.
- ``.noise`` of each OTA in its loop, integrated to 10 GHz, plus kT/C of the
  sampling capacitors. ngspice has no periodic noise analysis, so this is an
  estimate.

The sampling instant is the time after the CLK pin's falling edge at which the
source voltage equals what the SHA holds. It lies 0.19 to 0.22 ns after the
edge at every corner, early in the fall of PH1E, because the bootstrapped
switch turns off before its gate reaches half the supply. Without it the model
would differ from the transistors by 2.1 to 2.3 LSB rms on the SHA alone
(``runs/characterise.md``).

The converter bench runs the same characterisation after its transistor run
and feeds the model the same sine at the same clock edges, with noise and
mismatch off, since the transistor run is noiseless and nominal. It prints
``model_rms_lsb`` over the same 64 codes, which read 0.31, 0.47 and 0.00 LSB
at tt, ss_cold and ff_hot in the CI run on commit 470f5be. The ``model`` bench runs 4096
conversions at 4.9194 MHz with noise and mismatch. Longer records (``make
records``) give DNL and INL from a ramp of 2^17 samples, and SNDR against input
frequency and level.

Testbenches
-----------

The converter bench ramps the supply in 0.5 us and starts the clock at 0.6 us.
A power-on reset follows the supply through 1 kohm and is released at 0.65 us,
between clock phases, so every OTA starts with its outputs and CMFB at their
settled charge. The 64-conversion record (31 cycles of the input, 4.84 MHz,
1 Vpp) starts 4 cycles after the first clock edge. ``startup_cycles`` checks
every phase of the run, so a slower start-up would still show in full. Every
flash output is loaded by the D pin stage of a sky130_fd_sc_hd__dfxtp_1
register, as it will drive the correction logic: the kit's D-gated inverter
and the master's transmission gate, with the clock pin's inverter on CLK
(FLASH2) or on a clkinv_1 copy of it (FLASH1 and FLASH3). The rest of the
flip-flop loads neither pin, and leaving it out cut the transistor run by 21 to
28% with every code at tt and ff_hot unchanged (``runs/attempts/converter_cpu-4.md``).
The codes are formed in Icarus by ``rtl/dcl.sv`` from the latch outputs at the
register clock edges, less the register setup time from the kit's Liberty at
that corner, so a late decision shows as a wrong code. The whole registers stay
in the stress run of ``sha_sfdr``, where their own devices are judged.

``mdac1_residue`` drives stage 1 with MDAC2, FLASH2 and the FLASH3 input
capacitance as its load, from the same supply ramp and power-on reset. Its 16
test inputs lie 5 mV inside the outer end of each of the 15 sub-ranges and
inside both ends of the middle one. A sweep of both ends of every sub-range
(``mdac1_residue_sweep``, run by ``make records``) read the larger error at the
outer end in every sub-range at every corner. The negative inputs are applied
from the bottom up between the positive ones from the middle up, so each input
follows one of the opposite sign, and three warm-up cycles replay the
last three inputs. The source holds the last input with one more PWL corner,
because ngspice restarts its integration at a breakpoint, and without one the
reference nodes ring from point to point through the last amplify phase. The
bench also prints the FLASH1 settling margin, which is larger than the
converter's because every input is 5 mV from a threshold.

``sha_sfdr`` reads the SHA output at the end of 128 hold phases (63 cycles of
the input, 4.92 MHz) with stage 1 as its load, from rising edge 4 on (the first
clock edge is edge 0), and stops 25 ns after the last edge it reads. A record
of 63 samples would halve the run, but the held error has narrow peaks against
the input phase, close to FLASH1 thresholds, so a shorter record reads the SFDR
several decibels lower or higher depending on where its samples fall.
The FLASH1 registers are left out of this run, because with them the held
samples moved by no more than the scatter between two runs
(``runs/settings.md``). A second, 8-cycle
run with every node saved and the registers in place gives the largest voltage
on every thin device (0.5 ns largest step, Gear integration). ``make
kit-stress`` repeats that run with every standard cell from its extracted
layout.

The transient settings of each bench were chosen from a comparison of its
figures at two settings (``runs/settings.md``). The converter, ``sha_sfdr``
and ``mdac1_residue`` run with a 4 ns largest step, reltol 1e-3 and
trapezoidal integration, and the converter also with vntol 1e-4. ngspice runs
on one thread.
