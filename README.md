# Pukari

Pukari is a self-calibrating receiver channel for pulsed time-of-flight lidar on
SKY130. It takes the current of an avalanche photodiode (APD) and gives a CMOS
stop pulse when an echo crosses its threshold. Its 15 MHz bandwidth is chosen
for the best signal-to-noise ratio on 10 ns laser pulses, which keeps the
input-referred noise below 10 nA rms. At every reset it trims its own offset
with a successive-approximation search, down to a 1.62 V supply.

The channel is hand-written SPICE on the kit's nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1, and the calibration logic is synthesisable
SystemVerilog. Every block is designed on transistors and simulated at the
specification's corners. The TIA core is drawn by a Magic script from the
kit's device generators, and every channel row simulates its extracted
netlist. The other blocks are schematics with estimated wire loads. A
Verilog-A model of the channel, fitted to block runs at each corner, carries
the records that are too long for transistors, and the calibration logic is
routed through the kit's stock OpenROAD flow.

The datasheet is `doc/datasheet.rst`.

## Block diagram

```
              tia                    postamp                        comparator
 APD + pad -> in --[tia_core]-- tia_p/n --[Rs, Ccal]--[stage 1]-- mid_p/n --[stage 2]-- cmp_p/n --[ ]-- stop
              dummy (3.5 pF MIM)                ^ cal             ^                   ^           |
                                                |          idac6 (trim)        idac6 (threshold)  |
                                                |          trim[5:0], half      thr[5:0]          |
 iref -> bias -> every block                    +------------ pukari_cal <------------------------+
                                                              clk 10 MHz, rst_n, thr_set[5:0]
```

A positive echo current raises cmp_p above cmp_n. The threshold DAC sinks its
current from the cmp_p load, so stop fires when the echo exceeds the
threshold. The trim DAC steers its current between the two stage-1 loads.
While cal is high, Ccal narrows the path ahead of stage 1 to about 1 MHz and
switched capacitors on stage 1's loads and stage 2's outputs narrow the
post-amplifier's own noise to about 15 MHz, so that the comparator votes of
the search see less noise. When the search ends,
the trim DAC's quarter unit centres the residual offset on zero.

## Layout

The TIA core is drawn by `layout/tia_core.tcl`, which places the kit's
generators and routes them with explicit wires (`make layout` writes
`build/layout/tia_core.gds`). The input pair and its cascodes are
common-centroid, interdigitated ABBA in units of five fingers, with dummy
fingers at each end, and the tail sits under the pair's centre. The loads
R1a, R2a, R1b, R2b are interleaved in one row and stage 2 is laid ABBA. The
core measures 14,237 um2. `doc/tia_core_layout.png` is made by
`make layout-picture`.

![TIA core layout](doc/tia_core_layout.png)

| Cell | File | Contents |
|---|---|---|
| bias | cells/bias.spice | mirror tree from the 10 uA reference, one output a block |
| tia_core | cells/tia_core.spice, layout/tia_core.tcl | cascoded NMOS input pair, second stage, input common-mode loop; drawn |
| tia | cells/tia.spice | tia_core with Rf = 100 kOhm and Cf on each side, 3.5 pF dummy input |
| postamp | cells/postamp.spice | Rs with switched Ccal, two source-degenerated stages with gain from resistor ratios, switched vote filters on both stages |
| idac6 | cells/idac6.spice | 6-bit binary current-steering DAC with a half unit and a quarter unit, used for trim and threshold |
| comparator | cells/comparator.spice | three resistively loaded stages, differential-to-CMOS stage, inverter |
| pukari | cells/pukari.spice | the channel |
| pukari_cal | rtl/pukari_cal.sv, flow/ | start-up calibration state machine, and its flow set-up |
| pukari_channel | model/pukari_channel.va, model/fit.py | Verilog-A channel model and the fits of its parameters |

## Results

These figures come from the run of `make signoff` (`signoff run` on
`signoff/pukari.toml` and `signoff/tia_core.toml`) made on 2026-12-22 on the
cells, layout, model, logic and benches of this release. The channel's
verdict was `SIGNOFF PASS`, with every row met and nothing pending, and the
core's was `SIGNOFF PASS`. Every channel row
simulates the extracted TIA core (capacitance only) with the other blocks as
schematics, and tia_core_phase_margin judges the extracted core alone.
model_bandwidth compares the fitted model with the transistor channel at the
same corner. The logic rows run the RTL against the model in Verilator and
in Icarus, and the flow rows the routed block at the flow's own slow and fast
corners. Rows without samples hold at tt, ss_cold, ss_hot and ff_cold unless
the lock names fewer corners, and the mismatch rows cover 40 fixed-seed
samples at ss_cold and ss_hot. The rows from detect_threshold down are the
project's own, from the reviews of the plan and of the first cut. The goal
offset_cover_mv, the reach less 1.5 times the largest pre-trim offset, read
104.3 mV.

| Row | Limit | Unit | Worst | Where | Range | Source | Status |
|---|---|---|---|---|---|---|---|
| detect_typical | at least 1, at most 1 | pulses | 1 | tt | 1 | extracted core | met |
| detect | at least 1, at most 1 | pulses | 1 | tt | 1 | extracted core | met |
| detect_weak | at least 1, at most 1 | pulses | 1 | tt | 1 | extracted core | met (stretch) |
| transimpedance | at least 1000 | kOhm | 1193 | ff_cold | 1193 to 1683 | extracted core | met |
| bandwidth | at least 12, at most 22 | MHz | 13.2 | ss_hot | 13.2 to 17.0 | extracted core | met |
| noise | at most 10 | nA | 5.66 | ff_cold | 4.27 to 5.66 | extracted core | met |
| noise_stretch | at most 6 | nA | 4.90 | tt | 4.90 | extracted core | met (stretch) |
| tia_phase_margin | at least 45 | deg | 68.6 | ss_cold | 68.6 to 71.8 | extracted core | met |
| cmfb_phase_margin | at least 45 | deg | 82.7 | tt | 82.7 to 83.3 | extracted core | met |
| overload_pulses | at least 1, at most 1 | pulses | 1 | tt | 1 | extracted core | met |
| overload_recovery | at most 5 | mV | 2.19e-03 | ss_cold | 3.27e-05 to 2.19e-03 | extracted core | met |
| residual_offset | at most 4 | mV | 0.284 | ss_hot | 0.137 to 0.284 | extracted core | met |
| calibration_time | at most 10 | us | 9.63 | tt | 9.63 | extracted core | met |
| residual_offset_mismatch | at most 4 | mV | 1.45 | ss_cold sample 4 | 0.032 to 1.45 | extracted core | met |
| offset_range | at least 150 | mV | 170 | ss_hot sample 5 | 170 to 188 | extracted core | met |
| offset_pretrim | at most 100 | mV | 44.1 | ss_cold sample 2 | 0.15 to 44.1 | extracted core | met (stretch) |
| power | at most 10 | mW | 6.52 | tt | 6.52 | extracted core | met |
| model_bandwidth | at most 10 | % | 2.40 | ss_hot | 0.322 to 2.40 | model against the extracted core | met |
| logic_bench | at most 0 | failures | 0 | no analog corner | 0 | RTL in Verilator around the model | met |
| logic_reset | at most 0 | bits | 0 | no analog corner | 0 | RTL in Icarus | met |
| flow_setup_slack | at least 0 | ns | 77.9 | flow's slow and fast corners | 77.9 | routed logic | met |
| flow_hold_slack | at least 0 | ns | 0.12 | flow's slow and fast corners | 0.12 | routed logic | met |
| flow_violations | at most 0 | violations | 0 | routed block | 0 | routed logic | met |
| detect_threshold | at least 5 | sigma | 5.02 | tt | 5.02 to 5.18 | extracted core | met |
| overload_threshold | at least 5 | sigma | 5.02 | tt | 5.02 to 5.18 | extracted core | met |
| vote_noise | at most 1.5 | mV | 1.39 | ss_hot | 1.34 to 1.39 | extracted core | met |
| residual_offset_samples | at most 4 | mV | 1.94 | ss_cold sample 21 | 0.032 to 1.94 | extracted core | met |
| calibration_time_samples | at most 10 | us | 9.63 | ss_cold sample 1 | 9.63 | extracted core | met |
| detect_samples | at least 1, at most 1 | pulses | 1 | ss_cold sample 1 | 1 | extracted core | met |
| startup_tia_cm | at most 2 | us | 1.12 | ss_cold | 0.798 to 1.12 | extracted core | met |
| startup_comparator | at most 2 | us | 1.89 | ss_cold | 0.932 to 1.89 | extracted core | met |
| tia_core_phase_margin | at least 45 | deg | 68.6 | ss_cold | 68.6 to 71.8 | extracted core alone (signoff/tia_core.toml) | met |

The drawn core passed DRC with no error in the kit's KLayout deck and in
Magic's full rules, matched its schematic in LVS (29 devices) and extracted
1,152 fF of wiring. Density and antenna rules were not run, because the core
is no finished tile and its gates are driven from inside the channel. All
four planted faults were caught in the same run:

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/postamp_degeneration_length.patch` | stage 1 degeneration resistor ten times too long | transimpedance |
| `tests/faults/channel_mid_wire_load_unit.patch` | wire load on mid_n written 10p for 10f in the channel | model_bandwidth (model against transistors) |
| `tests/faults/tia_core_open_inp_rail.patch` | open via on the core's input rail | LVS |
| `tests/faults/cal_keep_misses_last_vote.patch` | keep rule counts seven of the eight votes | logic_bench |

The 200-sample residual record (`make record`, `results/residual_offset.txt`)
calibrated 200 model samples at each slow corner with vote noise sized from
the noise bench. No sample ended beyond 4 mV at either corner (worst
-3.11 mV), and the search alone, before the quarter step, left 7 at ss_cold
and 3 at ss_hot beyond it.

## Sign-off

The project needs the `signoff` command, which is installed on the project's
machines and is not part of this repository. It runs the benches of
`signoff/pukari.toml` at every corner and mismatch sample that the rows name,
and holds each figure to the specification's limits in
`signoff/pukari.limits.toml`. `signoff/tia_core.toml` judges the drawn core
alone: DRC, LVS, capacitance extraction and its phase margin against
`signoff/tia_core.limits.toml`. Only a run whose last line is `SIGNOFF PASS`
is signed off. While items stand in `signoff/pending`, the verdict is
`SIGNOFF OPEN`, which is not a sign-off.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | input | APD current, positive into the pin |
| iref | input | 10 uA reference current into the pin |
| cal | input | calibration band limit, from pukari_cal |
| trim0 to trim5, half | input | trim DAC code, from pukari_cal |
| quarter | input | trim DAC quarter unit, raised by pukari_cal when the search ends |
| thr0 to thr5 | input | threshold DAC code, from pukari_cal |
| stop | output | CMOS stop pulse, high while the echo is over the threshold |

| Logic port | Direction | Description |
|---|---|---|
| clk | input | 10 MHz clock |
| rst_n | input | asynchronous reset, released through a two-flop synchroniser |
| comp | input | the channel's stop output, through a two-flop synchroniser |
| thr_set[5:0] | input | threshold code, loaded when calibration ends |
| trim[5:0], half | output | trim DAC code |
| quarter | output | quarter unit, raised when the search ends to centre the residual |
| thr[5:0] | output | threshold DAC code, zero during calibration |
| cal | output | high during the search |
| done | output | high once calibration has ended |
| at_limit | output | rises with done when the search ended at code 0 with half low or at code 63 with half high, so the offset may lie beyond the trim range |

Calibration takes 97 clock cycles after reset release: two for the reset
synchroniser, one to raise cal, 16 of start wait, 11 for each of the seven
trials (b5 to b0, then the half unit) and one to raise done. With the
benches' clock, whose first edge comes 25 ns after reset release, done rises
9.63 us after it. The start wait lets the channel settle from power-up before
the first vote, which samples the comparator 20 cycles after reset release.
Each trial sets its bit, waits one cycle, and counts the synchronised
comparator over the next eight cycles after its two cycles of latency. The
bit is kept when five or more of the eight votes show stop still low, the
side it has at code zero. That leaves the comparator input between minus half
an LSB and zero, so the logic raises the quarter unit when the last trial
ends, which centres the residual on zero. It drops cal and loads thr from
thr_set in the same cycle, one cycle before done rises, so that the threshold
step has settled when done is asserted. thr follows thr_set for as long as
done is high.

## Running

You need ngspice 45 with d_cosim, OpenVAF, Verilator, Icarus Verilog, Magic,
Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout,
Python 3 with NumPy and SciPy (and Matplotlib for the plots), the sky130A kit
under `$PDK_ROOT` and the `signoff` command. `make` builds the logic and the
model and runs the detect bench at the typical corner.

| Command | What it does |
|---|---|
| `make` | detect bench at tt |
| `make sim BENCH=ac CORNER=ss_cold` | one bench of `signoff/pukari.toml` at one corner |
| `make block BENCH=tia_ac CORNER=tt` | one block bench of `benches/blocks` at one corner |
| `make layout` | the TIA core's GDS from its Magic script |
| `make layout-picture` | `doc/tia_core_layout.png`, with KLayout's Python module (`$PYTHON_EXE`) |
| `make model` | the channel model, `build/model/pukari_channel.osdi`, by OpenVAF |
| `make flow` | the calibration logic through the stock OpenROAD flow, in `build/flow` |
| `make record` | the 200-sample residual record at ss_cold and ss_hot, into `results/residual_offset.txt` and `doc/residual_offset.png` (outside CI) |
| `make plots` | the datasheet's curves and tables in `doc/`, from the last `make signoff` and `make record` |
| `make crossings` | each block's shortest bench and the channel's ac and noise at the corner crossings, into `results/crossings.txt` (outside CI) |
| `make signoff` | the layout, then `signoff run` on each configuration in `signoff/` |
| `make unit` | the Python tests of the measurements, fits and scripts |
| `make test` | the project's test command: logic and model build, unit tests, pending list, sign-off |

The benches are plain ngspice decks in `benches/`. The whole-channel benches
include `benches/channel.inc`, which ramps the supply over 1 us, releases
reset at the end of the ramp and runs the logic beside the transistors
through d_cosim. The startup bench includes only `benches/channel_core.inc`
and drives code zero, with cal raised when the logic raises it, so that the
settling after the ramp is seen without the trials' own steps. The detect and
overload benches include `benches/threshold.inc`, which steps the threshold
code up from an estimate to the smallest code whose shift is at least five
times the run's own noise. The DC searches of the trim_search and offset
benches include `benches/flip.inc`, which finds the input current that flips
stop.

Three benches are commands. `benches/model.py` runs the block decks of
`benches/model/` and the transistor channel at the corner that `signoff`
gives it, fits the model's parameters (`model/fit.py`), simulates the model
and prints its bandwidth error. `benches/logic.py` runs ten cases of the
logic around the model in ngspice with d_cosim and checks each against the
search that the model's parameters call for, then runs the reset test in
Icarus. `flow/run.py` runs the stock flow on `pukari_cal` for sky130hd at
10 MHz with the slow and fast corners and a 5 % derate
(`flow/config.mk`, `flow/constraint.sdc`), and counts the routed block's
violations. The flow's own `make lvs` fails as installed and is not run.

The residual record (`benches/record.py`) runs each model sample through the
logic bench's deck. It draws the sample's offset from the offset bench's 40
mismatch samples and its trim weights jointly from the model bench's runs of
the same samples. Vote noise is a seeded trrandom source with the rms of the
noise bench's cal_noise_mv at that corner, held for the time that gives the
correlation of the same run's spectrum one clock period apart. Because
ngspice's devices are silent in transient, that noise is an estimate from
.noise.

The crossings are slow and cold (ss, 1.62 V, -40 C), fast and hot at low
supply (ff, 1.62 V, 85 C), typical transistors with resistors and capacitors
both high and both low, and slow transistors at 85 C with low passives. The
last run of `make crossings`, with the extracted TIA core, met the
transimpedance, bandwidth and noise rows at every one of them, and the vote
noise stayed at or below 1.45 mV, highest at typical transistors with high
passives. The smallest
transimpedance, 1034 kOhm, came at the slow, hot, low-passive crossing
(`results/crossings.txt`).

## Pending

Every row that is not met, and every part of the specification not yet
built, stands in `signoff/pending`, which CI prints. In this release the list
is empty.

The design review of the plan and of the first cut, with the run that covers
each finding, is in `doc/design_review.rst`, and the failures met while
designing are in `doc/failures.rst`.
