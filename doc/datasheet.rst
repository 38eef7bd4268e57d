vantage-pipe datasheet
======================

vantage-pipe is a 10-bit, 10 MS/s pipelined analog-to-digital converter on
SKY130 at 1.8 V. A dedicated sample-and-hold amplifier (SHA) drives two 4-bit
multiplying DAC stages with a gain of eight and a 4-bit flash, each of the
first two stages with one bit of redundancy, and digital correction logic
forms the 10-bit code. The input is sampled by an improved gate bootstrap: a
bootstrapped thick-oxide NMOS in an isolated p-well with its body on the
input, in parallel with a clocked low-Vt PMOS, so the on-resistance stays flat
over the input range.

Operation
---------

The converter is clocked by CLK. While CLK is high the SHA tracks the input,
and it samples as its early phase PH1E falls. The sampling switch opens early
in that edge, so the input is taken 0.19 to 0.22 ns after the CLK falling edge. While CLK is low the SHA holds, MDAC1 samples the held value
and FLASH1 decides after PH2E falls, near the CLK rising edge. MDAC1 then
amplifies its residue (8 Vin - D1 VR) while CLK is high, and MDAC2 and FLASH2
take it when PH1E falls. MDAC2 amplifies while CLK is low, and FLASH3 decides
at the next CLK rising edge. Every amplifier has its outputs shorted while its
stage samples, so each amplify phase starts from VCM.

The correction logic registers FLASH1 and FLASH3 on the CLK falling edge and
FLASH2 on the rising edge, half a period after each decision. It forms each
stage code with the DAC's own function of the comparator pair, adds the three
codes with their overlap and registers the result on the CLK rising edge.

.. list-table:: Output coding
   :header-rows: 1

   * - Quantity
     - Value
   * - Full scale
     - +/-VR = +/-512 mV differential (1.024 Vpp), 1 LSB = 1.000 mV
   * - Stage 1 and 2 thresholds
     - +/-(2k+1) VR/16 for k = 0 to 6, 14 comparators each
   * - Stage 3 thresholds
     - k VR/8 for k = -7 to 7, 15 comparators
   * - Code
     - 512 + 64 D1 + 8 D2 + D3 - 8, within 0 to 1023 for every input
   * - Input beyond full scale
     - 0 below -512 mV, 1023 above +511 mV
   * - Latency
     - the code of the sample taken after CLK falling edge n is registered at
       rising edge n + 3

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VINP, VINN
     - analog in
     - differential input, common mode VCM, 1 Vpp nominal
   * - CLK
     - in
     - 10 MHz clock, 50% duty
   * - VREFP, VREFN
     - analog in
     - references, 1.156 V and 0.644 V
   * - VCM
     - analog in
     - common mode, 0.900 V
   * - VCMI
     - analog in
     - amplifier input common mode, 0.600 V
   * - IBIAS1, IBIAS2, IBIAS3
     - analog in
     - 40 uA bias current into the SHA, MDAC1 and MDAC2 amplifiers
   * - RST
     - in
     - power-on reset, high during the supply ramp, precharges the amplifier
       outputs and their common-mode control
   * - RST_N
     - in
     - asynchronous reset of the correction logic, active low
   * - CODE[9:0]
     - out
     - output code, registered on the CLK rising edge
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

Electrical characteristics
--------------------------

VDD = 1.8 V at 27 C (tt), 1.62 V at -40 C with slow devices and high
resistors and capacitors (ss_cold), and 1.98 V at 105 C with fast devices and
low resistors and capacitors (ff_hot). CLK is 10 MHz, the input is a coherent
differential sine around VCM, and the references come through 5 ohm. Transistor
figures come from the sign-off run of ``.ci/run`` on commit 470f5be
(``runs/ci.md``), with the front end from its extracted layout and every other
block from its schematic. Transient simulation is noiseless, so the transistor
SNDR holds no thermal noise. Model figures add the noise estimate and
fixed-seed mismatch.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 10 24

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Resolution
     -
     - 10 bits
     -
     -
     -
   * - Sample rate
     -
     - 10 MS/s
     -
     -
     -
   * - SNDR, 64 conversions of a 4.84 MHz, 1 Vpp input
     - at least 55 dB
     - 62.3 dB
     - 61.3 dB
     - 62.8 dB
     - transistors, ``converter``
   * - SFDR of the same codes
     -
     - 69.0 dB
     - 67.5 dB
     - 70.7 dB
     - transistors, ``converter``
   * - SNDR, 4096 samples of a 4.92 MHz, 1 Vpp input, noise and mismatch
     - at least 55 dB
     - 56.0 dB
     - 56.2 dB
     - 55.0 dB (54.96, open)
     - model, ``model``
   * - SFDR of the same codes
     -
     - 78.8 dB
     - 76.1 dB
     - 78.2 dB
     - model, ``model``
   * - ENOB of the same codes
     -
     - 9.02
     - 9.04
     - 8.84
     - model, ``model``
   * - Model against transistor codes, 64 conversions
     - at most 1 LSB rms
     - 0.31 LSB
     - 0.47 LSB
     - 0.00 LSB
     - model and transistors, ``converter``
   * - Largest DNL, ramp of 2^17 samples
     -
     - 0.41 LSB
     - 0.44 LSB
     - 0.40 LSB
     - model, ``make records``
   * - Largest INL, same ramp
     -
     - 0.35 LSB
     - 0.54 LSB
     - 0.35 LSB
     - model, ``make records``
   * - Missing codes
     -
     - none
     - none
     - none
     - model, ``make records``
   * - Power from the supply, references and bias inputs
     - at most 36 mW at tt
     - 19.8 mW
     - 16.0 mW
     - 23.6 mW
     - transistors, ``converter``
   * - Start-up from the supply ramp
     - at most 8 cycles
     - 2.0 cycles
     - 4.0 cycles
     - 3.0 cycles
     - transistors, ``converter``
   * - SHA output SFDR, 1.024 Vpp at 4.92 MHz
     - at least 68 dB
     - 78.8 dB
     - 71.4 dB
     - 92.1 dB
     - extracted front end, ``sha_sfdr``
   * - Largest voltage on a 1.8 V device
     - at most 2.05 V
     - 2.31 V (open)
     - 2.05 V
     - 2.34 V (open)
     - extracted front end, ``sha_sfdr``
   * - Sampling switch on-resistance, largest over 0.644 to 1.156 V
     - at most 40 ohm
     - 20.1 ohm
     - 21.4 ohm
     - 20.7 ohm
     - extracted front end, ``frontend_ron``
   * - Sampling switch on-resistance, spread over the same range
     - at most 5 ohm
     - 0.40 ohm
     - 0.31 ohm
     - 0.39 ohm
     - extracted front end, ``frontend_ron``
   * - Sampling instant after the CLK falling edge
     -
     - 0.198 ns
     - 0.219 ns
     - 0.192 ns
     - characterisation
   * - Amplifier DC gain in the MDAC1 loop
     - at least 72 dB
     - 82.9 dB
     - 84.3 dB
     - 80.8 dB
     - schematic, ``loops``
   * - Phase margin, SHA / MDAC1 / MDAC2 loops
     - at least 60 deg
     - 73 / 93 / 93 deg
     - 62 / 105 / 102 deg
     - 70 / 91 / 91 deg
     - schematic, ``loops``
   * - Phase margin, CMFB reference amplifier
     - at least 45 deg
     - 82.8 deg
     - 83.9 deg
     - 82.5 deg
     - schematic, ``loops``
   * - MDAC1 residue error, every sub-range
     - at most 3 mV
     - 0.45 mV
     - 1.07 mV
     - 0.59 mV
     - schematic, ``mdac1_residue``
   * - Comparator offset sigma, 40 samples, outer taps
     - at most 8 mV
     - 5.06 mV
     - 5.08 mV
     - 5.13 mV
     - schematic, ``comparator_offset``
   * - Clock non-overlap under the converter's loads
     - at least 1.0 ns
     - 1.63 ns
     - 2.84 ns
     - 1.18 ns
     - transistors, ``converter``
   * - Input-referred noise
     -
     - 475 uV rms
     - 455 uV rms
     - 558 uV rms
     - estimate from ``.noise``, characterisation

Power
-----

Power by block at tt, from a 12-cycle whole-converter run with each block's
supply fed through a 1 mohm meter resistor (``power_blocks`` bench, ``make
records``, design of commit e2e03a5, schematic blocks and extracted front end).
Each amplifier is a class-A stage and takes most of its block's power.

.. list-table::
   :header-rows: 1

   * - Block
     - Power
   * - SHA (front end and amplifier)
     - 5.71 mW
   * - Stage 1 (MDAC1, amplifier, decoders, FLASH1)
     - 6.44 mW
   * - Stage 2 (MDAC2, amplifier, decoders, FLASH2)
     - 6.44 mW
   * - FLASH3
     - 0.82 mW
   * - Clock generator
     - 0.09 mW
   * - References (VREFP, VREFN, VCM, VCMI) and their ladders
     - 0.06 mW
   * - Bias inputs (3 x 40 uA)
     - 0.22 mW
   * - Total, with the correction logic registers as load
     - 19.78 mW

The correction logic itself is not in this run. The routed block holds 299
cells, 95 of them registers.

Noise estimate
--------------

ngspice has no periodic noise analysis, so the converter's noise is an
estimate. Each amplifier's output noise is taken from ``.noise`` of its loop
held in the phase that the next stage samples, integrated from 10 kHz to
10 GHz, and kT/C of the sampling capacitors is added. The SHA loop carries a
lumped capacitor in place of stage 1 and its sampling switches, which reads the
SHA noise low, most where those switches are slowest (ss_cold). Referred to the
input:

.. list-table::
   :header-rows: 1

   * - Part (estimate)
     - tt
     - ss_cold
     - ff_hot
   * - SHA: kT/C on 1.2 pF and the amplifier in hold
     - 434 uV
     - 424 uV
     - 510 uV
   * - MDAC1: kT/C on 1.6 pF and the amplifier, referred through 8
     - 192 uV
     - 164 uV
     - 223 uV
   * - Total with the later stages
     - 475 uV
     - 455 uV
     - 558 uV

The figures come from the ``model`` bench of the CI run on commit 470f5be.
The amplifier's folded-cascode sinks give most of its noise, which is above
the 190 uV that the plan's SNDR budget allowed, so the model SNDR at ff_hot
sits at the 55 dB limit.

The model adds this estimate as one Gaussian term at the SHA.

Plots
-----

Every plot is made by ``make datasheet`` (``doc/plots.py``) from the records
in ``runs/records/``, which ``make records`` writes from the model at each
corner and from the transistor benches.

.. figure:: spectrum.png

   Model spectrum at tt, 4096 samples of a 4.92 MHz, 1 Vpp input, with noise
   and mismatch.

.. figure:: linearity.png

   DNL and INL at tt from the model, ramp of 2^17 samples.

.. figure:: sndr_level.png

   SNDR against input level at 4.92 MHz, model, every corner.

.. figure:: sndr_frequency.png

   SNDR against input frequency at 1 Vpp, model, every corner.

.. figure:: mdac1_residue.png

   MDAC1 residue at the end of the amplify phase against its input, two
   inputs near the edges of each sub-range, ``mdac1_residue_sweep`` bench
   (schematic).

.. figure:: sha_frontend.png

   The drawn front end, made from its GDS by ``make layout-png``.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - Front end (both bootstrap switches, sampling switches, SHA capacitors)
     - 27,880 um2 (205 x 136 um)
     - drawn layout, signoff's ``sha_frontend.area_um2``
   * - SHA amplifier
     - 10,000 um2
     - estimate
   * - Stage 1 (MDAC1, amplifier, DAC decoders, FLASH1 and its ladder)
     - 49,000 um2
     - estimate
   * - Stage 2 (MDAC2, amplifier, DAC decoders, FLASH2 and its ladder)
     - 46,800 um2
     - estimate
   * - FLASH3 and its ladder
     - 34,800 um2
     - estimate
   * - Clock generator
     - 800 um2
     - estimate
   * - Correction logic
     - 6,711 um2 (81.92 x 81.92 um)
     - OpenROAD flow, ``flow`` bench
   * - Total
     - about 0.18 mm2
     - estimate

The estimates come from ``doc/area.py``, which sums the footprint of every
device in the blocks' netlists with the spacing that the kit's rules ask
around it and doubles the sum for wiring. Only the front end is drawn.

Limitations
-----------

The following rows of the specification are not met, and stand in
``signoff/pending`` with their best figures and the attempts behind them.

- Device voltage. The correction logic registers on the FLASH1 outputs (kit
  flip-flops) lift an inner node of their master latch 0.2 to 0.3 V above
  VDD, and the clock generator's kit cells reach 2.12 V at ff_hot from their
  extracted layout, against the 2.05 V limit. The project's own cells stay
  within it.
- Model SNDR at ff_hot. The noise estimate at ff_hot, set by the folded
  cascode sinks of the amplifier, leaves the model 0.04 dB under 55 dB there.
- CPU time of the sign-off run, which is over the budget that a 2-core
  machine needs to finish CI within its limit.

The on-chip reference with its buffer and the output decimator are not part
of this design yet. The clock, the references and the bias currents come from
outside.
