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
and it samples when its early phase PH1E falls, about 0.4 to 0.6 ns after the
CLK falling edge. While CLK is low the SHA holds, MDAC1 samples the held value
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
figures come from the sign-off run of ``.ci/run`` on commit @CI@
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
@ROWS@

Power
-----

@POWER@

Noise estimate
--------------

ngspice has no periodic noise analysis, so the converter's noise is an
estimate. Each amplifier's output noise is taken from ``.noise`` of its loop
held in the phase that the next stage samples, integrated from 10 kHz to
10 GHz, and kT/C of the sampling capacitors is added. Referred to the input:

@NOISE@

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
   inputs near the edges of each sub-range, ``mdac1_residue`` bench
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

@LIMITS@
