# Pukari

Pukari is a self-calibrating receiver channel for pulsed time-of-flight lidar on
SKY130. It takes the current of an avalanche photodiode (APD) and gives a CMOS
stop pulse when an echo crosses its threshold. Its 15 MHz bandwidth is chosen
for the best signal-to-noise ratio on 10 ns laser pulses, which keeps the
input-referred noise below 10 nA rms. At every reset it trims its own offset
with a successive-approximation search, down to a 1.62 V supply.

The channel is hand-written SPICE on the kit's nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1, and the calibration logic is synthesisable
SystemVerilog. This release is the first cut on transistors: every block is
designed and simulated as a schematic at the specification's corners, and no
block is drawn yet.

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

| Cell | File | Contents |
|---|---|---|
| bias | cells/bias.spice | mirror tree from the 10 uA reference, one output a block |
| tia_core | cells/tia_core.spice | cascoded NMOS input pair, second stage, input common-mode loop |
| tia | cells/tia.spice | tia_core with Rf = 100 kOhm and Cf on each side, 3.5 pF dummy input |
| postamp | cells/postamp.spice | Rs with switched Ccal, two source-degenerated stages with gain from resistor ratios |
| idac6 | cells/idac6.spice | 6-bit binary current-steering DAC with a half unit, used for trim and threshold |
| comparator | cells/comparator.spice | three resistively loaded stages, differential-to-CMOS stage, inverter |
| pukari | cells/pukari.spice | the channel |
| pukari_cal | rtl/pukari_cal.sv | start-up calibration state machine |

## Results

These figures come from the run of `signoff run signoff/pukari.toml` made on
2026-12-21 on the cells and benches of this release, whose verdict was
`SIGNOFF OPEN`. Every figure is from the schematic (no layout is extracted
yet). Rows without samples hold at tt, ss_cold, ss_hot and ff_cold unless
the lock names fewer corners. The mismatch rows (residual_offset_mismatch,
offset_range, offset_pretrim) cover 40 fixed-seed samples at ss_cold and
ss_hot. The last three rows are the project's own, from the second review of
the plan. The goal offset_cover_mv, the reach less 1.5 times the largest
pre-trim offset, read 120.9 mV.

| Row | Limit | Unit | Worst | Where | Range | Status |
|---|---|---|---|---|---|---|
| detect_typical | at least 1, at most 1 | pulses | 1 | tt | 1 | met on the schematic |
| detect | at least 1, at most 1 | pulses | 1 | tt | 1 | met on the schematic |
| detect_weak | at least 1, at most 1 | pulses | 1 | tt | 1 | met on the schematic (stretch) |
| transimpedance | at least 1000 | kOhm | 1194 | ff_cold | 1194 to 1682 | met on the schematic |
| bandwidth | at least 12, at most 22 | MHz | 13.3 | ss_hot | 13.3 to 17.3 | met on the schematic |
| noise | at most 10 | nA | 5.63 | ff_cold | 4.26 to 5.63 | met on the schematic |
| noise_stretch | at most 6 | nA | 4.96 | tt | 4.96 | met on the schematic (stretch) |
| tia_phase_margin | at least 45 | deg | 69.8 | ss_cold | 69.8 to 73 | met on the schematic |
| cmfb_phase_margin | at least 45 | deg | 85.8 | ff_cold | 85.8 to 87.6 | met on the schematic |
| overload_pulses | at least 1, at most 1 | pulses | 1 | tt | 1 | met on the schematic |
| overload_recovery | at most 5 | mV | 7.3e-03 | ss_hot | 1.9e-05 to 7.3e-03 | met on the schematic |
| residual_offset | at most 4 | mV | 0.713 | ff_cold | 0.519 to 0.713 | met on the schematic |
| calibration_time | at most 10 | us | 8.83 | tt | 8.83 | met on the schematic |
| residual_offset_mismatch | at most 4 | mV | 3.09 | ss_hot sample 40 | 0.0514 to 3.09 | met on the schematic |
| offset_range | at least 150 | mV | 167 | ss_hot sample 39 | 167 to 188 | met on the schematic |
| offset_pretrim | at most 100 | mV | 31.1 | ss_cold sample 31 | 0.931 to 31.1 | met on the schematic (stretch) |
| power | at most 10 | mW | 6.46 | tt | 6.46 | met on the schematic |
| model_bandwidth | at most 10 | % | | | | pending, not built yet |
| logic_bench | at most 0 | failures | | | | pending, not built yet |
| logic_reset | at most 0 | bits | | | | pending, not built yet |
| flow_setup_slack | at least 0 | ns | | | | pending, not built yet |
| flow_hold_slack | at least 0 | ns | | | | pending, not built yet |
| flow_violations | at most 0 | violations | | | | pending, not built yet |
| detect_threshold | at least 5 | sigma | 5.06 | ff_cold | 5.06 to 5.21 | met on the schematic |
| overload_threshold | at least 5 | sigma | 5.06 | ff_cold | 5.06 to 5.21 | met on the schematic |
| vote_noise | at most 1.5 | mV | 1.59 | ss_hot | 1.51 to 1.59 | missed on the schematic |

The planted circuit fault (`tests/faults/postamp_degeneration_length.patch`)
was caught by the transimpedance row in the same run. The transient trim over
ten mismatch samples at ss_cold and ss_hot, made by `make trim-mismatch`, is
recorded in `results/trim_mismatch.txt`; its largest residual was 2.86 mV.

## Sign-off

The project needs the `signoff` command, which is installed on the project's
machines and is not part of this repository. It runs the benches of
`signoff/pukari.toml` at every corner and mismatch sample that the rows name,
and holds each figure to the specification's limits in
`signoff/pukari.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is
signed off. While items stand in `signoff/pending`, the verdict is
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

Calibration takes 89 clock cycles after reset release: two for the reset
synchroniser, one to raise cal, eight of start wait, 11 for each of the seven
trials (b5 to b0, then the half unit) and one to raise done. Each trial sets
its bit, waits one cycle, and counts the synchronised comparator over the next
eight cycles after its two cycles of latency. The bit is kept when five or
more of the eight votes show stop still low, the side it has at code zero.
The logic drops cal and loads thr from thr_set one cycle before done rises,
so that the threshold step has settled when done is asserted.

## Running

You need ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 and the
`signoff` command. `make` builds the logic and runs the detect bench at the
typical corner.

| Command | What it does |
|---|---|
| `make` | detect bench at tt |
| `make sim BENCH=ac CORNER=ss_cold` | one bench of `signoff/pukari.toml` at one corner |
| `make block BENCH=tia_ac CORNER=tt` | one block bench of `benches/blocks` at one corner |
| `make signoff` | `signoff run` on each configuration in `signoff/` |
| `make unit` | the Python tests of the bench measurements |
| `make test` | the project's test command: logic build, unit tests, pending list, sign-off |

The benches are plain ngspice decks in `benches/`. The whole-channel benches
include `benches/channel.inc`, which ramps the supply over 1 us, releases
reset at the end of the ramp and runs the logic beside the transistors through
d_cosim. The detect and overload benches include `benches/threshold.inc`,
which sets the threshold code from the run's own noise. The DC searches of
the trim_search and offset benches include `benches/flip.inc`, which finds the
input current that flips stop.

## Pending

Every row that is not met and every part not built yet stands in
`signoff/pending`, which CI prints. Not built yet: the Verilog-A channel
model, the logic's self-checking bench, reset test and OpenROAD flow, the
drawn TIA core and its configuration of kind analog, the planted layout,
model and logic faults, the datasheet, and the make targets for the crossings
and for the transient trim over mismatch samples.

The design review of the plan, with the run that covers each finding, is in
`doc/design_review.rst`, and the failures met while designing are in
`doc/failures.rst`.
