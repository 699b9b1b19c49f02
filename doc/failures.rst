Design failures
===============

Each failure met while the first cut was built, with its cause and the fix
that now stands in the netlist. Every figure here is from the schematic, in
plain ngspice runs of the blocks or in ``signoff sim`` and ``signoff run`` on
signoff/majolica.toml.

Start-up never released at slow corners
---------------------------------------

The sense node Y of the first start-up was pulled up by a copy of the stack
current about as large as what the sense chain could sink, so at ss, 0 C and
at fs, 0 C it never fell. Cause: the trip ratio was set near one. Fix: the
pull-up was made a small fraction of the stack, and the release later moved
to the low-Vt sense pair described below.

A pfet_01v8 bin stops the simulation at ss
------------------------------------------

pfet_01v8 at w = 0.42 um, l = 20 um has a negative pclm in the ss card, which
is fatal in BSIM4. It first appeared in the start-up's sense pull-up, and
again in the distribution's PC diode stack, where it made every DC bench at
ss_cold fall back to a dead operating point. Fix: w = 1 um, l = 8 um in the
start-up, and w = 0.5 um, l = 20 um in the PC diode stack.

Start-up released before the core had started
---------------------------------------------

With large sense devices on Y, the coupling capacitor to VDD lifted Y to only
about 60% of the rail at power-up. The latch PMOS then won against its
stack-copy pull-down and disabled the stack at 0.1 ms, before VREF_CORE had
moved. Cause: Y's own junction capacitance against a small coupling
capacitor. Fix: small sense devices, a long latch PMOS (w = 1 um, l = 8 um)
that needs Y well below the rail to turn on.

Core kick quenched itself
-------------------------

A core kick with its source on VREF_CORE charged VREF_CORE with its own
current, faded at about 0.1 V and left VB near zero, so the core took 3 ms to
start at ss, 0 C. Fix: the kick sinks from PGC to VSS through a switch that a
detector on VB opens once VB has come up.

A live kick moved VREF_CORE by 1.2%
-----------------------------------

While the stack kicked PGC, M4 carried the extra current into VB, which
raised A by about 80 mV, and the native's drain-induced barrier lowering moved
VREF_CORE by 2.7 mV at tt. The start-up row then waited for the release.
Fix: the VB detector removes the kick as soon as VB is up, well before the
release.

Slow start at ss, 0 C
---------------------

A replica stack carrying about 1.4 times the pair current gave a kick of a
few tens of picoamps at ss, 0 C, against 0.5 pF of PGC bypass and VB filter.
Fix: the replica stack was made about ten times the pair current (eight
natives over ten thick-oxide diodes) and the PGC bypass reduced to 8 x 8 um.

Bias loop did not start at ss, 0 C
----------------------------------

The bias-loop kick, a stack copy with its source on S, gave about 0.5 nA at
ss, 0 C against some 4 pF of mirror gate capacitance on PB, so PC never left
VDD within 5 ms. Fix: low-Vt devices (nfet_01v8_lvt, l = 0.5 um) at the same
gate voltage, later eight of w = 20 um, which pull tens of nanoamps there and still fade once S is up.

Release sense too weak at ss, 0 C
---------------------------------

A sense chain sized as a fraction of M1 sank a few picoamps at ss, 0 C, and
Y, with 80 fF on it, took over 10 ms to fall, leaving the stack on. Fix: the
release senses VREF_CORE and S with a stacked pair of low-Vt devices that
carry hundreds of picoamps there, against a pull-up of 1/128 of the stack,
and Y's coupling capacitor was cut to 3 x 3 um. The pair-current copy SC was
removed from the core with it.

Start-up sense coupled the rail into VREF_CORE
----------------------------------------------

Y rides the rail through its power-on capacitor, and the pair-current copy
on VREF_CORE (two M1 units) passed that ripple in through its gate-drain
overlap. The core alone fell to about 32 dB above 30 kHz. Fix: a smaller
copy, later replaced by the sense pair on the start-up side.

DC sweeps fell into the zero-current state
------------------------------------------

The temperature sweep's first point, and single points of the supply
sweep, converged from scratch to the zero-current state, which read as
10,000 ppm/C and 293 %/V. Fix: the DC and AC benches take their operating
point from a power-up (ngspice's optran, 4 ms), and itl1 and itl2 were
raised to 500 so each sweep point follows the last.

Follower offset under mismatch
------------------------------

In the 30-sample mismatch run, 11 samples had VREF more than 1% from
VREF_CORE (about 2 mV of offset sigma), so the mismatch bench refused them.
Cause: a 64 um^2 input pair and 16 um^2 mirror devices, and a plain mirror
whose two drains sat 0.2 V apart. Fix: eight 20/2.5 input devices a side,
four 4/20 mirror devices a side under wide devices that hold both drains
near 0.1 V. The same run then put all 30 samples within 1%, with an offset
sigma of 0.41 mV.

The larger follower pair kicked VREF_CORE at power-up
-----------------------------------------------------

The new pair puts about 0.75 pF between VREF_CORE and the pair's common
node. At ss, 0 C the bias loop came up about 0.7 ms after the core, and the
common node's rise lifted VREF_CORE to 0.35 V, which the pair's own
picoamps then took until 1.76 ms to undo. A larger VREF_CORE filter
(0.5 pF) made it worse, 2.0 ms, by slowing the core. Fix: a stronger
bias-loop kick (eight low-Vt devices, 20/0.5), so the OTA tails come up
while the core is still charging. The start-up row then read 1.41 ms at
ss_cold.

First point of a DC sweep off the settled state
-----------------------------------------------

With the operating point taken from a power-up, ngspice solves a sweep's
first point afresh, and at sf_cold it landed 4% off the settled output
current, which read as a 3.8% compliance change. Fix: every DC sweep starts
one step outside the range its figure reads.

Release latch set by a slow ramp
--------------------------------

The second start-up held its disable low through a latch whose power-on
state came from a capacitor between VDD and the sense node Y. A 10 ms ramp
does not lift Y against leakage, so the latch PMOS turned on near
VDD = 0.9 V at tt and disabled the stack while VREF_CORE was still at 1 mV.
A pause below the operating range let Y droop the same way at sf_cold, and the
bias loop then never started. Cause: a power-on state taken from a capacitor.
Fix: no latch. DIS is a mirror of the sense chain against an always-on copy
of that chain biased from a pair replica, so the stack's state follows the
sense at any ramp. The first sizing of that copy, a native on DIS, kept the
stack on at ff_hot: in a one-device operating-point probe at the four
corners (schematic devices, a scratch deck that is not kept), its current
moved 700 times across the corners against 50 times for the sense chain. The copy of the chain on the replica's voltage tracks it,
and in ``signoff run signoff/majolica.toml`` the release falls after
VREF_CORE and S are each above 0.59 of their final values at every corner
(rows ramp_slow_release and ramp_pause_release, 0.594 and 0.597 at tt,
the same on the schematic and with ref_core and follower extracted).


Started guard refused a sample with a follower offset
-----------------------------------------------------

Once vref_sigma read the VREF pin, one of the 30 samples at tt gave no value,
because its follower offset of 2.5 mV (1.1% of VREF) fell outside the 1%
window that the operating-point guard allowed between VREF and VREF_CORE. The
guard is there to refuse a circuit whose follower does not follow, and a dead
follower sits tens of percent away. Cause: a window as narrow as the offset
that the row has to measure. Fix: the guard allows 5%, and the row now counts
that sample (0.0074 in ``signoff sim signoff/majolica.toml mismatch --corner
tt`` with ref_core and follower extracted).

Drawn core lost rejection at 100 Hz
-----------------------------------

The first drawing of ref_core gave 1.56 dB less psrr_100hz at ss_cold than
the schematic, in ``signoff run`` on a copy of signoff/majolica.toml with the
core extracted. Taking the extracted capacitors out one at a time showed the
cause: about 2.6 fF from PGC to VSS (0.9 fF of it the PGC bypass's met4
strap), 1.2 fF from PGC to VB and 0.74 fF from VB to VDD. Fix: met1 meets the
drains of M4 and M5 only at the near end of each contact strip, the two M4
halves share one drain, met4 meets each MIM on a patch in its middle, and the
PMOS row's well moved 1 um clear of the VB filter. That left 1.41 fF, 0.66 fF
and 0.28 fF, and psrr_100hz at ss_cold went from 67.2 to 68.25 dB
(extracted; the schematic gives 68.75 dB).


The V-to-I's resistor made no noise
-----------------------------------

The first noise run at tt showed only the end resistances of the V-to-I's
res_xhigh_po in the noise at IOUT0's load, with nothing from the bodies.
Cause: the card's body is a resistor whose value reads node voltages, which
ngspice turns into a behavioural source that is silent in .noise unless
``enable_noisy_r`` is set before the deck is read. Fix: the noise bench has
its own configuration, signoff/noise/noise.toml, whose [spice] init sets it,
and benches/noise.py refuses a run in which the bodies are silent. With it,
the bodies' noise stands to the ends' in the ratio of their resistances (5264
against 5259), and the resistor gives 0.14 % of the noise power at IOUT0's
load (``make noise``, extracted ref_core and follower).

The setting first went into signoff/majolica.toml, and the next ``signoff
run`` read IOUT0 at ss_cold, 0 C, 1.62 V as 37.19 nA instead of 38.11 nA.
The load device's own drain current was 38.08 nA in both runs, so only the
current read through the 0 V probe in series with it had moved. That is why
the setting stays out of the sign-off configuration.

Release threshold spread under mismatch
---------------------------------------

In 30 fixed-seed samples of the 10 ms ramp to 1.62 V at tt, the release
fraction spanned 0.450 to 0.721 (sigma 0.070). The replica and the pull-down
were minimum-size devices, and S at the release varied by 15 mV rms. A first
resize (sense 8/2 over 8/2, pull-down 2/3.5, replica ten times wider) put the
trip at 0.94 of final S, and 5 of the 30 samples never released. Cause: with
equal devices in the sense chain its current saturates as S nears its final
value, so the trip had little leverage on S and a small change of strength
moved it by tens of millivolts. Fix: the VREF_CORE side of the sense chain is
four times wider, so S alone sets the trip, and the pull-down is half that
chain in the same units, on a replica that keeps the core's ratio. The
30 samples then read 0.778 to 0.830 at tt and 0.611 to 0.696 at ff_hot
(``signoff sim signoff/majolica.toml ramp --at vdd=1.62 --at tramp=10m
--samples 30``, schematic).

Start-up time under mismatch at ss and fs, 0 C
----------------------------------------------

The overshoot of VREF_CORE at ss_cold comes from the follower's input pair,
whose well is its common node: when the OTA tails turn on after the core is
up, the common node rises by about 1 V and lifts VREF_CORE to 0.45 V, and the
core's diodes take it back at tens of picoamps. At fs, 1.62 V and 0 C
(``make crossings``) the tails came on about 0.25 ms after the core and the
buffered VREF took 2.08 ms to settle. Attempts, each in the top bench
(schematic, 30 samples at ss_cold unless given):

.. list-table::
   :header-rows: 1

   * - Change
     - Worst settling
     - Kept
   * - none (release as first built)
     - 1.863 ms
     - 
   * - a 1 pF or 3 pF filter added on VREF_CORE
     - 1.51 / 2.49 ms at nominal
     - no, the core slows
   * - follower pair at l = 1.25 um
     - 1.94 ms
     - no
   * - a series PFET on PB in the VB detector's pull-up
     - 1.305 ms at nominal, no change
     - no
   * - release resized for matching (R15)
     - 1.541 ms
     - yes
   * - K emptied by an NFET on DIS at the release
     - 1.573 ms
     - no, the lingering kick helps the bias loop
   * - VB filter 4 um instead of 7 um a side
     - 1.517 ms
     - no, too little for a redrawn core
   * - bias-loop kick 40/0.5 instead of 20/0.5
     - 1.474 ms, and 1.89 ms at fs, 1.62 V, 0 C nominal
     - yes, at a cost of 4.8 dB at the rejection's worst point (47.1 to
       42.3 dB at tt, schematic), which a larger PB bypass (0.8 pF) or an
       NFET holding K at VSS after the release did not recover
   * - bias-loop kick 80/0.5
     - 1.365 ms at nominal, 1.83 ms at fs, 1.62 V, 0 C
     - no, little more for twice the area

   * - follower pair at half its area (w = 10 um units)
     - 1.43 ms at nominal, 2.03 ms at fs, 1.62 V, 0 C nominal, although the
       overshoot fell from 107% to 66% at ss_cold
     - no

The cause itself stays. A pair well on VDD would couple the rail into
VREF_CORE through the same capacitance. Once pushed, VREF_CORE returns with
the core's slowest time constant, about 1 ms at 0 C (M1's transconductance
at tens of picoamps against about 1 pF), so a smaller overshoot buys little.
At fs, 1.62 V and 0 C the start-up took 2.11 ms on the five extracted blocks
(``make crossings``), 0.11 ms over the startup row's limit.

The kick's switch on PB (below) left the start-up time as it was (1.888 ms
at fs, 1.62 V, 0 C on the schematic). What the core has to discharge after
the overshoot was then cut instead. The eight sense devices on VREF_CORE went
from 4/2 to 2/1, a quarter of their gate area at the same strength, and the
pull-down's units followed so that it still copies the sense chain. Further
attempts on the schematic, with the switch in place:

.. list-table::
   :header-rows: 1

   * - Change
     - fs, 1.62 V, 0 C
     - ss_cold, worst of 30 samples
     - Kept
   * - switch only
     - 1.888 ms
     - 1.517 ms
     - 
   * - core kick held on until the release
     - 1.916 ms
     - not run
     - no, the overshoot stayed at 133%
   * - bias-loop kick 80/0.5 and 160/0.5
     - 1.847 and 1.809 ms
     - 1.477 and 1.590 ms
     - no
   * - core kick delayed to 0.3, 0.45 and 0.6 ms
     - 2.83, 1.83 and 1.89 ms
     - not run
     - no
   * - sense units on VREF_CORE at 2/1
     - 1.454 ms
     - 1.336 ms
     - yes
   * - sense units at 1/0.5
     - 1.314 ms
     - not run
     - no, matching at l = 0.5 um

With the core kick held back to 0.6 ms the core stayed off, yet VREF_CORE
still rose from 3 mV to 0.456 V while the follower's common node rose to
0.91 V, so the lift comes from the follower whatever the start-up does. On
the drawn macro the crossing now takes 1.66 ms (``make crossings``), and it
left signoff/pending.

The model bench stalled at ss_cold
----------------------------------

On the macro, the worst rejection point at ss_cold moved from about 16 kHz to
1 kHz, and the model's fitted slow pole fell near 11 Hz. The probe waited 20
of its time constants, about 0.3 s, at each supply and before each tone, in
15.6 ns steps, and the run had not ended after 10 minutes. Its VREF was also
read before the power-up's step through the filter had died away, 0.435 mV
off at 1.62 V. Fix: the probe waits at most 50 ms (four time constants of that
pole), and also before the first static point. The model bench then takes
about 4.7 minutes at ss_cold and model_vref reads 0.030 mV at worst
(``signoff sim -j 4 signoff/majolica.toml model``).

The V-to-I's resistor law could not pass LVS
---------------------------------------------

signoff's LVS evaluates every device size from the schematic's own
parameters, and the resistor lengths of the vtoi depended on tj and on the
kit's sheet-resistance switch, which only a simulation defines. Defining them
in the cell would have overridden the corner's values. Fix: the cell takes
the body factor as its parameter law (default 1), every instance passes the
card's polynomial, and layout/law.py (then vtoi_law.py) writes the extracted lengths as
value times law. The extraction for that script uses its own configuration,
signoff/law/vtoi.toml, because a configuration that names the law's netlist
as the extraction cannot extract before that netlist exists.

Drawing the V-to-I
------------------

Magic's LU.3 rule failed while the pair's well had one n-tap at its left end,
leaving the middle of the pair more than 15 um from a tap. Fix: a tap at each
end of the pair row. LVS then counted six load NFETs against five, because a
dummy is dropped only when its drain, gate and source are one net and the
load's end strips share its gate. Fix: the two dummies are in the schematic
(xmldd_0 and xmldd_1).

Drawing the start-up
--------------------

The first wiring took every shared net of both device rows through one
channel, and risers from above and below met at the same x (the bias kick's
S, DIS, ys, K, t2). Fix: the channel has a lower and an upper set of tracks,
each shared net crosses between them once, and the script stops on any met1
spacing or via pitch it would break. KLayout then found nsdm.1 (0.36 um
against 0.38 um) between the detector's and the bias kick's implants, fixed
by a 1.6 um gap that now holds a substrate tap, and via.2 where a kick gate
contact landed over a K diode column. Magic found LU.2 along the 30 um
thick-oxide fingers and the kick, which had only the outer ring as substrate
tap, fixed with p-tap strips in the gaps, and LU.3 on the 16 um stack PFETs,
fixed by drawing them as 8 um fingers with a well rail above the row. The
crossing places first followed a Python set's order, so two builds could
differ; they now come from a fixed list.

The kick's drain junctions on PB
--------------------------------

The bias-loop kick of eight 40/0.5 low-Vt devices kept its drains on PB after
the release, and their junctions put a grounded capacitance on the
distribution's gate line. At the worst point near 17 kHz the input diode's
transconductance (about 1.5 uS) outweighs any practical bypass to VDD, so PB
moved by 3.2% of the rail, the OTA tails passed it into the follower's common
node, and the worst rejection fell to 42.3 dB at tt on the schematic. Fix: the
kick's drains sit on an inner node that reaches PB through a 0.42/0.5
nfet_01v8 switch, driven by a VDD-powered inverter on DIS, which opens at the
release and closes again whenever DIS falls (after a brown-out too). Its gate
sees the full 1.62 V at sf_cold, and it leaks under a femtoamp at ff_hot. The
schematic then gives 58.7 dB at tt and 52.4 dB at ss_cold.

Drawing the switch first added two channel tracks, which grew the start-up by
1.4 um and moved its rails. Fix: the switch's gate and its inner node share
the tracks of VB and PGC beyond the point where those ports end, and the
script stops on any overlap of two nets on one track. The shorter sense row
would have narrowed the block by 12 um and moved the VREF_CORE port, so the
ring keeps its width and the row sits against the right side.

The macro
---------

The first tap strip under the VSS ring was 1 um wide and left contacts
overlapping at the ring's corners. Fix: 0.53 um, as in the blocks. The drop
of PGC into ref_core came within 1.34 um of ref_core's bypass capacitor
(capm.11, capm.2b), fixed by moving ref_core 0.4 um further from the drops,
and the rings' via stacks came within 0.11 um of the block straps, fixed by
making each stack the strap's width.

Magic's ``port makeall`` turned the lower-case probe labels of the top nets
into LEF pins and dropped the second VSS and VDD labels. Fix: the LEF script
makes each port label a port by hand, in the subcircuit's order.

PGC ran beside VB for the whole drop from the start-up into ref_core and
coupled 6.85 fF onto it. Fix: a VSS line between them, and VSS lines on both
sides of VB. The vref_core shields were first tied to VSS at several places,
which would have shorted the supplies under the one-line slip that the
planted fault shields_vdd makes; every shield is now tied once, to the VSS
ring at the top. On the start-up as redrawn, its VREF_CORE line ends over the
V-to-I, and a straight drop to ref_core would have landed on the V-to-I's VSS
metal; it now jogs through the channel under the start-up with met2 shields
along it.

With those, the stretch row psrr_100hz read 63.7 dB at ss_cold on the
extracted macro (``signoff run signoff/majolica.toml``), against 67.6 dB on
the schematic with the estimated wire loads. PGC carried 11.3 fF to VSS, 9 fF
of it from the top's wiring, most of that from the VSS guard beside its drop
and from the start-up's metal under it. PGC is a PMOS gate line, which above
its pole follows the divider between its capacitance to VDD and to VSS: on
the schematic, 8 fF more on PGC cost 2.0 dB at 100 Hz and 3.4 dB at the worst
point at ss_cold. Fix: the drop of PGC runs between two VDD lines up to the
ring, and the VSS guard stays on the VB side. PGC then carries 4.6 fF to VSS
and 16.4 fF to VDD, and psrr_100hz reads 65.4 dB at ss_cold (``signoff sim
signoff/majolica.toml psrr --corner ss_cold``).

Once ``make gds`` built the macro, two planted faults stopped the build
instead of failing their rows. The start-up without its kicks shortened its
PGC track, which the macro script had used to place the start-up's drops,
and the 100 pF follower moved its ports 159 um past the mirror, which the
script had placed at the ring. Fix: the drops are set from the start-up's
outline and reach each port from its label, and the mirror is placed by the
follower's PC label, so both faulted macros are clean in DRC and LVS and the
rows catch them. The follower's own layout fault (its output's via stack left
out) stopped the macro's extraction before the follower's LVS could refuse
it, so that fault now rebuilds only the follower's GDS.

The core's substrate tap right of its thin row, in both designs, had psdm
only from its own left edge, which breaks psd.5b (0.125 um of psdm around a
tap) in ref_core, ref_core_ret and both macro tops. Cause: that box was drawn
as for the tap on the left of the row, whose inner edge the ring's psdm
covers, and the DRC decks that signoff runs do not flag the rule. Fix: the
box starts 0.125 um left of the tap, and ``make implants`` checks n/psd.5a and
n/psd.5b on every drawn layout.

Retention variant
-----------------

The notes below come from the 1.2 V variant's first cut, in block benches
with stand-ins for the rest of the circuit and in ``signoff sim`` on
signoff/retention.toml. Every figure is from the schematic.

The planned mirror unit had no model
    The unit was to be a pfet_01v8_lvt of w = 1, l = 50. The kit's
    continuous models bin that device only up to l = 20.2 um, so ngspice
    stopped with "could not find a valid modelname". Fix: a unit of w = 8,
    l = 20 at about 12 nA, whose 640 um2 a branch also gives each output a
    mismatch sigma of 0.95 to 1.13% against I_R in 30 samples at tt (a block
    bench of the V-to-I and mirror with an ideal VREF_CORE, not kept).

The follower's low-Vt pair ran in triode at ff_hot
    The main follower's pair (eight 20/2.5 a side) as pfet_01v8_lvt had
    6 mV of VSG at ff_hot, 0.045 V of VSD and a 17 mV offset. Fix: four
    5/20 a side, the same area at a W/L of 1, which gives 0.19 V of VSG and
    0.20 V of VSD there.

The core's line sensitivity reached 0.5 %/V at ff_hot
    The drain conductance of a 4/4 low-Vt M4 let VB, A and the native's VDS
    follow the rail. Fix: M3 and M4 at 10/10, which gives 0.31 %/V.

A thick-oxide M7 made the core's TC worse
    M7 built from the pair's own thick-oxide units held A flatter over
    temperature, but A's rise had been cancelling part of the pair's drift,
    and the box TC at tt went from 19 to 97 ppm/C. Fix: a plain nfet_01v8
    M7 of 1/4, which still leaves the native 0.118 V of VDS at fs_cold.

The V-to-I's input pair crowded the NG range at fs_cold
    A 4/2 low-Vt pair left 0.037 V between its VSG and the pass device's VGS
    at fs_cold. Fix: a 2/16 pair and a pass device of two 0.42/0.8 natives
    in series, which leaves 0.16 V at fs_cold and keeps NG 0.18 V above VSS
    at ff_hot.

The cascode bias drew two mirror units
    A 1:1 NMOS mirror under the cascode's bias diode pulled a second unit
    from VDD. Fix: a 4:1 mirror, so the diode draws a quarter unit, and a
    shorter cascode (l = 0.5) to keep the output mirror's VSD.

The start-up's disable rode the rail at fs_cold
    With the start-up's PMOS all low-Vt, DIS stayed high through a 100 us
    ramp at fs_cold and never fell, so the stack never ran and the circuit
    started only on leakage, 0.6 ms late. Two causes: the low-Vt output
    mirror on DIS leaked more than the pull-down sinks at 0 C, and the output
    mirror's drain junctions coupled the ramp onto DIS. Fix: the DIS mirror
    is plain pfet_01v8, and 0.2 pF from DIS to VSS holds it low during the
    ramp. DIS now falls before the core starts and rises at 0.7 ms.

The trim sweep read non-monotonic at 0 C
    At ss_cold the 32-code sweep read steps of 0.57 to 1.43 LSB, and IOUT0
    alone went backwards by 0.2 LSB at some codes. Cause: IOUT0 was read as
    the current of a 0 V probe at the end of the power-up that gives the
    operating point, which still carries the node's charging current at
    0 C. Fix: every output is read as its load's own drain current, which
    gives 0.78 to 1.27 LSB at ss_cold. The iout bench reads the loads the same
    way now; the main design's iout rows did not move (38.0764 and
    62.1555 nA in ``signoff sim signoff/majolica.toml iout`` on the five
    extracted blocks).

Rejection at 100 Hz at 0 C
    The stretch row psrr_100hz (65 dB) reads 54.8 dB at fs_cold, 61.6 dB at
    ss_cold and 62.9 dB at sf_cold. At fs_cold the core pair carries 27 pA,
    so VREF_CORE's pole sits near 200 Hz, and the rail reaches it mainly
    through PGC's lag behind VDD, M4's drain onto VB, and A, whose ripple
    the native passes on through its drain conductance (DIBL at l = 0.8).
    The follower's input gates add a second path. Attempts, in the psrr
    bench at the five corners (``signoff sim`` on copies of the cells):

    .. list-table::
       :header-rows: 1

       * - Change
         - psrr_100hz, worst
         - Kept
       * - every core branch four times wider, at the same current density
         - 60.5 dB (fs_cold)
         - no, short of the row
       * - the same with follower inputs of four 2.5/10 a side
         - 61.4 dB (fs_cold), sf_cold stays at 62.9 dB
         - no, short of the row, and the smaller pair gave a 4.8 mV offset in
           one sample at fs_cold
       * - two natives in series in each leg, 16, 12 or 8 M1 units a leg
         - 65.6 dB (fs_cold) with 16 units, but tc 343 ppm/C at tt; 12 units
           give 64.5 dB and 257 ppm/C, 8 units 62.9 dB and 143 ppm/C
         - no, the lower native's small VDS moves the pair's temperature law
       * - the core eight times wider with the smaller follower inputs
         - 62.3 dB (fs_cold)
         - no, short of the row
       * - PGC's bypass 30 um a side instead of 8
         - 57.6 dB (fs_cold)
         - no

    Widening the core only moves the frequency where the ripple rises. The
    floor below it comes from the native's drain conductance (-66.7 dB at DC
    at fs_cold), so the figure flattens near 62 dB, while a stacked native
    removes that floor at the cost of the temperature coefficient. Re-centring
    the stacked pair's TC through M7 or the M1 count was not tried. The row
    stays open in signoff/pending. One trial with larger filters on A and VB
    read 61.6 dB from the benches' 4 ms power-up but 52.9 dB after 40 ms,
    because those nodes charge at tens of picoamps; every trial above was
    checked with a 40 ms operating point, and the variant's own psrr, tc,
    floors and line benches give the same figures after 40 ms as after 4 ms
    at fs_cold and ss_cold (psrr_100hz 55.0 against 54.8 dB at fs_cold).

Trimmed output error over temperature
    With the whole string in res_xhigh_po, the trimmed output moved by
    about -7% from 27 to 0 C and +12% to 70 C, the resistor's own law, so
    the stretch row iout_trimmed_stretch (10%) read 10.5% at ss_cold and
    could not go below about 9.9% plus half a step. Part of the string was
    moved into a resistor with a positive coefficient. The kit's resistors
    were first measured at 0, 27 and 70 C at tt to see which coefficients
    ngspice applies: res_generic_nd (+1.4e-3 per C), the n-well card and
    res_high_po follow temperature, res_generic_pd does not, and
    res_iso_pw carried no current in the circuit. Attempts, in the trim
    bench at the five corners (``signoff sim`` and ``signoff run`` on copies
    of the cells):

    .. list-table::
       :header-rows: 1

       * - Change
         - Trimmed error, worst
         - Kept
       * - 25 of the 48 fixed units as n-well, next to S
         - 6.98% (ff_hot)
         - no, the kit has no n-well resistor subcircuit and Magic's deck
           extracts none, so it could not be drawn and checked
       * - 25 units as n+ diffusion (w = 0.15), next to S
         - 6.75% (ss_cold)
         - no, the diffusion's 0.7 pF of junction at S cut the worst
           rejection to 20.4 dB at ss_cold and 33.9 dB at fs_cold
       * - the same diffusion just above the trim segments
         - 6.75% (ss_cold)
         - no, the 32-code sweep at tt lost its operating point at code 2
           (Newton diverged, and the transient fallback overflowed in the
           poly resistor's body expression); the cause was not found
       * - the same diffusion in the middle of the fixed part
         - 6.75% (ss_cold), 7.95% over the 30 samples at tt
         - yes; the worst rejection falls from 40.9 to 38.7 dB and the V-to-I's
           phase margin from 78 to 73 deg

    The diffusion's width moves its resistance by -21% at ss and +37% at ff,
    which the trim takes up. Its card has no mismatch term, so the samples
    leave out the diffusion's own mismatch; the trim corrects its value at
    27 C, and only its coefficient's spread remains.

Retention follower lost its floor at fs, 70 C
---------------------------------------------

At fs_hot (fs, 1.08 V, 70 C, passives high) the follower's input pair kept
only 0.095 V between its common node and its mirror side, under the 0.1 V
floor, and VREF stood 2.1 to 2.3 mV above VREF_CORE. Cause: a w/l of 1 a side
gave the fast low-Vt pair little VSG against a slow load diode. Fix: the pair
went to four 2.5/20 units a side (w/l of 1/2) and the load from four 10/20 to
four 10/10 units a side, which keeps 0.146 V at fs_hot. Two attempts on the
way:

- Two 2.5/20 units a side (100 um2) held the floor by 0.164 V and coupled
  less onto VREF_CORE, but one of 30 fixed-seed samples of the 10 ms ramp
  put VREF 4.5 mV (2.04%) above VREF_CORE, which the ramp bench reads as not
  started.
- Four 20/20 load units a side held the floor by 0.149 V, but their gate put
  the follower's mirror pole near its crossover: 52.5 deg of phase margin and
  32.4 dB of rejection at ss_cold on the schematics, where the 10/10 units
  give 72.7 deg and 41.3 dB.

Retention power-up slowed by the follower's turn-on
---------------------------------------------------

With 30 fixed-seed samples at fs_cold the buffered VREF took 1.76 to 1.99 ms
to settle. Cause: the core carries about 27 pA at fs_cold, and when the OTA
tails turn on their common nodes lift VREF_CORE through the input pairs'
gates (by up to 76%), which the core then takes a millisecond to undo. Fix:
the start-up's sense and pull-down units went from 4/2 to 2/1, as in the main
design, and the VREF_CORE filter from 11 x 11 to 8 x 8 um. The worst sample
then settles in 1.41 ms on the schematics.

VREF_CORE filter of 6 x 6 um and the tails' coupling
----------------------------------------------------

A 6 x 6 um VREF_CORE filter brought the fs_cold power-up to 1.31 ms on the
schematics, and the rejection still read 39.4 dB there. On the drawn core,
V-to-I and mirror the worst rejection fell to 24.4 dB at fs_cold, with a sharp
peak at 1.41 kHz. Cause: a change of the V-to-I's current moves pb, pb moves
both OTA tails, and the tails' common nodes couple onto VREF_CORE, which
closes a second loop through the V-to-I's input. With the follower's tail on
a fixed bias in a copy of the deck the peak went away (48.7 dB). A 9 x 9 um
filter cleared it on the drawn blocks (37.6 dB), but on the schematics with
the top's wire estimate the worst rejection read 32.4 dB at ss_cold and moved
by several dB with 10 to 40 fF more on VREF_CORE (18.9 dB at fs_cold with
20 fF), although a 0.5 nA step into S settled without ringing in a transient.
Fix: the follower's 20/20 load units, whose slow mirror pole sharpened the
peak, went to 10/10, and the filter to 8 x 8 um. With 0 to 80 fF added on
VREF_CORE and on pb the worst rejection then stays within 40.6 to 42.7 dB at
ss_cold and fs_cold on the schematics. On the extracted blocks it reads 41.6 dB
at ss_cold and moves between 35.7 and 41.6 dB there with the same added loads
(41.2 to 42.8 dB at fs_cold), so some of this sensitivity remains. The mend that
removes the coupling itself, a tail bias for the follower that does not follow
pb at kilohertz, is not made.

V-to-I pair dummies on signal nets
----------------------------------

The first drawn V-to-I read a phase margin of 15.1 deg at fs_cold on its
extraction against 75 deg on the schematic. Cause: the end dummies of the
input pair had gate, drain and source on da or NG with their body on cs, so
each coupled its net onto the tail node through its gate. With 68 fF more on
NG the closed-loop impedance at S peaked at 34 Mohm near 1.3 kHz, against
3.1 Mohm with the dummies held off. Fix: each dummy's gate and outer column go
to cs, so it sits off. The schematic now lists the four
dummies and draws the pair and load as the 1/16 and 5/4 units of the layout.

Retention layouts
-----------------

- The V-to-I's 2552 um of n+ diffusion in 88 strips of 29 um left the middle
  of the block more than 15 um from a substrate tap (27 LU.2 errors in Magic).
  Fix: 100 strips of 25.52 um and a tap along the top of the block.
- The V-to-I's tail had an n-tap at one end only (LU.3). Fix: a tap at each
  end.
- A full met4 plate over the V-to-I's MIM made Magic add about 55 fF from NG
  to VSS, since it counts met4 over met3 across the MIM. Fix: the top plate is
  reached by one via3 row under a narrow met4 strip (15 fF).
- Splitting only the start-up's diode into two 2/4 halves changed the 1:5
  mirror's ratio and moved the release at ss_cold from 1.52 to 1.91 ms. Fix:
  every unit of that mirror is built from the same 2 um fingers.
- A substrate tap left of the start-up's core kick straddled the HVI edge
  (121 diff/tap.3 errors). Fix: the tap was removed, since the ring covers
  that area.
- The V-to-I's pass units, drawn at 0.42/0.8, kept NG only 0.085 V under the
  input's VSG at fs_hot once the input was drawn as 1/16 units (the
  schematic's single 2/16 devices use another model bin). Fix: 0.7/0.8
  units. 0.6/0.8 units kept both of NG's floors at least 0.11 V at every
  corner and crossing, where 0.7/0.8 leave 0.104 V above VSS at sf, 1.08 V,
  70 C, but they cost the V-to-I 15 deg of phase margin (56.8 deg) and the
  rejection 5 dB (36.1 dB) at ss_cold on the extracted blocks.
- The follower's first pair row, A B B A A B B A, put 20.6 fF between IN and
  common (12.1 fF for FB), and the phase margin at fs_cold read 63.5 deg on
  the extraction against 71.4 deg on the schematic. Fix: B A A B B A A B with
  the IN bus furthest from common.
- The 20/20 follower loads no longer fit one row. Fix: two rows, D S S D over
  S D D S, with a substrate tap between them for LU.2, kept for the 10/10
  units.

Retention model
---------------

- The first probe of the model chose commands with a ``case`` on a string,
  which Icarus compiled but failed at run time on every comparison, writing
  1.7 GB before it was stopped. Fix: ``if`` comparisons and a fatal error on
  an unknown command.
- Icarus refused ``static`` arrays inside an automatic task, and a variable
  named ``before``, an SV keyword. Fix: module-level arrays and a new name.
- The testbench's check that VREF holds across a code change used exact
  equality and failed on 1e-15 V of ripple-filter residue. Fix: a 1 nV
  tolerance.
