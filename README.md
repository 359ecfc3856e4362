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
netlist. The other blocks are schematics with estimated wire loads.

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
While cal is high, Ccal narrows the path ahead of stage 1 to about 1 MHz, so
that the comparator votes of the search see less noise.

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
| postamp | cells/postamp.spice | Rs with switched Ccal, two source-degenerated stages with gain from resistor ratios |
| idac6 | cells/idac6.spice | 6-bit binary current-steering DAC with a half unit, used for trim and threshold |
| comparator | cells/comparator.spice | three resistively loaded stages, differential-to-CMOS stage, inverter |
| pukari | cells/pukari.spice | the channel |
| pukari_cal | rtl/pukari_cal.sv | start-up calibration state machine |

## Results

These figures come from the run of `make signoff` (`signoff run` on
`signoff/pukari.toml` and `signoff/tia_core.toml`) made on 2026-12-22 on the
cells, layout and benches of this release. The channel's verdict was
`SIGNOFF OPEN`, with every failing item in `signoff/pending`, and the core's
was `SIGNOFF PASS`. Every channel row simulates the extracted TIA core
(capacitance only), with the other blocks as schematics, and
tia_core_phase_margin judges the extracted core alone. Rows without samples
hold at tt, ss_cold, ss_hot and ff_cold unless the lock names fewer corners.
The mismatch rows cover 40 fixed-seed samples at ss_cold and ss_hot. The rows
from detect_threshold down are the project's own, from the reviews of the
plan and of the first cut. The goal offset_cover_mv, the reach less 1.5 times
the largest pre-trim offset, read 92.4 mV.

| Row | Limit | Unit | Worst | Where | Range | Status |
|---|---|---|---|---|---|---|
| detect_typical | at least 1, at most 1 | pulses | 1 | tt | 1 | met, extracted core |
| detect | at least 1, at most 1 | pulses | 1 | tt | 1 | met, extracted core |
| detect_weak | at least 1, at most 1 | pulses | 1 | tt | 1 | met, extracted core (stretch) |
| transimpedance | at least 1000 | kOhm | 1193 | ff_cold | 1193 to 1683 | met, extracted core |
| bandwidth | at least 12, at most 22 | MHz | 13.3 | ss_hot | 13.3 to 17.2 | met, extracted core |
| noise | at most 10 | nA | 5.7 | ff_cold | 4.3 to 5.7 | met, extracted core |
| noise_stretch | at most 6 | nA | 4.94 | tt | 4.94 | met, extracted core (stretch) |
| tia_phase_margin | at least 45 | deg | 68.6 | ss_cold | 68.6 to 71.8 | met, extracted core |
| cmfb_phase_margin | at least 45 | deg | 82.7 | tt | 82.7 to 83.3 | met, extracted core |
| overload_pulses | at least 1, at most 1 | pulses | 1 | tt | 1 | met, extracted core |
| overload_recovery | at most 5 | mV | 2.2e-03 | ss_cold | 3.0e-05 to 2.2e-03 | met, extracted core |
| residual_offset | at most 4 | mV | 0.741 | ff_cold | 0.486 to 0.741 | met, extracted core |
| calibration_time | at most 10 | us | 9.63 | tt | 9.63 | met, extracted core |
| residual_offset_mismatch | at most 4 | mV | 2.86 | ss_hot sample 11 | 1.6e-03 to 2.86 | met, extracted core |
| offset_range | at least 150 | mV | 170 | ss_hot sample 5 | 170 to 187 | met, extracted core |
| offset_pretrim | at most 100 | mV | 51.7 | ss_cold sample 2 | 0.294 to 51.7 | met, extracted core (stretch) |
| power | at most 10 | mW | 6.46 | tt | 6.46 | met, extracted core |
| model_bandwidth | at most 10 | % |  |  |  | pending, not built yet |
| logic_bench | at most 0 | failures |  |  |  | pending, not built yet |
| logic_reset | at most 0 | bits |  |  |  | pending, not built yet |
| flow_setup_slack | at least 0 | ns |  |  |  | pending, not built yet |
| flow_hold_slack | at least 0 | ns |  |  |  | pending, not built yet |
| flow_violations | at most 0 | violations |  |  |  | pending, not built yet |
| detect_threshold | at least 5 | sigma | 5.00 | ff_cold | 5.00 to 5.23 | met, extracted core |
| overload_threshold | at least 5 | sigma | 5.00 | ff_cold | 5.00 to 5.23 | met, extracted core |
| vote_noise | at most 1.5 | mV | 1.67 | ss_hot | 1.58 to 1.67 | missed, extracted core |
| residual_offset_samples | at most 4 | mV | 3.07 | ss_hot sample 37 | 0.134 to 3.07 | met, extracted core |
| calibration_time_samples | at most 10 | us | 9.63 | ss_cold sample 1 | 9.63 | met, extracted core |
| detect_samples | at least 1, at most 1 | pulses | 1 | ss_cold sample 1 | 1 | met, extracted core |
| startup_tia_cm | at most 2 | us | 1.12 | ss_cold | 0.799 to 1.12 | met, extracted core |
| startup_comparator | at most 2 | us | 1.88 | ss_cold | 0.967 to 1.88 | met, extracted core |
| tia_core_phase_margin | at least 45 | deg | 68.6 | ss_cold | 68.6 to 71.8 | met, extracted core (signoff/tia_core.toml) |

The drawn core passed DRC with no error in the kit's KLayout deck and in
Magic's full rules, matched its schematic in LVS (29 devices) and extracted
1,152 fF of wiring. Density and antenna rules were not run, because the core
is no finished tile and its gates are driven from inside the channel. The planted circuit fault
(`tests/faults/postamp_degeneration_length.patch`) was caught by the
transimpedance row, and the planted layout fault
(`tests/faults/tia_core_open_inp_rail.patch`, an open via on the input rail)
by LVS, in the same run.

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
| thr0 to thr5 | input | threshold DAC code, from pukari_cal |
| stop | output | CMOS stop pulse, high while the echo is over the threshold |

| Logic port | Direction | Description |
|---|---|---|
| clk | input | 10 MHz clock |
| rst_n | input | asynchronous reset, released through a two-flop synchroniser |
| comp | input | the channel's stop output, through a two-flop synchroniser |
| thr_set[5:0] | input | threshold code, loaded when calibration ends |
| trim[5:0], half | output | trim DAC code |
| thr[5:0] | output | threshold DAC code, zero during calibration |
| cal | output | high during the search |
| done | output | high once calibration has ended |

Calibration takes 97 clock cycles after reset release: two for the reset
synchroniser, one to raise cal, 16 of start wait, 11 for each of the seven
trials (b5 to b0, then the half unit) and one to raise done. With the
benches' clock, whose first edge comes 25 ns after reset release, done rises
9.63 us after it. The start wait lets the channel settle from power-up before
the first vote, which samples the comparator 20 cycles after reset release.
Each trial sets its bit, waits one cycle, and counts the synchronised
comparator over the next eight cycles after its two cycles of latency. The
bit is kept when five or more of the eight votes show stop still low, the
side it has at code zero. The logic drops cal and loads thr from thr_set one
cycle before done rises, so that the threshold step has settled when done is
asserted.

## Running

You need ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, Python 3,
the sky130A kit under `$PDK_ROOT` and the `signoff` command. `make` builds
the logic and runs the detect bench at the typical corner.

| Command | What it does |
|---|---|
| `make` | detect bench at tt |
| `make sim BENCH=ac CORNER=ss_cold` | one bench of `signoff/pukari.toml` at one corner |
| `make block BENCH=tia_ac CORNER=tt` | one block bench of `benches/blocks` at one corner |
| `make layout` | the TIA core's GDS from its Magic script |
| `make layout-picture` | `doc/tia_core_layout.png`, with KLayout's Python module (`$PYTHON_EXE`) |
| `make crossings` | each block's shortest bench and the channel's ac and noise at the corner crossings, into `results/crossings.txt` (outside CI) |
| `make signoff` | the layout, then `signoff run` on each configuration in `signoff/` |
| `make unit` | the Python tests of the bench measurements |
| `make test` | the project's test command: logic build, unit tests, pending list, sign-off |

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

The crossings are slow and cold (ss, 1.62 V, -40 C), fast and hot at low
supply (ff, 1.62 V, 85 C), typical transistors with resistors and capacitors
both high and both low, and slow transistors at 85 C with low passives. The
last run of `make crossings`, with the extracted TIA core, met the
transimpedance, bandwidth and noise rows at every one of them. The smallest
transimpedance, 1034 kOhm, came at the slow, hot, low-passive crossing
(`results/crossings.txt`).

## Pending

Every row that is not met and every part not built yet stands in
`signoff/pending`, which CI prints. Not built yet: the Verilog-A channel
model, the logic's self-checking bench, reset test and OpenROAD flow, the
planted model and logic faults, and the datasheet. The project row
vote_noise is missed after three recorded attempts.

The design review of the plan and of the first cut, with the run that covers
each finding, is in `doc/design_review.rst`, and the failures met while
designing are in `doc/failures.rst`.
