majolica-bias datasheet
=======================

majolica-bias is a nanowatt voltage and current reference with bias
distribution for the always-on domain of an edge-AI accelerator on SKY130. It
takes the 1.8 V logic rail, draws about 310 nA, and delivers a buffered
reference VREF of 0.224 V and four 50 nA bias currents. Ripple on the rail
reaches VREF attenuated by at least 49 dB at every point from 10 Hz to 10 MHz
at every characterised corner. These figures are the extracted ones of the
table under Electrical characteristics. There is no trim, and every figure
below is untrimmed.

The reference core is a native nfet_03v3_nvt with its gate on VSS above a
diode-connected nfet_g5v0d10v5, fed through an NMOS cascode from a
subthreshold pfet_01v8 mirror loop. The rail reaches the core's output only
through the cascode's output resistance, which sets the supply rejection. A
five-transistor PMOS-input follower with a 10 pF MIM capacitor on its output
buffers the core to the VREF pin. A V-to-I converter forces the core voltage
across a 4.7 Mohm res_xhigh_po resistor, and a cascoded PMOS mirror copies the
resulting current to the four outputs. A diode-stack start-up kicks both
self-biased loops and disables itself once the core voltage and the V-to-I's
source node are both up.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - VDD
     - supply
     - always-on rail, 1.62 to 1.98 V
   * - VSS
     - ground
     - substrate and return
   * - VREF
     - analog output
     - buffered reference, 0.224 V at 27 C, for a capacitive load of about 1 pF
   * - IOUT0 to IOUT3
     - current outputs
     - 50 nA each, sourced into a load held between 0.2 and 1.4 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Junction temperature
     - 0 to 70 C
   * - Supply ramp at power-up
     - 10 us to 10 ms from 0 V (pauses below the range are allowed)
   * - VREF load
     - 1 pF (characterised with a 22 by 22 um cap_mim_m3_1)
   * - IOUT load
     - a diode-connected nfet_01v8 of 2 by 4 um on each output

Every figure was characterised with the rail fed through 10 ohm and 1 nH, at
the four corners of the table below. The passives follow the process corner
at the two cold corners (high) and the hot one (low).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V
     - 0 C
     - high
   * - sf_cold
     - slow NMOS, fast PMOS
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 70 C
     - low

Electrical characteristics
--------------------------

The limits are the specification's. A figure's source is the extraction when
it comes from the drawn macro's flat extraction, with the resistor's law put
back on it (every row of ``signoff run -j 6 signoff/majolica.toml``, which CI
runs on every landing), the schematic when every block is its schematic and
the top carries estimated wire loads (``signoff sim ... --schematic --at
wires=1``), and the model when it comes from the real-number model. The typical figure is at tt
and the worst is the worst of the four corners, with its corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - Worst
     - Source
   * - VREF
     -
     - 223.97 mV
     - see the curves
     - extraction
   * - Output error, worst of VREF against VREF_CORE and each IOUT against 50 nA
     - at most 10 % at tt, 40 % at every corner
     - 5.15 %
     - 24.3 % (ff_hot)
     - extraction
   * - VREF within 1 % of final after a 100 us supply ramp
     - at most 2 ms
     - 0.45 ms
     - 1.44 ms (ss_cold)
     - extraction
   * - The same, 30 fixed-seed mismatch samples at ss_cold
     - at most 2 ms
     - ss_cold only
     - 1.48 ms
     - extraction
   * - Supply current, outputs loaded
     - at most 600 nA at tt
     - 310 nA
     - tt only
     - extraction
   * - VREF temperature coefficient, box method, 0 to 70 C
     - at most 200 ppm/C
     - 38.5 ppm/C
     - 48.8 ppm/C (ss_cold)
     - extraction
   * - VREF_CORE temperature coefficient, box method, 0 to 70 C
     - at most 200 ppm/C
     - 41.8 ppm/C
     - 51.8 ppm/C (ss_cold)
     - extraction (``signoff run signoff/ref_core.toml``)
   * - Line sensitivity of VREF, 1.62 to 1.98 V
     - at most 0.5 %/V
     - 0.117 %/V
     - 0.136 %/V (ff_hot)
     - extraction
   * - Supply rejection to VREF, worst point from 10 Hz to 10 MHz
     - at least 34 dB
     - 56.1 dB
     - 49.8 dB (ss_cold)
     - extraction
   * - Supply rejection to VREF at 100 Hz (stretch)
     - at least 65 dB
     - 71.6 dB
     - 65.4 dB (ss_cold)
     - extraction
   * - VREF sigma over mean, 30 fixed-seed mismatch samples
     - at most 3 %
     - 0.71 %
     - tt only
     - extraction (0.89 % on the schematic)
   * - Lowest output current, 1.62 and 1.98 V, 0 and 70 C
     - at least 30 nA
     - 44.3 nA
     - 38.1 nA (ss_cold, 0 C, 1.62 V)
     - extraction
   * - Highest output current, 1.62 and 1.98 V, 0 and 70 C
     - at most 70 nA
     - 52.9 nA
     - 62.1 nA (ff_hot, 70 C, 1.98 V)
     - extraction
   * - Output current change, node from 0.2 to 1.4 V at 1.62 V (stretch)
     - at most 2 %
     - 0.15 %
     - 0.22 % (ff_hot)
     - extraction
   * - Follower phase margin
     - at least 50 deg
     - 79.6 deg
     - 69.2 deg (ss_cold)
     - extraction
   * - V-to-I phase margin
     - at least 50 deg
     - 77.1 deg
     - 77.1 deg (tt)
     - extraction
   * - VREF within 1 % after a 10 ms ramp to 1.62 V ends
     - at most 0.5 ms
     - 0 ms
     - 0 ms
     - extraction
   * - Lower of VREF_CORE and S at the release over their final values, 10 ms ramp to 1.62 V, 30 samples
     - at least 0.5
     - 0.787 (lowest sample)
     - tt only
     - extraction
   * - VREF within 1 % after a 10 ms ramp paused 3 ms at 0.6, 0.9, 1.2 or 1.5 V
     - at most 0.5 ms
     - 0 ms
     - 0 ms
     - extraction
   * - Model VREF against the transistors, 0 to 70 C, 1.62 to 1.98 V
     - at most 2 mV
     - 0.015 mV
     - 0.030 mV (ss_cold)
     - model against extraction
   * - Failures in the model's own testbench
     - none
     - 0
     - one run
     - model
   * - Output noise at VREF, 1 Hz to 10 MHz (estimate)
     -
     - 52.8 uV rms
     - tt only
     - extraction, ``make noise``
   * - Lowest supply that keeps VREF and every IOUT within 1 % of their 1.8 V values
     -
     - 1.40 V or lower
     - 1.40 V or lower (every corner)
     - extraction, ``make headroom`` and the model bench's headroom sweep

The typical VREF is the operating point of the supply-rejection bench at tt.
The release fraction on the paused ramps is at least 0.655 (ff_hot) against
a limit of 0.5. The 1.40 V headroom figure is the floor of its sweep, so the
circuit may hold to a lower supply. Power-up at other ramp rates, brown-out
and the crossings of the ranges are recorded in the power-up records with
their commands, and every crossing meets every limit (fs, 1.62 V, 0 C, the
slowest, takes 1.66 ms).

Curves
------

The curves are drawn by doc/curves.py from the runs that ``make curves`` makes
(``signoff sim -j 2 signoff/majolica.toml BENCH --out build/curves/BENCH`` at the
four corners), on the extracted macro. The first point of each
sweep lies outside the plotted range, because it is solved afresh and can sit
off the settled state.

.. figure:: vref_temperature.png

   VREF against junction temperature (bench tc).

.. figure:: vref_supply.png

   VREF against supply (bench line).

.. figure:: rejection.png

   Supply rejection to VREF against frequency (bench psrr). The sweep has 20
   points a decade, so the narrow peaks between 1 and 3 kHz are not resolved.

.. figure:: power_up.png

   Power-up after a 100 us ramp (bench ramp_record at tramp = 100 us). VREF
   overshoots before it settles, by 64 % at ss_cold and by 10 to 15 % at the
   other corners. At ss_cold VREF_CORE already stands at 0.46 V when the
   start-up releases, 0.58 ms after the ramp starts.

.. figure:: iout_compliance.png

   Output current against the voltage of its node at 1.62 V (bench
   compliance).

.. figure:: vref_mismatch.png

   VREF over 30 fixed-seed mismatch samples at tt (bench mismatch). The mean
   is 224.03 mV and the sigma 1.59 mV. The output currents over the same
   samples are 47.65, 47.52, 47.42 and 47.30 nA on average, with sigmas of
   1.23, 1.09, 1.28 and 1.37 nA for IOUT0 to IOUT3.

Real-number model
-----------------

model/majolica_bias.sv is a real-number SystemVerilog model of the top cell
for Icarus Verilog (``iverilog -g2012``), with the same ports as reals. VREF is
a quadratic in the junction temperature ``tj`` about 27 C with a supply slope
about 1.8 V. The supply's deviation passes through a zero and two poles,
placed symmetrically about the rejection's worst point so that the gain peaks
there, and solved so that the gain is exact at the worst point and at 1 MHz. Each output current is VREF_CORE, a
second fitted polynomial, over the resistor with the card's body factor
(tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6 about 25 C), times the mirror ratio of
one. The outputs become valid once the supply has stayed above 1.62 V for the
start-up delay, and read NaN whenever the supply is below the lowest supply of
the headroom sweep. The model updates every STEP_NS (100 ns by default), so a
tone on VDD is followed up to about 1/(20 STEP_NS).

The model bench (``signoff sim signoff/majolica.toml model --corner ...``, and
in CI within ``signoff run``) fits the parameters at each corner from transistor
runs of the project's own benches on the extracted netlist: the temperature
sweep at 0, 35 and 70 C at 1.62 and 1.98 V for the polynomials, the operating
point at the corner for the resistor, the rejection sweep for its worst point
and its value at 1 MHz,
a 100 us power-up for the start-up delay and the headroom sweep. It writes
them to majolica_bias_params.svh in its run folder as the macro
``MAJOLICA_BIAS_PARAMS``, so that a chip's simulation can instantiate
``majolica_bias #(`MAJOLICA_BIAS_PARAMS) ...``. The defaults in the model
file are an early fit and stand for no corner of the macro (worst rejection
42.3 dB, the WORST_DB default, against the extracted macro's 56.1 dB at tt in
the table below). It then runs the model in
Icarus and compares VREF at the 39 other points of the 0 to 70 C sweeps at
1.62, 1.8 and 1.98 V, and the output current at the far end of the
temperature range.

.. list-table:: Model against transistors (``signoff sim -j 4 signoff/majolica.toml model --corner tt,ss_cold,sf_cold,ff_hot``, extracted macro)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - sf_cold
     - ff_hot
   * - Worst VREF difference (mV)
     - 0.015
     - 0.030
     - 0.015
     - 0.015
   * - Start-up delay, model and transistors (ms)
     - 0.362, 0.362
     - 1.335, 1.335
     - 0.542, 0.542
     - 0.218, 0.217
   * - Rejection at 100 Hz, model and transistors (dB)
     - 71.2, 71.6
     - 49.9, 65.4
     - 69.7, 70.3
     - 70.9, 71.3
   * - Rejection at the worst point, model and transistors (dB)
     - 56.1, 56.1
     - 49.8, 49.8
     - 56.9, 56.9
     - 56.4, 56.4
   * - Worst point's frequency (kHz)
     - 22.4
     - 1
     - 15.8
     - 28.2
   * - Rejection at 1 MHz, model and transistors (dB)
     - 69.6, 69.6
     - 70.5, 70.5
     - 70.0, 70.0
     - 69.1, 69.1
   * - Output current at the far temperature, difference (%)
     - 0.23 (70 C)
     - 0.32 (70 C)
     - 0.36 (70 C)
     - 0.21 (0 C)

The start-up delay agrees by construction on the 100 us ramp that it is fitted
on. At tt, sf_cold and ff_hot the worst point lies between 15 and 30 kHz, and
the model's 100 Hz rejection is within 0.7 dB of the transistors'. At ss_cold
the worst point moves down to 1 kHz, where the core's picoamp nodes pass the
rail, and the fitted slow pole falls near 11 Hz, so the model reads 49.9 dB
at 100 Hz against 65.4 dB on the transistors. There the model is pessimistic
by up to 15.5 dB below the worst point, which a chip simulation should
allow for. The model bench lets the ripple filter settle for at most 50 ms at
each supply and before each tone, which is four time constants of that pole.
Between the worst point and about 1.5 MHz
the model follows the transistors within about 2 dB (read from each corner's
fitted zero and poles against its rejection sweep on the five extracted
blocks, not played in Icarus and not read again on the macro).
Above about 3 MHz the transistors' rejection levels off near 72 dB while the
model's keeps rising at 20 dB a decade, so there the model is optimistic, by
13 to 19 dB at 10 MHz. The fit is exact at 1 MHz only when STEP_NS is 16 ns or
less (the model bench uses 15.625 ns). The model holds no mismatch, noise or
output compliance.

Its testbench, model/majolica_bias_tb.sv, holds the model to its own equations
with fixed parameters: VREF and every IOUT at 0, 27 and 70 C and at 1.62, 1.8
and 1.98 V, the start-up delay after a 100 us ramp, the rejection of a 10 mV
tone at 1 kHz, 16 kHz, 100 kHz and 1 MHz, outputs that read not valid below
the headroom supply and after a brown-out, and a power-up that fails on any
unknown or NaN output once the delay has passed. It prints ``failures = 0`` in
54 checks.

Noise
-----

ngspice's devices are silent in a transient run, so the output noise is an
estimate from .noise at tt, on the extracted macro (``make noise``, which runs
bench noise of signoff/noise/noise.toml). ngspice keeps a behavioural
resistor silent unless ``enable_noisy_r`` is set before the deck is read, and
res_xhigh_po's body is one, so that configuration sets it.

.. list-table::
   :header-rows: 1

   * - Figure at VREF
     - Value
   * - Integrated, 1 Hz to 10 MHz
     - 52.8 uV rms
   * - Density at 10 Hz
     - 1210 nV/sqrt(Hz)
   * - Density at 1 kHz
     - 639 nV/sqrt(Hz)
   * - Density at 100 kHz
     - 12.1 nV/sqrt(Hz)

The macro's netlist is flat, so a device is counted to a block by the block's
inner nets that it touches (xcore_a, xfol_mirror), and devices on top nets
alone are counted apart. The follower's devices give 47.6 % of the noise
power, the core's 38.6 % and devices on top nets alone 11.1 %, most of it
the core's diode M1, which sits between vref_core and VSS. The largest single
contributor is the core's native device (37.9 %), followed by the four sink
units of the follower's mirror (4.1 % each). No device gives negative noise.
The V-to-I's resistor makes noise at the expected 4kTR: its bodies give 1315
times the power of its heads. It gives 0.45 % of the noise power at VREF and
0.20 % at IOUT0's load, where the total is 362 uV rms.

Layout
------

Every block is drawn by a short klayout.db script in layout/ (``make gds``),
and each is clean in KLayout's and Magic's DRC decks and matches its
schematic in LVS in its own configuration (``signoff run signoff/NAME.toml``,
which CI runs). layout/majolica_bias.py places the five blocks as one macro
and draws its rings, routes, shields and pins, and the macro is clean in
both DRC decks and matches in LVS as a whole (``signoff run
signoff/majolica_bias.toml``). Every figure of the electrical table comes
from the macro's flat extraction, with the resistor's temperature law put
back by layout/law.py.

The DRC decks do not flag a diffusion or tap whose nsdm or psdm falls short of
the 0.125 um of rules n/psd.5a and n/psd.5b (SkyWater periphery rules), so
``make implants``, part of ``make check``, runs layout/implant_enclosure.py
on every block and on both tops of the macro, and reports no short edge.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Matching
   * - ref_core
     - 964 um2
     - the native device in the middle of sixteen M1 units in one orientation, VSS dummies at each end, M3 and M4 halves in ABBA order with dummies
   * - startup
     - 9093 um2
     - each replica native beside its thick-oxide diodes in one orientation, the sense chain's 4/2 units on S and 2/1 units on VREF_CORE and the pull-down's matching units interleaved in one row with dummies, the kick's switch and its inverter beside the bias-loop kick, the PFET mirror in one row with dummies
   * - follower
     - 13743 um2
     - input pair in two rows of ABBA units with dummies, mirror in DSSDDSSD and ABBA order with dummies, Cf as six MIM units on one plate
   * - vtoi
     - 2709 um2
     - sixteen resistor segments side by side in one direction with a dummy at each end, input pair and load each ABBA with dummies
   * - dist_mirror
     - 2564 um2
     - input and four outputs interleaved ABCDE EDCBA twice, mirror units and cascodes alike, dummies at the row ends
   * - five blocks
     - 29073 um2
     - before the top's wiring
   * - majolica_bias
     - 39971 um2
     - the macro, 266.63 by 149.91 um, with its rings and channels

.. figure:: ref_core.png

   ref_core (doc/layout_png.py).

.. figure:: startup.png

   startup (doc/layout_png.py).

.. figure:: follower.png

   follower (doc/layout_png.py).

.. figure:: vtoi.png

   vtoi (doc/layout_png.py).

.. figure:: dist_mirror.png

   dist_mirror (doc/layout_png.py).

.. figure:: majolica_bias.png

   The macro, majolica_bias (doc/layout_png.py).

Integration
-----------

The macro's abstract is build/lef/majolica_bias.lef, written from its GDS by
``make gds`` (CLASS BLOCK, 266.63 by 149.91 um). Every pin is on its own
metal, and the rest of each layer from nwell to met4 is obstructed.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
   * - VDD, VSS
     - top and bottom, on the macro's rings
     - met4
   * - VREF
     - left, at y = 77.31 um
     - met3
   * - IOUT0 to IOUT3
     - bottom, at x = 75.65, 72.35, 69.05 and 65.75 um
     - met3

The LEF also obstructs met5 over the whole macro, so the chip's supply
straps must pass around it. A met5 strap across Cf's met4 plate would add
about 24 fF onto VREF, more than the follower's own coupling budget allows,
and no figure of this datasheet includes it. The VDD and VSS rings are
3 um of met4 and can be strapped from the top and bottom edges. VREF and
the four outputs should leave the macro on their own layer, away from any
line that follows the rail.

xschem/majolica_bias.sym and xschem/majolica_bias_ret.sym place either top in
an xschem schematic, with the pins in the subcircuits' order and the tops'
SPICE files (cells/ and cells/retention/) included as their model. Both
tops take the resistor's law from a ``tj`` parameter (the junction
temperature in C), which the testbench must define, as the testbenches in
tests/cases/xschem/ do.

Retention variant
-----------------

majolica-bias-ret runs the same reference and four 50 nA outputs from a
retention rail of 1.08 to 1.32 V, with the output current trimmed once at
test by a static five-bit code. Its top cell is majolica_bias_ret, built from
five blocks of its own (cells/retention/, suffix _ret). Every PMOS that
shares a stack is a pfet_01v8_lvt, since a pfet_01v8 at nanoamps needs most
of a 1.08 V rail at 0 C, so the OTA tails have no cascodes, the V-to-I's pass
device is a native nfet_03v3_nvt and the OTA loads are low-Vt NMOS. The
V-to-I's resistor string is res_xhigh_po in units of 10 um with 25 of its 79
units in n+ diffusion, whose positive coefficient halves the output's drift
over temperature, and five binary segments of 1 to 16 units that the TRIM
pins short through nfet_01v8 switches.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - VDD
     - supply
     - retention rail, 1.08 to 1.32 V
   * - VSS
     - ground
     - substrate and return
   * - VREF
     - analog output
     - buffered reference, about 0.223 V, for a capacitive load of about 1 pF
   * - IOUT0 to IOUT3
     - current outputs
     - 50 nA each after trim, sourced into a load held between 0.2 and 0.8 V
   * - TRIM4 to TRIM0
     - static inputs
     - trim code, binary, TRIM4 the most significant bit; a high pin shorts
       its segment and raises the current; VDD or VSS levels

The IP holds no register and no logic. The code must come from the chip's
retention registers or fuses, be driven before the rail comes up and be held.
An undriven pin has no level of its own: with every pin held only by 1 Gohm
to VSS, as a pad's leakage would hold it, the pins stay below 4 mV and the
code reads 0 (``make trim_records``). A chip simulation of the model reads
such a pin as unknown and its outputs as NaN.

Operating conditions
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Junction temperature
     - 0 to 70 C
   * - Supply ramp at power-up
     - 100 us, and 10 ms with pauses of 3 ms between 0.4 and 1.0 V
   * - VREF load
     - 1 pF (characterised with a 22 by 22 um cap_mim_m3_1)
   * - IOUT load
     - a diode-connected nfet_01v8 of 2 by 4 um on each output
   * - TRIM
     - static, at VDD or VSS, set before the supply ramp

Every figure was characterised with the rail fed through 10 ohm and 1 nH at
the six corners below. fs pairs the fastest pfet_01v8_lvt with a slow
nfet_01v8, which is the OTAs' floor case, and fs_hot was added after the
first landing because the follower's floor was least there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - 0 C
     - high
   * - sf_cold
     - slow NMOS, fast PMOS
     - 1.08 V
     - 0 C
     - high
   * - fs_cold
     - fast PMOS, slow NMOS
     - 1.08 V
     - 0 C
     - high
   * - ff_hot
     - fast
     - 1.32 V
     - 70 C
     - low
   * - fs_hot
     - fast PMOS, slow NMOS
     - 1.08 V
     - 70 C
     - high

Trim procedure
~~~~~~~~~~~~~~

The output current is trimmed once, at 27 C and 1.2 V, to the code whose
current is nearest 48.54 nA (50 nA / 1.03). The resistor's law and the
diffusion's coefficient move the current by about -4 to +7 % from 27 C to the
ends of the temperature range (extraction, ``make curves_ret``), so that target
centres the drift on 50 nA. A
test floor trims as follows.

1. Drive TRIM to 0 (00000) and ramp the supply to 1.2 V. Wait 2 ms.
2. For each bit from TRIM4 down to TRIM0, set the bit, wait 1 ms, measure
   IOUT0 into its load, and clear the bit again if the current is above
   48.54 nA. A set bit shorts its segment, so the current rises with the
   code, and every step between adjacent codes lies between 0.5 and 1.5 of
   the mean step.
3. Compare the found code with the next higher code and keep the one nearer
   48.54 nA, then store it in the chip's retention registers or fuses.

The wait of 1 ms covers a change between the ends of the range, larger than
any change of step 2, after which VREF is back within 1 % in 0.69 ms and every
IOUT in 0.67 ms (fs_cold, ``make trim_records`` on the extracted blocks). A
change of one LSB settles within 15 us. The outputs' own mirror errors are
not trimmed, so each output keeps its own offset from IOUT0.

Electrical characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~

The limits are the project's own. Every transistor figure comes from the five
extracted blocks, with the resistor's law put back on the V-to-I's string
(``signoff run -j 7 signoff/retention.toml``, which CI runs on every landing),
and the model's rows compare the real-number model with those transistors.
The typical figure is at tt and the worst is the worst of the six corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - Worst
     - Source
   * - VREF
     -
     - 223.40 mV
     - see the curves
     - extraction
   * - Output error at the found code, worst of VREF against VREF_CORE and each IOUT against 50 nA
     - at most 10 % at tt, 40 % at every corner
     - 2.84 %
     - 6.18 % (ss_cold)
     - extraction
   * - VREF within 1 % of final after a 100 us supply ramp
     - at most 2 ms
     - 0.314 ms
     - 1.47 ms (fs_cold)
     - extraction
   * - The same, 30 fixed-seed mismatch samples at fs_cold
     - at most 2 ms
     - fs_cold only
     - 1.57 ms
     - extraction
   * - Supply current, outputs loaded
     - at most 600 nA at tt
     - 297 nA
     - tt only
     - extraction
   * - VREF box temperature coefficient, 0 to 70 C
     - at most 200 ppm/C
     - 54.6 ppm/C
     - 173 ppm/C (sf_cold)
     - extraction
   * - VREF line sensitivity, 1.08 to 1.32 V
     - at most 0.5 %/V
     - 0.209 %/V
     - 0.364 %/V (ff_hot)
     - extraction
   * - Supply rejection to VREF, worst from 10 Hz to 10 MHz
     - at least 34 dB
     - 43.7 dB
     - 41.6 dB (ss_cold)
     - extraction
   * - Supply rejection to VREF at 100 Hz (stretch)
     - at least 65 dB
     - 66.7 dB
     - 54.4 dB (fs_cold), missed at four corners
     - extraction
   * - VREF sigma over mean, 30 fixed-seed samples at tt
     - at most 0.03
     - tt only
     - 0.00813
     - extraction
   * - Each output at code 16, 1.08 and 1.32 V, 0 and 70 C
     - 30 to 70 nA
     - 46.3 to 50.3 nA
     - 40.8 nA (fs_cold, 0 C, 1.08 V) to 50.3 nA (tt, 70 C, 1.32 V)
     - extraction
   * - Each output at the found code against 50 nA, 1.08 and 1.32 V, 0 and 70 C
     - at most 15 %, stretch 10 %
     - 5.91 %
     - 6.18 % (ss_cold)
     - extraction
   * - The same, every output of 30 fixed-seed samples at tt, each trimmed on its own draw
     - at most 15 %
     - tt only
     - 8.48 %
     - extraction
   * - Largest step between adjacent codes, 32-code sweep at 27 C and 1.2 V
     - at most 1.5 LSB
     - 1.27 LSB
     - 1.31 LSB (ss_cold)
     - extraction
   * - Smallest step between adjacent codes
     - at least 0.5 LSB
     - 0.781 LSB
     - 0.762 LSB (ss_cold)
     - extraction
   * - Lowest supply holding VREF and every IOUT within 1 % of their 1.2 V values
     - at most 1.0 V
     - cold corners only
     - 0.89 V (sf_cold)
     - extraction
   * - Follower loop phase margin
     - at least 50 deg
     - 85.8 deg
     - 74.9 deg (ss_cold)
     - extraction
   * - V-to-I loop phase margin
     - at least 50 deg
     - 79.3 deg
     - 71.5 deg (fs_cold)
     - extraction
   * - V-to-I input VSG less pass VGS (NG floor, top)
     - at least 0.1 V
     - 0.414 V
     - 0.146 V (fs_hot)
     - extraction
   * - NG above VSS (NG floor, bottom)
     - at least 0.1 V
     - 0.223 V
     - 0.136 V (ff_hot)
     - extraction
   * - OTA load floor, lower of the two OTAs
     - at least 0.1 V
     - 0.357 V
     - 0.147 V (fs_hot)
     - extraction
   * - VREF within 1 % after a 10 ms ramp to 1.08 V ends, plain or paused 3 ms at 0.4 to 1.0 V
     - at most 0.5 ms
     - 0 ms
     - 0 ms
     - extraction
   * - Lower of VREF_CORE and S at the start-up's release over their final values, 10 ms ramp, 30 samples at tt
     - at least 0.5
     - 0.967 to 0.973
     - tt only
     - extraction
   * - The same at every corner, nominal draw, plain and paused ramps
     - at least 0.5
     - 0.97
     - 0.878 (fs_hot)
     - extraction
   * - Model VREF against the transistors, 10 to 50 C, 1.08 to 1.32 V, codes 0, 16 and 31
     - at most 2 mV
     - 0.159 mV
     - 0.248 mV (sf_cold)
     - model against extraction
   * - Model outputs against the transistors, the same points
     - at most 2 %
     - 0.188 %
     - 0.237 % (fs_cold)
     - model against extraction

The variant's top is not drawn yet, and its wiring will add capacitance on
VREF_CORE and pb. With 0 to 80 fF more on each, the worst rejection at ss_cold
moves between 35.7 and 41.6 dB on the extracted blocks (the psrr bench's
decks from ``signoff run``, rerun in ngspice with the loads added), because a change of the V-to-I's
current moves pb and the OTA tails, whose common nodes couple onto VREF_CORE.

The trimmed output depends on the trim bench's found code, which is 17 at tt
and 20 at ss_cold, 24 at sf_cold, 24 at fs_cold, 16 at ff_hot, 24 at fs_hot. fs_cold and fs_hot give the same trim figures, since the
trim bench sets its own supply and temperature. The variant's crossings,
``make crossings_ret``, meet every row that they run (doc/crossings.rst).

Curves
~~~~~~

The curves are drawn by doc/curves_ret.py from ``make curves_ret``, which
runs the tc, line, psrr and trim benches on the extracted blocks at the six
corners.

.. figure:: ret_iout_code.png

   IOUT against the trim code at 27 C and 1.2 V, with each corner's found
   code and the 48.54 nA target (``make curves_ret``).

.. figure:: ret_iout_trimmed.png

   IOUT at each corner's found code against temperature at 1.08 and 1.32 V,
   with the 27 C point of the sweep (``make curves_ret``).

.. figure:: ret_vref_temperature.png

   VREF against temperature at each corner's supply (``make curves_ret``).

.. figure:: ret_vref_supply.png

   VREF against supply at each corner's temperature (``make curves_ret``).

.. figure:: ret_rejection.png

   Supply rejection to VREF from 10 Hz to 10 MHz (``make curves_ret``).

Real-number model
~~~~~~~~~~~~~~~~~

model/majolica_bias_ret.sv models majolica_bias_ret in Icarus Verilog with
the same pins as reals and TRIM[4:0] as a logic vector. VREF and VREF_CORE are
quadratics in ``tj`` about 27 C with a supply slope about 1.2 V. Each output is
VREF_CORE over the string, FIXED + (31 - code) UNIT, with FIXED and UNIT
fitted in the same form, times its own gain, so a step of the code grows with
the code as in the transistors. The supply's deviation reaches VREF through a
zero and two poles, the outputs become valid once the supply has stayed above
1.08 V for the start-up delay, and they read NaN below the headroom supply.
While any TRIM bit is x or z, VREF and every IOUT read NaN and the model issues
a ``$warning``, because the transistors would read such a pin as a low level
that a chip simulation could mistake for a code.

The model bench (``signoff sim signoff/retention.toml model``, and in CI within
``signoff run``) fits the parameters at each corner from 15 power-ups of the
extracted blocks at codes 0, 16 and 31, at 0, 35 and 70 C and 1.08 and 1.32 V,
and from the rejection, power-up and headroom benches. It writes them to
majolica_bias_ret_params.svh in its run folder as ``MAJOLICA_BIAS_RET_PARAMS``
and compares the model with the transistors at 10, 27 and 50 C and 1.08, 1.2
and 1.32 V at the three codes, points that the fit does not use.

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF error
     - Worst IOUT error
     - Start-up after the supply reaches 1.08 V, model / transistors
     - Worst rejection, model / transistors
     - Rejection at 100 Hz, model / transistors
   * - tt
     - 0.159 mV
     - 0.188 %
     - 0.223 / 0.222 ms
     - 43.7 / 43.7 dB
     - 63.6 / 66.7 dB
   * - ss_cold
     - 0.159 mV
     - 0.204 %
     - 1.084 / 1.083 ms
     - 41.6 / 41.6 dB
     - 48.4 / 60.6 dB
   * - sf_cold
     - 0.248 mV
     - 0.231 %
     - 0.384 / 0.383 ms
     - 45.2 / 45.2 dB
     - 56.5 / 62.6 dB
   * - fs_cold
     - 0.222 mV
     - 0.237 %
     - 1.402 / 1.401 ms
     - 41.9 / 41.9 dB
     - 43.8 / 54.4 dB
   * - ff_hot
     - 0.170 mV
     - 0.187 %
     - 0.157 / 0.156 ms
     - 46.9 / 46.9 dB
     - 63.8 / 67.1 dB
   * - fs_hot
     - 0.222 mV
     - 0.237 %
     - 0.239 / 0.238 ms
     - 45.0 / 45.0 dB
     - 64.4 / 64.7 dB

The model follows the worst rejection point and 1 MHz within 0.05 dB, but at
100 Hz it reads up to 12 dB less rejection than the transistors at the
cold corners, where its fitted zero lies between 4 and 308 Hz, so a chip simulation
sees more ripple there than the circuit passes. It switches the code in one
step and does not model VREF's excursion after a code change, nor any
mismatch or noise. model/majolica_bias_ret_tb.sv holds the model to its own
equations with fixed parameters, including code changes while running and
three unknown codes (10x00, z0000, zzzzz), and fails on any output that is not
a value while the code is known. It prints ``failures = 0`` (row model_bench).

Layout
~~~~~~

Each block is drawn by a short klayout.db script in layout/retention/
(``make gds``), clean in KLayout's and Magic's DRC decks and matched in LVS in
its own configuration (``signoff run signoff/NAME_ret.toml``, which CI runs),
with no short implant enclosure (``make implants``).
The variant has no drawn top. Its top cell carries wire loads estimated from
a floorplan sketch of about 265 by 125 um, with the lengths in
cells/retention/majolica_bias_ret.sp. Areas are the blocks' GDS bounding boxes
from ``make gds``.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Main design's block
     - Matching
   * - ref_core_ret
     - 1302 um2
     - 964 um2
     - the native device among sixteen thick-oxide M1 units, all gates one way, dummies at both ends; M3 and M4 as halves in dummy M3 M4 M4 M3 dummy order
   * - startup_ret
     - 7590 um2
     - 9093 um2
     - the thick-oxide row (core kick, stack diodes, natives and the replica) with every gate one way as in the core; the fifteen 2/1 sense and pull-down units in one row with dummies; the PFET mirror in one strip of 2/4 fingers, common-centroid about its diode
   * - follower_ret
     - 5777 um2
     - 13743 um2
     - loads D S S D over S D D S with dummies; input pair dummy B A A B B A A B dummy in its own well on the common node; Cf as six MIM units on one plate over the transistors
   * - vtoi_ret
     - 4992 um2
     - 2709 um2
     - 54 string units and a dummy at each end in one row, the 16-, 8-, 4- and 2-unit segments mirrored about the centre; the n+ diffusion beside it in the same direction; the five switches in one strip under the string's centre; the input pair as a cross-coupled quad with dummies held off on cs; the load A B B A with dummies
   * - dist_mirror_ret
     - 6769 um2
     - 2564 um2
     - twenty units in two rows, ABCDE EDCBA over CDEAB BAEDC, so each output sits on the input's centroid; dummies at the row ends
   * - five blocks
     - 26431 um2
     - 29073 um2
     - before any top wiring

.. figure:: ref_core_ret.png

   ref_core_ret (doc/layout_png.py).

.. figure:: startup_ret.png

   startup_ret (doc/layout_png.py).

.. figure:: follower_ret.png

   follower_ret (doc/layout_png.py).

.. figure:: vtoi_ret.png

   vtoi_ret (doc/layout_png.py).

.. figure:: dist_mirror_ret.png

   dist_mirror_ret (doc/layout_png.py).
