# majolica-bias

majolica-bias is a nanowatt voltage and current reference with bias
distribution for the always-on domain of an edge-AI accelerator on SKY130. It
runs from the 1.8 V logic rail (1.62 to 1.98 V, 0 to 70 C junction, no trim),
delivers a buffered reference VREF of about 0.224 V and four 50 nA bias
currents, and keeps the rail's ripple out of VREF by at least 34 dB from
10 Hz to 10 MHz. A trimmed variant for 1.2 V retention rails is described
under [Retention variant](#retention-variant).

The reference core is the self-current-biased variant of the two-transistor
subthreshold reference described in "Low-Power MOSFET-Only Subthreshold
Voltage Reference with High PSRR" (Rashtian and Shahpasandi, section 2). A
native nfet_03v3_nvt with its gate on VSS sits above a diode-connected
nfet_g5v0d10v5, and the pair is fed through an NMOS cascode from a pfet_01v8
diode in its own branch. The cascode holds the native's drain a fixed VGS
below VB, so the rail reaches VREF_CORE only through the cascode's output
resistance.

## Block diagram

```
 rail --10 ohm, 1 nH-- VDD

 +---------+ pgc kick  +----------+ vref_core  +----------+ vref, Cf 10 pF
 | startup |---------->| ref_core |-----+----->| follower |----------------> VREF
 +---------+  vb sense +----------+     |      +----------+
   ^  ^  |                              |           ^ pb, pc
   |  |  | pb kick                      v           |
   |  |  +-------------------------+ +------+ pb  +-------------+
   |  |                            +>| vtoi |---->| dist_mirror |--> IOUT0..3
   |  +---------- s -----------------+------+     +-------------+
   +------------- vref_core                 ^  pb, pc    |
                                            +------------+
```

| Cell | File | Ports |
|---|---|---|
| ref_core | cells/ref_core.sp | VDD VSS VREF_CORE PGC VB |
| startup | cells/startup.sp | VDD VSS VREF_CORE PGC VB PB S |
| follower | cells/follower.sp | VDD VSS IN OUT FB PB PC |
| vtoi | cells/vtoi.sp | VDD VSS IN FB S NG ID PB PC |
| dist_mirror | cells/dist_mirror.sp | VDD VSS ID PB PC IOUT0 IOUT1 IOUT2 IOUT3 |
| majolica_bias | cells/majolica_bias.sp | VDD VSS VREF IOUT0 IOUT1 IOUT2 IOUT3 |
| majolica_bias_open | cells/majolica_bias_open.sp | VDD VSS VREF FB_FOLLOWER S FB_VTOI IOUT0 IOUT1 IOUT2 IOUT3 |

The follower is a PMOS-input five-transistor OTA in unity gain whose dominant
pole is Cf (10 pF of cap_mim_m3_1). The V-to-I forces VREF_CORE across a
res_xhigh_po resistor (about 4.7 Mohm) with a PMOS-input OTA and an nfet_01v8
pass device, whose drain is the input diode of the cascoded distribution
mirror (node pb). The OTA tails come from that mirror, so the bias loop and
the core are the two self-biased loops that the start-up kicks. The start-up
is a diode stack that replicates the core pair. It kicks PGC until a detector
sees VB come up, and kicks PB through low-Vt devices whose sources sit on S.
Their drains reach PB through a small nfet_01v8 switch, driven by an inverter
on the disable from VDD, so that once released PB carries only that switch's
junction and not the kick's.
Its stack is disabled while a sense chain gated by VREF_CORE and S in series
outweighs an always-on copy of that chain biased from a pair replica, so the
stack runs whenever either is low, at any supply ramp.

majolica_bias_open is the same circuit with the follower's and the V-to-I's
feedback ties opened on pins, for the loop-gain benches. It is drawn by the
same script as the macro, with the same placement.

ngspice drops the body temperature coefficient of res_xhigh_po, so the vtoi
scales its resistor's length by its parameter law, the card's body factor.
Both tops take law = 1 on their .subckt line and pass it to the vtoi, so LVS
reads plain sizes, and every bench passes the card's polynomial in tj, the
junction temperature that every corner sets, on its instance of the top.
The extracted macro carries the drawn lengths, so layout/law.py scales every
res_xhigh_po of its flat netlist by the top's law (`make gds` writes
build/law/majolica_bias.spice and build/law/majolica_bias_open.spice, and
build/law/vtoi.spice for the V-to-I's own configuration), and every
configuration names those netlists as the extraction.

## Macro

layout/majolica_bias.py reads the five blocks' GDS, places each as an
instance and draws only the rings, straight routes, shields and pins. The
follower sits over the distribution mirror on the left, and the start-up on
the right over the V-to-I and ref_core. The macro is 266.63 by 149.91 um
(39971 um2) against the 29073 um2 of its blocks, with a 3 um VDD ring outside
a 3 um VSS ring on met4, substrate taps under the VSS ring, a 4 um vertical
channel between the two columns and a horizontal channel of at least 1 um
under the start-up.

| Block | Orientation | Lower-left corner (um) |
|---|---|---|
| dist_mirror | mirrored in x | 7.00, 7.00 |
| follower | rotated 180 | 7.00, 32.88 |
| startup | mirrored in x | 135.90, 68.28 |
| vtoi | mirrored about the diagonal | 135.90, 7.00 |
| ref_core | as drawn | 215.88, 33.62 |

| Pin | Edge | Layer | Position (um) |
|---|---|---|---|
| VDD | bottom and top, on its ring | met4 | labels at x = 137.3 (bottom) and 133.3 (top) |
| VSS | bottom and top, tabs through the VDD ring | met4 | x = 127.3 to 131.3 (bottom), 123.3 to 127.3 (top) |
| VREF | left, next to the follower's output | met3 | y = 77.31 |
| IOUT0 to IOUT3 | bottom, under the mirror's outputs | met3 | x = 75.65, 72.35, 69.05, 65.75 |

Horizontal routes are on met2 and vertical ones on met3. No VDD metal runs
over or beside vref_core, the follower's output or Cf. vref_core runs between
VSS shields, every shield tied once to the VSS ring. VB runs between VSS
lines, and PGC's drop runs between two VDD lines, because capacitance to VDD
is harmless to a PMOS gate line while capacitance to VSS costs rejection.
The top nets (vref_core, pgc, vb, s, pb, pc) carry lower-case labels on their
top metal, so a bench can probe them.

Three departures from the wiring rules remain. pb crosses pc once in the
vertical channel. pgc and vb cross the start-up's own pin lines within its
pin field. The routes that leave the start-up (pgc, vb, s and pb) and
vref_core's route from the follower each run on from a pin line before their
one bend.

The abstract, build/lef/majolica_bias.lef, is written from the GDS by
layout/majolica_bias_lef.py through Magic: CLASS BLOCK, each pin on its own
metal, and obstructions on nwell, li1 and met1 to met4 over the rest. It adds
an obstruction over the whole macro on met5, so that no chip supply strap
crosses Cf. One met5 strap across Cf's met4 plate would add about 24 fF onto
VREF.

`make wires` prints each top net's wiring in the extracted macro less what
its blocks' own extractions hold, beside the estimate that schematic runs
carry (benches/wires.inc, switched on with `--at wires=1`).

| Net | Estimate (fF) | Whole net in the macro (fF) | In the blocks (fF) | Top wiring (fF) | Whole net to VSS / VDD (fF) |
|---|---|---|---|---|---|
| vref_core | 12.0 | 128.8 | 107.5 | 21.3 | 66.6 / 0.1 |
| pgc | 4.0 | 23.6 | 9.4 | 14.2 | 4.6 / 16.4 |
| vb | 4.0 | 23.4 | 7.5 | 15.9 | 19.1 / 1.3 |
| s | 5.6 | 100.6 | 71.4 | 29.2 | 31.0 / 2.6 |
| pb | 21.6 | 122.3 | 79.4 | 42.9 | 28.8 / 51.1 |
| pc | 16.0 | 63.6 | 51.8 | 11.8 | 16.7 / 28.7 |
| ng | 0.8 | 51.0 | 51.0 | 0.0 | inside the V-to-I |

Every top net but pc is over its estimate, vref_core by 9 fF, s by 24 fF and pb
by 21 fF. Most of pb's and pc's capacitance is to VDD, where it does no harm,
and vref_core has 0.1 fF to VDD. The rejection shows what the extra wiring
costs: the worst figure at tt is 56.1 dB on the extracted macro against
58.7 dB on the schematic with the estimates (figures from `make wires` and the
runs named under Results).

## Results

Every row runs on the extracted macro: the flat netlist of the drawn
majolica_bias, with the resistor's law put back by layout/law.py, and its
open twin for the two loop rows. The macro's figures come from `signoff run
-j 6 signoff/majolica.toml --only spec` (every row, 20 of 20 met) on the
macro as merged at the end of this work, and the faults from the whole `signoff run signoff/majolica.toml` that
.ci/run made on a clean clone (3 of 3 caught, every configuration SIGNOFF
PASS, 13 min on 8 cores). The five-block figures are those that this table replaces: all
five blocks extracted under a schematic top with estimated wire loads, and
the start-up before its kick switch. The schematic figure comes from
`signoff sim -j 3 signoff/majolica.toml top tc line psrr iout compliance
loop_follower loop_vtoi ramp --schematic --at wires=1`, and for vref_sigma
from the mismatch bench with `--samples 30 --corner tt --schematic --at
wires=1`, in which every block is its schematic and the top carries the
estimated wire loads of benches/wires.inc. The corners are the four locked
ones: tt (1.8 V, 27 C), ss_cold and sf_cold (1.62 V, 0 C, passives high) and
ff_hot (1.98 V, 70 C, passives low). The typical column is the macro's.

| Row | Limit | tt | Schematic, worst | Five blocks, worst | Macro, worst |
|---|---|---|---|---|---|
| function_tt, output error at typical | at most 10 % | 5.15 % | 5.15 % (tt) | 5.15 % (tt) | 5.15 % (tt) |
| function, output error | at most 40 % | 5.15 % | 24.3 % (ff_hot) | 24.3 % (ff_hot) | 24.3 % (ff_hot) |
| startup, VREF within 1% after a 100 us ramp | at most 2 ms | 0.45 ms | 1.26 ms (ss_cold) | 1.57 ms (ss_cold) | 1.44 ms (ss_cold) |
| idd, supply current, outputs loaded | at most 600 nA | 310 nA | 310 nA (tt) | 311 nA (tt) | 310 nA (tt) |
| tc, VREF box TC 0 to 70 C | at most 200 ppm/C | 38.5 ppm/C | 47.9 ppm/C (ss_cold) | 48.8 ppm/C (ss_cold) | 48.8 ppm/C (ss_cold) |
| line, buffered VREF | at most 0.5 %/V | 0.117 %/V | 0.149 %/V (ff_hot) | 0.136 %/V (ff_hot) | 0.136 %/V (ff_hot) |
| psrr, worst 10 Hz to 10 MHz | at least 34 dB | 56.1 dB | 52.4 dB (ss_cold) | 42.2 dB (tt) | 49.8 dB (ss_cold) |
| psrr_100hz (stretch) | at least 65 dB | 71.6 dB | 67.6 dB (ss_cold) | 65.5 dB (ss_cold) | 65.4 dB (ss_cold) |
| vref_sigma, VREF pin, 30 fixed-seed samples | at most 0.03 | 0.0071 | 0.0089 (tt) | 0.0057 (tt) | 0.0071 (tt) |
| iout_low, 1.62 and 1.98 V, 0 and 70 C | at least 30 nA | 44.3 nA | 38.1 nA (ss_cold, 0 C, 1.62 V) | 38.1 nA (ss_cold, 0 C, 1.62 V) | 38.1 nA (ss_cold, 0 C, 1.62 V) |
| iout_high, 1.62 and 1.98 V, 0 and 70 C | at most 70 nA | 52.9 nA | 62.2 nA (ff_hot, 70 C, 1.98 V) | 62.2 nA (ff_hot, 70 C, 1.98 V) | 62.1 nA (ff_hot, 70 C, 1.98 V) |
| compliance, 0.2 to 1.4 V at 1.62 V (stretch) | at most 2 % | 0.15 % | 0.17 % (tt) | 0.24 % (ff_hot) | 0.22 % (ff_hot) |
| pm_follower | at least 50 deg | 79.6 deg | 67.1 deg (ss_cold) | 73.1 deg (ss_cold) | 69.2 deg (ss_cold) |
| pm_vtoi | at least 50 deg | 77.1 deg | 76.9 deg (tt) | 77.8 deg (tt) | 77.1 deg (tt) |
| ramp_slow_settle, VREF within 1% after a 10 ms ramp to 1.62 V ends | at most 0.5 ms | 0 ms | 0 ms | 0 ms | 0 ms |
| ramp_slow_release, lower of VREF_CORE and S at release over final, 30 samples at tt | at least 0.5 | 0.787 | 0.778 (tt) | 0.803 (tt) | 0.787 (tt) |
| ramp_slow_release_corners, the same at the four corners, nominal draw | at least 0.5 | 0.823 | 0.643 (ff_hot) | 0.666 (ff_hot) | 0.652 (ff_hot) |
| startup_mismatch, the startup row in 30 samples at ss_cold | at most 2 ms | ss_cold only | 1.34 ms (ss_cold) | 1.69 ms (ss_cold) | 1.48 ms (ss_cold) |
| ramp_pause_settle, the same ramp paused 3 ms at 0.6 to 1.5 V | at most 0.5 ms | 0 ms | 0 ms | 0 ms | 0 ms |
| ramp_pause_release | at least 0.5 | 0.818 | 0.644 (ff_hot) | 0.668 (ff_hot) | 0.655 (ff_hot) |
| model_vref, model VREF against the transistors | at most 2 mV | 0.015 mV | not run | 0.015 mV (ff_hot) | 0.030 mV (ss_cold) |
| model_bench, failures in the model's testbench | none | 0 | model only | 0 (one run) | 0 (one run) |

The iout_high row's typical figure is the highest of its 0 and 70 C points.
The output currents on the extracted macro agree with the schematic within
0.07% at the ends of the temperature range (38.0751 against 38.0757 nA at
ss_cold, 0 C, 1.62 V, and 62.1338 against 62.1765 nA at ff_hot, 70 C,
1.98 V), so the resistor's law survives the flat extraction. The worst
rejection rose from 42.2 dB (tt) on the five blocks to 49.8 dB (ss_cold) on
the macro, because the start-up's kick no longer leaves its junctions on pb:
at the worst point pb now moves by 0.63 to 0.78% of the rail at tt, sf_cold
and ff_hot, against 3.5 to 3.9% before (pb_ripple_pct of the psrr bench). At
ss_cold the worst point moved down to 1 kHz, where pb moves by 0.08%. The macro's own configuration, signoff/majolica_bias.toml, holds the
rejection to at least 46 dB at every corner, and its planted fault
shields_vdd, vref_core's shields tied to VDD instead of VSS, brings it to
33.0 dB at ss_cold and 45.0 dB at tt, where the row catches it (`signoff run
-j 4 signoff/majolica_bias.toml`, SIGNOFF PASS, worst clean figure 49.8 dB at
ss_cold).

Each drawn block has its own configuration, with one row on that block alone
under the schematic top with estimated wire loads (`at = {wires = 1}`), and
every one ends in SIGNOFF PASS in `signoff run signoff/NAME.toml` (zero DRC
errors in KLayout's and Magic's decks, an LVS match). Those decks do not flag
a diffusion or tap whose nsdm or psdm falls short of the 0.125 um of rules
n/psd.5a and n/psd.5b of the SkyWater periphery rules, so `make implants`
(part of `make check`) runs layout/implant_enclosure.py on every block of both
designs and on the macro's two tops, and reports no short edge. The figures
below are from those configurations in the same clean-clone run of .ci/run.

| Block | Area | Row | tt | Worst |
|---|---|---|---|---|
| ref_core | 964 um2 | core_tc, VREF_CORE box TC, at most 200 ppm/C | 41.8 ppm/C | 51.8 ppm/C (ss_cold) |
| startup | 9093 um2 | startup_settle, the startup row, at most 2 ms | 0.43 ms | 1.34 ms (ss_cold) |
| follower | 13743 um2 | follower_pm, at least 50 deg | 79.4 deg | 66.4 deg (ss_cold) |
| vtoi | 2709 um2 | vtoi_pm, at least 50 deg | 76.8 deg | 76.8 deg (tt) |
| dist_mirror | 2564 um2 | mirror_compliance, 0.2 to 1.4 V at 1.62 V, at most 2 % | 0.15 % | 0.24 % (ff_hot) |
| five blocks | 29073 um2 | before the top's wiring | | |
| majolica_bias | 39971 um2 | psrr on the macro, at least 46 dB | 56.1 dB | 49.8 dB (ss_cold) |

The layouts are doc/ref_core.png, doc/startup.png, doc/follower.png,
doc/vtoi.png, doc/dist_mirror.png and doc/majolica_bias.png, drawn by
doc/layout_png.py. Power-up at four ramp rates, paused and stalled ramps, the
brown-out and the crossings are recorded in doc/crossings.rst, with the
commands that made them. `make crossings`, `make ramps`, `make stalled`, `make
brownout`, `make headroom`, `make noise` and `make curves` were run again on
the extracted macro for these records and the datasheet. Every crossing now
meets every row. At fs, 1.62 V and 0 C the start-up takes 1.66 ms, against
2.11 ms on the five blocks before.

`make headroom` found VREF and every IOUT within 1% of their 1.8 V values
down to the sweep's floor of 1.40 V at both ss_cold and sf_cold. At 1.62 V
the pass device keeps 0.40 V (ss_cold) and 0.37 V (sf_cold) between ID and
S, and each output has 1.07 V and 1.12 V of VSD across its mirror and
cascode with its load diode.

The AC and DC benches take their operating point from a 4 ms power-up of
the whole circuit (ngspice's optran) rather than from hints, so that only a
working start-up gives them a figure. signoff notes this on each such bench
as an operating point found by the transient fallback.

The datasheet, doc/datasheet.rst, gives the pins, the operating conditions,
every figure with its limit and source, the curves, the real-number model's
agreement with the transistors and the output noise estimate.

The real-number model, model/majolica_bias.sv, runs in Icarus Verilog. The
model bench fits it to the extracted transistors at each corner and compares
the two (row model_vref), and model/majolica_bias_tb.sv holds it to its own
equations (row model_bench).

What is still open is listed in signoff/pending, which CI prints.

## Retention variant

majolica_bias_ret runs the same reference and four 50 nA outputs from a
retention rail of 1.08 to 1.32 V at 0 to 70 C junction, with the output
current trimmed once at test by a static five-bit code. It keeps the main
design's loops, start-up scheme and rejection rules. Its blocks are in
cells/retention/, one a file with the suffix _ret, and every one is a new
cell: at 1.08 V and 0 C a pfet_01v8 at nanoamps needs most of the rail, so
every PMOS that shares a stack is a pfet_01v8_lvt and the OTA tails lose
their cascodes, and the low-Vt inputs then need a native pass device and
wide low-Vt loads below them. The main design's cells and rows are
unchanged.

| Pin | Type | Description |
|---|---|---|
| VDD, VSS | supply | retention rail, 1.08 to 1.32 V |
| VREF | analog output | buffered reference, about 0.224 V, 1 pF load |
| IOUT0 to IOUT3 | current outputs | 50 nA each after trim, into a load between 0.2 and 0.8 V |
| TRIM4 to TRIM0 | static inputs | trim code, binary, TRIM4 the most significant bit, 16 is mid-scale |

The V-to-I's string has binary segments of 1, 2, 4, 8 and 16 units of
res_xhigh_po, each shorted by an nfet_01v8 whose gate is its TRIM pin, so a
high pin raises the current. A unit is 1.6% of the string at mid-scale, and
the code moves the output from -20% to +31% of its mid-scale value at tt
(the trim bench's 32-code sweep on the extracted blocks, `make curves_ret`). The
poly keeps the card's temperature law through the parameter law, as in the
main design. 25 of the string's 79 units are n+ diffusion in the middle of
its fixed part, whose positive coefficient ngspice applies, and which cuts
the output's drift from 0 to 70 C by about 40% (the trim bench on the
schematics, in "Design failures"). The code is trimmed at 27 C
to the code nearest 48.54 nA (50 nA / 1.03), which centres the remaining
drift on 50 nA.

The IP holds no register and no logic. TRIM must be driven before the rail
comes up, at VDD or VSS levels, and held. A pin left undriven has no level
of its own: `make trim_records` powers the variant up with every pin held
only by 1 Gohm to VSS, as a pad's leakage would hold it, and the pins stay
below 4 mV, so the code reads 0, the low end of the range. The same target
changes the code while running, from 15 to 16 (the major carry) and between
the ends. A change between the ends moves the bias loop's current by 32 to 77%,
and the OTA tails' common nodes carry part of that step onto VREF_CORE
through the input pairs' gates, so VREF needs up to 0.69 ms (fs_cold) to come
back within 1%. The datasheet's trim procedure allows 1 ms after each code
change. The records below come from `make trim_records` on the five extracted
blocks.

| Corner | Undriven pins, IOUT | Code 15 to 16, IOUT moves | Code 0 to 31, VREF's largest excursion | back within 1% | Code 31 to 0, VREF's largest excursion | back within 1% |
|---|---|---|---|---|---|---|
| tt | 38.1 nA | +1.66 % | +5.9 mV | 0.08 ms | -5.2 mV | 0.10 ms |
| ss_cold | 33.7 nA | +1.90 % | +19.1 mV | 0.28 ms | -13.4 mV | 0.29 ms |
| sf_cold | 32.2 nA | +1.75 % | +4.0 mV | 0.07 ms | -3.7 mV | 0.09 ms |
| fs_cold | 32.1 nA | +1.95 % | +25.4 mV | 0.69 ms | -19.0 mV | 0.59 ms |
| ff_hot | 41.9 nA | +1.29 % | +3.0 mV | 0.05 ms | -2.9 mV | 0.07 ms |
| fs_hot | 36.4 nA | +1.58 % | +4.3 mV | 0.09 ms | -3.9 mV | 0.10 ms |

### Layout

Each of the variant's five blocks is drawn by a short klayout.db script in
layout/retention/ on layout/sky130.py, built by `make gds`, with its ports
labelled on metal and a substrate tap ring, and each is clean in KLayout's
and Magic's DRC decks, has no short implant enclosure (`make implants`) and
matches its schematic in LVS in its own configuration, signoff/NAME_ret.toml,
which also holds one row on the drawn block (`signoff run
signoff/NAME_ret.toml`, which CI runs). The V-to-I's
string is drawn from one 0.35 by 10 um res_xhigh_po unit, its binary segments
side by side with a dummy at each end and the 16- and 8-unit segments spread
about the string's centroid, the n+ diffusion beside them in the same
direction and the five switches in one strip under the string's centre. Its
extraction keeps the poly's law (layout/law.py, as in the main design), and
Magic extracts the diffusion as res_generic_nd, whose own coefficient ngspice
applies. The variant has no drawn top. Its top cell carries wire loads
estimated from a floorplan sketch of its own, with the lengths in
cells/retention/majolica_bias_ret.sp, and the loop benches add the same loads.

Areas are the blocks' GDS bounding boxes from `make gds`.

| Block | Variant | Main design | Row on the drawn block |
|---|---|---|---|
| ref_core_ret | 1302 um2 (37.6 by 34.6 um) | 964 um2 | VREF_CORE box TC, at most 200 ppm/C |
| startup_ret | 7590 um2 (127.3 by 59.6 um) | 9093 um2 | VREF within 1% after the 100 us ramp, at most 2 ms |
| follower_ret | 5777 um2 (94.4 by 61.2 um) | 13743 um2 | follower phase margin, at least 50 deg |
| vtoi_ret | 4992 um2 (96.4 by 51.8 um) | 2709 um2 | largest trim step, at most 1.5 LSB |
| dist_mirror_ret | 6769 um2 (118.5 by 57.1 um) | 2564 um2 | each output at code 16, 30 to 70 nA |
| five blocks | 26431 um2 | 29073 um2 | before any top wiring |

### Results

Every figure of the extracted column comes from `signoff run -j 7
signoff/retention.toml` on the variant's five extracted blocks, and every
figure of the schematic column from `signoff sim -j 7 signoff/retention.toml
BENCH ... --schematic`, both at the variant's six corners: tt (1.2 V, 27 C),
ss_cold, sf_cold and fs_cold (1.08 V, 0 C, passives high; fs pairs the
fastest pfet_01v8_lvt with a slow nfet_01v8), ff_hot (1.32 V, 70 C, passives
low) and fs_hot (1.08 V, 70 C, passives high). Every bench but trim runs at
mid-scale, code 16. trim finds each corner's code. The limits are the
project's own and are not locked.

| Row | Limit | Schematic, worst | Extracted, tt | Extracted, worst |
|---|---|---|---|---|
| function_tt, output error at the found code, tt | at most 10 % | 2.93 % (tt) | 2.84 % | 2.84 % (tt) |
| function, the same at every corner | at most 40 % | 6.28 % (ss_cold) | 2.84 % | 6.18 % (ss_cold) |
| startup, VREF within 1% after a 100 us ramp | at most 2 ms | 1.29 ms (fs_cold) | 0.314 ms | 1.47 ms (fs_cold) |
| startup_mismatch, the same, 30 samples at fs_cold | at most 2 ms | 1.41 ms (fs_cold sample 17) | - | 1.57 ms (fs_cold sample 7) |
| idd, supply current at tt, outputs loaded | at most 600 nA | 297 nA (tt) | 297 nA | 297 nA (tt) |
| tc, VREF box TC 0 to 70 C | at most 200 ppm/C | 171 ppm/C (sf_cold) | 54.6 ppm/C | 173 ppm/C (sf_cold) |
| line, 1.08 to 1.32 V | at most 0.5 %/V | 0.315 %/V (ff_hot) | 0.209 %/V | 0.364 %/V (ff_hot) |
| psrr, worst 10 Hz to 10 MHz | at least 34 dB | 41.3 dB (ss_cold) | 43.7 dB | 41.6 dB (ss_cold) |
| psrr_100hz (stretch) | at least 65 dB | 56.9 dB (fs_cold), missed | 66.7 dB | 54.4 dB (fs_cold), missed |
| vref_sigma, 30 samples at tt | at most 0.03 | 0.00826 (tt) | 0.00813 | 0.00813 (tt) |
| iout_untrimmed_low, code 16, 1.08 and 1.32 V, 0 and 70 C | at least 30 nA | 40.7 nA (fs_cold, 0 C, 1.08 V) | 46.3 nA | 40.8 nA (fs_cold, 0 C, 1.08 V) |
| iout_untrimmed_high, the same | at most 70 nA | 50.3 nA (tt, 70 C, 1.32 V) | 50.3 nA | 50.3 nA (tt, 70 C, 1.32 V) |
| iout_trimmed, worst output at the found code, 1.08 and 1.32 V, 0 and 70 C | at most 15 % | 6.28 % (ss_cold) | 5.91 % | 6.18 % (ss_cold) |
| iout_trimmed_stretch | at most 10 % | 6.28 % (ss_cold) | 5.91 % | 6.18 % (ss_cold) |
| iout_trimmed_mismatch, 30 samples at tt, each trimmed on its own | at most 15 % | 8.17 % (tt sample 16) | 5.48 to 8.48 % | 8.48 % (tt sample 13) |
| trim_step, largest step of the 32-code sweep | at most 1.5 LSB | 1.31 LSB (ss_cold) | 1.27 LSB | 1.31 LSB (ss_cold) |
| trim_step_min, smallest step | at least 0.5 LSB | 0.762 LSB (ss_cold) | 0.781 LSB | 0.762 LSB (ss_cold) |
| headroom, lowest supply within 1% of the 1.2 V values, cold corners | at most 1.0 V | 0.89 V (sf_cold) | - | 0.89 V (sf_cold) |
| pm_follower | at least 50 deg | 72.7 deg (ss_cold) | 85.8 deg | 74.9 deg (ss_cold) |
| pm_vtoi | at least 50 deg | 74.6 deg (ss_cold) | 79.3 deg | 71.5 deg (fs_cold) |
| floor_ng_top, input VSG less pass VGS | at least 0.1 V | 0.146 V (fs_hot) | 0.414 V | 0.146 V (fs_hot) |
| floor_ng_bottom, NG above VSS | at least 0.1 V | 0.136 V (ff_hot) | 0.223 V | 0.136 V (ff_hot) |
| floor_loads, the OTAs' load floor | at least 0.1 V | 0.146 V (fs_hot) | 0.357 V | 0.147 V (fs_hot) |
| ramp_slow_settle, 10 ms ramp to 1.08 V | at most 0.5 ms | 0 ms (tt) | 0 ms | 0 ms (tt) |
| ramp_slow_release, 30 samples at tt | at least 0.5 | 0.974 (tt sample 8) | 0.967 to 0.973 | 0.967 (tt sample 30) |
| ramp_slow_release_corners, nominal draw | at least 0.5 | 0.912 (fs_hot) | 0.97 | 0.878 (fs_hot) |
| ramp_pause_settle, paused 3 ms at 0.4 to 1.0 V | at most 0.5 ms | 0 ms (tt vpause=0.4) | 0 ms | 0 ms (tt vpause=0.4) |
| ramp_pause_release | at least 0.5 | 0.894 (sf_cold vpause=0.8) | 0.97 | 0.878 (fs_hot vpause=0.4) |
| model_vref, model against the transistors | at most 2 mV | 0.242 mV (sf_cold) | 0.159 mV | 0.248 mV (sf_cold) |
| model_iout, every output at codes 0, 16 and 31 | at most 2 % | 0.242 % (fs_cold) | 0.188 % | 0.237 % (fs_cold) |
| model_bench, failures of the model's testbench | at most 0 | the model alone | 0 | 0 (tt) |

A trim step is the change of the output current between adjacent codes,
relative to the lower code's current, over the mean relative step of the
32-code sweep. The found codes are 17 at tt, 20 at ss_cold, 24 at sf_cold, 24 at fs_cold, 16 at ff_hot, 24 at fs_hot; the 30 samples at tt land on codes 14 to 20. fs_cold and fs_hot give the same
trim figures, since the trim bench sets its own supply and temperature. The
100 us ramp is held to 2 ms from the start of the ramp, and the slow and
paused ramps to 0.5 ms after the ramp ends.

`make crossings_ret` runs each block's shortest bench at six crossings of the
variant's ranges on the five extracted blocks (signoff/crossings/crossings_ret.toml),
and ends in SIGNOFF PASS. Its figures are in doc/crossings.rst.

The stretch row psrr_100hz is missed at four corners, where the core pair
carries tens of picoamps and its nodes' poles fall near 100 Hz. It is listed
in signoff/pending, and "Design failures" in doc/failures.rst gives the three
attempts. The planted fault trim_order, a patch that wires TRIM0 to the
16-unit switch and TRIM4 to the 1-unit switch in the schematic and in the
drawn V-to-I alike, is caught by the row trim_step.

The variant's real-number model, model/majolica_bias_ret.sv, takes TRIM[4:0]
and reads NaN on every output, with a warning, while any bit is unknown. Its
bench fits it to the extracted blocks at each corner (rows model_vref and
model_iout), and model/majolica_bias_ret_tb.sv holds it to its own equations,
including code changes while running and unknown bits (row model_bench). The
datasheet's section "Retention variant" gives the pins, the trim procedure,
every row and the curves.

xschem/majolica_bias.sym and xschem/majolica_bias_ret.sym place either top in
an xschem schematic, with the pins in the subcircuits' order and the tops'
SPICE files as their model. tests/test_xschem.py netlists a small testbench
of each (tests/cases/xschem/) with xschem in batch and runs it in ngspice at
tt.

## Use

| Command | What it does |
|---|---|
| `make sim` | runs the whole circuit at typical (power-up bench) and prints its results |
| `make check` | runs the project's tests, builds the layouts, checks their implant enclosure, builds the model, and runs `signoff run` on each configuration in signoff/, as CI does |
| `make headroom` | sweeps the supply from 1.98 down to 1.4 V at ss_cold and sf_cold and prints the lowest supply that holds VREF and every IOUT within 1% of their 1.8 V values |
| `make implants` | checks the implant enclosure rules n/psd.5a and n/psd.5b on every drawn layout, which the DRC decks do not flag |
| `make gds` | builds the five blocks' GDS, the macro's two tops and the variant's five blocks in build/gds/, the tops' abstracts in build/lef/, and the extractions of the macro and of both V-to-Is with the resistor law in build/law/ |
| `make wires` | prints each top net's wiring capacitance in the extracted macro, less its blocks' own, beside its estimate |
| `make model` | compiles the real-number model and its testbench in Icarus |
| `make noise` | output noise estimate at VREF and at IOUT0's load from .noise at tt |
| `make curves` | reruns the datasheet's benches and redraws its curves in doc/ |
| `make ramps`, `make stalled`, `make brownout` | power-up records at the four locked corners |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges |
| `make headroom_ret` | the retention variant's lowest supply holding VREF and every IOUT within 1% of their 1.2 V values, at ss_cold, sf_cold and fs_cold |
| `make trim_records` | the retention variant powered up with undriven trim pins, and its code changed from 15 to 16, from 0 to 31 and from 31 to 0 while running, at its six corners |
| `make crossings_ret` | each of the variant's blocks' shortest bench at the crossings of its ranges |
| `make curves_ret` | reruns the variant's curve benches and redraws its curves (doc/ret_*.png) |

The project needs the `signoff` command, the project's sign-off tool, which is
installed on the build machines. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list. The other tools are ngspice 45 with the sky130A kit
under PDK_ROOT, KLayout's Python module for the layout scripts, Icarus
Verilog 13 for the models, xschem 3.4 for the symbols' test, Python 3 with
pytest and matplotlib, and GNU make.
On a fresh machine `make sim` and `make check` set these up first (`make
setup` installs Icarus with apt, and pytest, matplotlib and KLayout's module
with pip, where they are missing), and every target that simulates builds the
layouts it needs.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, the top and its open twin, with the retention variant's in cells/retention/ |
| layout/ | the klayout.db script of each block and of the macro, the module of the kit's layers and drawing primitives that they share, the macro's LEF script, the implant-enclosure check, the resistor-law script and the wiring-capacitance script, with the variant's five block scripts in layout/retention/ |
| model/ | the real-number models of both designs, their testbenches and the probes that the model benches drive |
| benches/ | ngspice decks, the estimated wire loads of the schematic top (wires.inc), wrapper decks for the blocks' own configurations in benches/blocks/, the iout, model and noise scripts, and measure.py, which turns each deck's output into figures, with the variant's decks, trim script and model bench in benches/retention/ |
| xschem/ | xschem symbols of both tops, whose SPICE model is the tops' own subcircuits |
| signoff/ | the configurations (the variant's as retention.toml and one NAME_ret.toml a drawn block), the locked limits and the pending list, with both designs' crossings configurations in signoff/crossings/ and the noise estimate's in signoff/noise/ (all outside CI), the extraction-only configurations of both V-to-Is and the macro in signoff/law/, and the retention variant's corners in signoff/retention/ |
| tests/ | tests of the measurements, of the resistor's temperature factor and of its law on the extraction, of the wiring-capacitance script, of the benches' reach to the macro, of the variant's layouts, model bench and curves, and of the xschem symbols (a small testbench of each top netlisted by xschem and run in ngspice at tt), with tests/cases/ for inputs written here and tests/faults/ for planted faults |
| doc/ | the datasheet with its curves and their scripts (doc/curves.py, doc/curves_ret.py), the design review table, the design failure notes, the power-up and crossing records, and the layout pictures with their script |

The repeated unit lines in the cells (the M1 units, the mirror units, the
start-up's stack) were typed out with short throwaway scripts while the first
cut was drafted. No generator is kept, and the files are maintained by hand
since.
