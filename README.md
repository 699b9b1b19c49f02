# majolica-bias

majolica-bias is a nanowatt voltage and current reference with bias
distribution for the always-on domain of an edge-AI accelerator on SKY130. It
runs from the 1.8 V logic rail (1.62 to 1.98 V, 0 to 70 C junction, no trim),
delivers a buffered reference VREF of about 0.224 V and four 50 nA bias
currents, and keeps the rail's ripple out of VREF by at least 34 dB from
10 Hz to 10 MHz.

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

The follower is a PMOS-input five-transistor OTA in unity gain whose dominant
pole is Cf (10 pF of cap_mim_m3_1). The V-to-I forces VREF_CORE across a
res_xhigh_po resistor (about 4.7 Mohm) with a PMOS-input OTA and an nfet_01v8
pass device, whose drain is the input diode of the cascoded distribution
mirror (node pb). The OTA tails come from that mirror, so the bias loop and
the core are the two self-biased loops that the start-up kicks. The start-up
is a diode stack that replicates the core pair. It kicks PGC until a detector
sees VB come up, and kicks PB through low-Vt devices whose sources sit on S.
Its stack is disabled while a sense chain gated by VREF_CORE and S in series
outweighs an always-on copy of that chain biased from a pair replica, so the
stack runs whenever either is low, at any supply ramp.

ngspice drops the body temperature coefficient of res_xhigh_po, so the vtoi
scales its resistor's length by its parameter law, the card's body factor,
which every instance sets from the parameter tj, the junction temperature,
that every corner sets. The extracted vtoi carries the drawn lengths, so
layout/vtoi_law.py scales them by the same parameter (`make gds` writes
build/law/vtoi.spice), and every configuration names that netlist as the
vtoi's extraction.

## Results

Each row has two figures at its worst corner. The extracted figure comes from
`signoff run -j 4 signoff/majolica.toml`, in which all five blocks are their
extracted layouts (the V-to-I's with its resistor law) and the top carries
its estimated wire loads. The schematic figure comes from `signoff sim -j 4
signoff/majolica.toml top tc line psrr iout compliance loop_follower
loop_vtoi ramp --schematic`, and for vref_sigma from the mismatch bench with
`--samples 30 --corner tt --schematic`, in which every block is its
schematic. The corners are the four locked ones: tt (1.8 V, 27 C), ss_cold
and sf_cold (1.62 V, 0 C, passives high) and ff_hot (1.98 V, 70 C, passives
low). The typical column is the extracted run.

| Row | Limit | tt | Schematic, worst | Extracted, worst |
|---|---|---|---|---|
| function_tt, output error at typical | at most 10 % | 5.15 % | 5.15 % (tt) | 5.15 % (tt) |
| function, output error | at most 40 % | 5.15 % | 24.4 % (ff_hot) | 24.3 % (ff_hot) |
| startup, VREF within 1% after a 100 us ramp | at most 2 ms | 0.45 ms | 1.41 ms (ss_cold) | 1.57 ms (ss_cold) |
| idd, supply current, outputs loaded | at most 600 nA | 311 nA | 311 nA (tt) | 311 nA (tt) |
| tc, VREF box TC 0 to 70 C | at most 200 ppm/C | 38.5 ppm/C | 47.9 ppm/C (ss_cold) | 48.8 ppm/C (ss_cold) |
| line, buffered VREF | at most 0.5 %/V | 0.117 %/V | 0.149 %/V (ff_hot) | 0.136 %/V (ff_hot) |
| psrr, worst 10 Hz to 10 MHz | at least 34 dB | 42.2 dB | 42.3 dB (tt) | 42.2 dB (tt) |
| psrr_100hz (stretch) | at least 65 dB | 71.7 dB | 67.7 dB (ss_cold) | 65.5 dB (ss_cold) |
| vref_sigma, VREF pin, 30 fixed-seed samples | at most 0.03 | 0.0057 | 0.0078 (tt) | 0.0057 (tt) |
| iout_low, 1.62 and 1.98 V, 0 and 70 C | at least 30 nA | 44.3 nA | 38.1 nA (ss_cold, 0 C, 1.62 V) | 38.1 nA (ss_cold, 0 C, 1.62 V) |
| iout_high, 1.62 and 1.98 V, 0 and 70 C | at most 70 nA | 53.1 nA | 62.2 nA (ff_hot, 70 C, 1.98 V) | 62.2 nA (ff_hot, 70 C, 1.98 V) |
| compliance, 0.2 to 1.4 V at 1.62 V (stretch) | at most 2 % | 0.15 % | 0.17 % (tt) | 0.24 % (ff_hot) |
| pm_follower | at least 50 deg | 79.6 deg | 72.0 deg (ss_cold) | 73.1 deg (ss_cold) |
| pm_vtoi | at least 50 deg | 77.8 deg | 77.6 deg (tt) | 77.8 deg (tt) |
| ramp_slow_settle, VREF within 1% after a 10 ms ramp to 1.62 V ends | at most 0.5 ms | 0 ms | 0 ms | 0 ms |
| ramp_slow_release, lower of VREF_CORE and S at release over final, 30 samples at tt | at least 0.5 | 0.803 | 0.778 (tt) | 0.803 (tt) |
| startup_mismatch, the startup row in 30 samples at ss_cold | at most 2 ms | ss_cold only | 1.48 ms (ss_cold) | 1.69 ms (ss_cold) |
| ramp_pause_settle, the same ramp paused 3 ms at 0.6 to 1.5 V | at most 0.5 ms | 0 ms | 0 ms | 0 ms |
| ramp_pause_release | at least 0.5 | 0.815 | 0.658 (ff_hot) | 0.668 (ff_hot) |
| model_vref, model VREF against the transistors | at most 2 mV | 0.015 mV | not run | 0.015 mV (ff_hot) |
| model_bench, failures in the model's testbench | none | 0 | model only | 0 (one run) |

The iout_high row's typical figure is the highest of its 0 and 70 C points.
Against the two-block figures that this table replaces (ref_core and follower
extracted, the other blocks schematics), the worst supply rejection fell from
49.1 to 42.2 dB, most of it (4.8 dB at tt on the schematic) from the start-up's
wider bias-loop kick, and the start-up at ss_cold moved from 1.52 to 1.57 ms;
"Design failures" in doc/failures.rst gives both. Each drawn block has its own
configuration, with one row on that block alone and the other blocks from
their schematics, and every one ends in SIGNOFF PASS in `signoff run -j 4
signoff/NAME.toml` (zero DRC errors in KLayout's and Magic's decks, an LVS
match).

| Block | Area | Row | tt | Worst |
|---|---|---|---|---|
| ref_core | 964 um2 | core_tc, VREF_CORE box TC, at most 200 ppm/C | 41.8 ppm/C | 51.8 ppm/C (ss_cold) |
| startup | 9093 um2 | startup_settle, the startup row, at most 2 ms | 0.43 ms | 1.47 ms (ss_cold) |
| follower | 13743 um2 | follower_pm, at least 50 deg | 79.5 deg | 71.3 deg (ss_cold) |
| vtoi | 2709 um2 | vtoi_pm, at least 50 deg | 77.4 deg | 77.4 deg (tt) |
| dist_mirror | 2564 um2 | mirror_compliance, 0.2 to 1.4 V at 1.62 V, at most 2 % | 0.15 % | 0.24 % (ff_hot) |
| total | 29073 um2 | five blocks, before the top's wiring | | |

The layouts are doc/ref_core.png, doc/startup.png, doc/follower.png,
doc/vtoi.png and doc/dist_mirror.png, drawn by doc/layout_png.py. Power-up
at four ramp rates, paused and stalled ramps, the brown-out and the
crossings are recorded in doc/crossings.rst, with the commands that made
them. `make curves`, `make noise`, `make ramps`, `make stalled`, `make
brownout` and `make crossings` were run again on the five extracted blocks
for these records. One crossing misses the startup row: at fs, 1.62 V and
0 C the start-up takes 2.11 ms, which signoff/pending lists.

`make headroom` was not run again. Its figures below are from the run with
ref_core and follower extracted. The model bench's own headroom sweep on the
five extracted blocks gives the same 1.40 V floor at all four corners.
`make headroom` found VREF and every IOUT within 1% of their 1.8 V values
down to the sweep's floor of 1.40 V at both ss_cold and sf_cold. At 1.62 V
the pass device keeps 0.41 V (ss_cold) and 0.37 V (sf_cold) between ID and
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

## Use

| Command | What it does |
|---|---|
| `make sim` | runs the whole circuit at typical (power-up bench) and prints its results |
| `make check` | runs the project's tests, builds the layouts and the model, and runs `signoff run` on each configuration in signoff/, as CI does |
| `make headroom` | sweeps the supply from 1.98 down to 1.4 V at ss_cold and sf_cold and prints the lowest supply that holds VREF and every IOUT within 1% of their 1.8 V values |
| `make gds` | builds the five blocks' GDS in build/gds/ from the layout scripts, and the V-to-I's extraction with its resistor law in build/law/ |
| `make model` | compiles the real-number model and its testbench in Icarus |
| `make noise` | output noise estimate at VREF and at IOUT0's load from .noise at tt |
| `make curves` | reruns the datasheet's benches and redraws its curves in doc/ |
| `make ramps`, `make stalled`, `make brownout` | power-up records at the four locked corners |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges |

The project needs the `signoff` command, the project's sign-off tool, which is
installed on the build machines. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list. The other tools are ngspice 45 with the sky130A kit
under PDK_ROOT, KLayout's Python module for the layout scripts, Icarus
Verilog 13 for the model, Python 3 with pytest and matplotlib, and GNU make.
On a fresh machine `make sim` and `make check` set these up first (`make
setup` installs Icarus with apt, and pytest, matplotlib and KLayout's module
with pip, where they are missing), and every target that simulates builds the
layouts it needs.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top |
| layout/ | the klayout.db script of each block, the module of the kit's layers and drawing primitives that they share, and the V-to-I's resistor-law script |
| model/ | the real-number model, its testbench and the probe that the model bench drives |
| benches/ | ngspice decks, the iout, model and noise scripts, and measure.py, which turns each deck's output into figures |
| signoff/ | the configurations, the locked limits and the pending list, with the crossings' configuration in signoff/crossings/ and the noise estimate's in signoff/noise/ (both outside CI), and the V-to-I's extraction-only configuration in signoff/law/ |
| tests/ | tests of the measurements, of the resistor's temperature factor and of its law on the extraction, with tests/cases/ for inputs written here and tests/faults/ for planted faults |
| doc/ | the datasheet with its curves and their script, the design review table, the design failure notes, the power-up and crossing records, and the layout pictures with their script |

The repeated unit lines in the cells (the M1 units, the mirror units, the
start-up's stack) were typed out with short throwaway scripts while the first
cut was drafted. No generator is kept, and the files are maintained by hand
since.
