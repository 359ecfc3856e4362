# Pukari

Pukari is a self-calibrating receiver channel for pulsed time-of-flight lidar on
SKY130. It takes the current of an avalanche photodiode (APD) and gives a CMOS
stop pulse when an echo crosses its threshold. Its 15 MHz bandwidth is chosen
for the best signal-to-noise ratio on 10 ns laser pulses, which keeps the
input-referred noise below 10 nA rms. At every reset it trims its own offset
with a successive-approximation search, down to a 1.62 V supply.

The channel is hand-written SPICE on the kit's nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1 alone (`tests/test_devices.py` checks every
cell), and the calibration logic is synthesisable SystemVerilog. Every block is designed on transistors and simulated at the
specification's corners. All five blocks are drawn by Magic scripts from the
kit's device generators, and every channel row simulates their extracted
netlists. The TIA's feedback network and the wiring between the blocks are
schematics with estimated wire loads. A Verilog-A model of the channel, fitted to block runs at each corner, carries
the records that are too long for transistors, and the calibration logic is
routed through the kit's stock OpenROAD flow.

The datasheet is `doc/datasheet.rst`.

## Block diagram

```
              tia                    postamp                        comparator
 APD + pad -> in --[tia_core]-- tia_p/n --[Rs, Ccal]--[stage 1]-- mid_p/n --[stage 2]-- cmp_p/n --[ ]-- stop
              dummy (3.5 pF MIM)                ^ cal, bypass     ^                   ^           |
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
the search see less noise. Through the start wait before the search, bypass
shorts Rs, so that Ccal charges with the TIA's power-up instead of holding it
into the first vote. When the search ends,
the trim DAC's quarter unit centres the residual offset on zero.

## Layout

Each block is drawn by its own Magic script in `layout/`, which places the
kit's generators, routes them with explicit wires, writes the GDS and the
LEF, and labels every port on metal (`make layout` builds all five into
`build/layout` and `build/lef`). The shared drawing steps are in
`layout/draw.tcl`. `make extract` flattens each layout and extracts it with
capacitance only, merging parallel fingers and units into one device
(`layout/extract.tcl`, `layout/netlist.py`), and the channel rows simulate
those netlists. `make layout-picture` draws `doc/BLOCK_layout.png`.

| Block | Script | Matching | Area (um2) |
|---|---|---|---|
| tia_core | layout/tia_core.tcl | input pair and cascodes ABBA in five-finger units with dummies, tail under the pair's centre; input clamps, output floors and their replicas in a column on the left | 17,315 |
| postamp | layout/postamp.tcl | both pairs ABBA between dummies; Ccal 20 MIM units a side, columns ABBA ABBA, cal switches under the array; each stage's resistors mirrored about its Rdeg; the two Rs bypass pfets, each in a well of its own, and their inverter beside Rs | 86,673 |
| idac6 | layout/idac6.tcl | 155 units of 2 by 8 um in one point-symmetric 16 by 10 array with a dummy ring; half and quarter units as two and four units in series; the bit drivers' RC supply filter at the right | 12,992 |
| comparator | layout/comparator.tcl | first pair ABBA, the rest symmetric | 5,030 |
| bias | layout/bias.tcl | reference and copy ABBA ABBA between dummies; each output on two rows, mirrored about the reference diode | 2,904 |

Drawing moved some sizes, because the generators draw res_high_po only at
the kit's widths and a MIM of at most 30 um a side. The 2 um and 1 um
resistors became 1.41 um (RLhigh 0.69 um) with lengths that keep their
values, Ccal became 27 um units, and the DAC's half and quarter units became
stacks of units. The drawn wiring then cost the channel bandwidth, and the
post-amplifier was re-centred: Ccal grew from 16 to 20 units a side with Rs
cut from 6.3 to 5.0 kOhm (the same cal band), stage 1's load capacitors went
and stage 2's were shortened (`doc/failures.rst`, Bandwidth after drawing).

![TIA core](doc/tia_core_layout.png)
![Post-amplifier](doc/postamp_layout.png)
![DAC](doc/idac6_layout.png)
![Comparator](doc/comparator_layout.png)
![Bias tree](doc/bias_layout.png)

| Cell | File | Contents |
|---|---|---|
| bias | cells/bias.spice, layout/bias.tcl | mirror tree from the 10 uA reference, one output a block; drawn |
| tia_core | cells/tia_core.spice, layout/tia_core.tcl | cascoded NMOS input pair, second stage, input common-mode loop, replica-biased input clamps and output floors; drawn |
| tia | cells/tia.spice | tia_core with Rf = 100 kOhm and Cf on each side, 3.5 pF dummy input |
| postamp | cells/postamp.spice, layout/postamp.tcl | Rs with switched Ccal and a pfet bypass for the start wait, two source-degenerated stages with gain from resistor ratios, switched vote filters on both stages; drawn |
| idac6 | cells/idac6.spice, layout/idac6.tcl | 6-bit binary current-steering DAC with a half unit and a quarter unit, its bit drivers on an RC-filtered supply, used for trim and threshold; drawn |
| comparator | cells/comparator.spice, layout/comparator.tcl | three resistively loaded stages, differential-to-CMOS stage, inverter; drawn |
| pukari | cells/pukari.spice | the channel |
| pukari_cal | rtl/pukari_cal.sv, flow/ | start-up calibration state machine, and its flow set-up |
| pukari_channel | model/pukari_channel.va, model/fit.py | Verilog-A channel model and the fits of its parameters |

## Results

These figures come from the run of `make signoff` made on 2026-12-23 on the
cells, layout, model, logic and benches of this release, with the TIA core's
two configurations run again once their benches had been split between them.
It ran `signoff run` on the nine configurations in `signoff/`. bias, idac6,
tia_core and the rail configurations of the TIA core, the DAC and the channel
ended in `SIGNOFF PASS`; postamp and comparator in `SIGNOFF OPEN`, each with
its rail row pending. The channel met every row but the two supply-step
rows, met its three goals and caught its three planted faults; with those
two rows in `signoff/pending` its verdict is `SIGNOFF OPEN`, which is not a
sign-off. With the TIA core and the post-amplifier extracted with wire
resistance, the channel's bandwidth at ss_hot was 13.25 MHz.
The table of every row, with its worst value, corner and source, is
`doc/results_table.rst` in the datasheet, written from that run by `make
plots`.

Every channel row simulates all five blocks extracted (capacitance only).
Over tt, ss_cold, ss_hot and ff_cold the transimpedance was 1193 to
1688 kOhm, the bandwidth 13.2 to 17.2 MHz, the input-referred noise 4.53 to
5.96 nA rms, the vote noise with cal high 1.33 to 1.44 mV and the power
6.53 mW at tt. The comparator input settled from power-up within 1.54 us of
the supply ramp (ss_hot), and calibration ended 8.93 us after reset release.
Over 40 mismatch samples at each slow corner the transient trim with no
input current left at most 2.44 mV and the DC search at most 1.78 mV. The
model's bandwidth was within 0.08 to 1.52 % of the transistors'. The goals
read 96.8 mV for offset_cover_mv, 22.9 % for startup_comparator_margin_pct
and 10.7 % for calibration_time_margin_pct.

Echoes of 200 nA, 20 uA, 100 uA, 300 uA and 1 mA each gave one stop pulse at
every corner, the input peaked at most 0.107 V over the supply (ss_hot) and
the comparator input was back within 0.014 mV of its baseline 1 us after
each echo. The tia_leak figures of the input_leakage rows are set by
ngspice's gmin across each junction, so they do not measure the input
leakage; at 85 C the core draws more than they show. A supply step of 0.18 V
in 10 ns moved the comparator input by 4.8 mV at tt with no stop, but by 197
to 247 mV with one or two false stops at ss_cold, ss_hot and ff_cold
(`doc/failures.rst`, Supply step through the drawn blocks).

The die record, the 200-sample record and the crossings below were made
before the input clamps, output floors and pfet bypass, and were not run
again on this release.

The five block rows (postamp_gain, idac6_dnl, comparator_delay,
bias_accuracy and tia_core_phase_margin) close the same table.

Each drawn block passed DRC with no error in the kit's KLayout deck and in
Magic's full rules, matched its schematic in LVS and passed its LEF check.
Density and antenna rules were not run, because no block is a finished tile
and their gates are driven from inside the channel. Every planted fault was
caught in the same run:

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/tia_feedback_length.patch` | Rfp ten times too short | transimpedance |
| `tests/faults/channel_mid_wire_load_unit.patch` | wire load on mid_n written 10p for 10f in the channel | model_bandwidth (model against transistors) |
| `tests/faults/cal_keep_misses_last_vote.patch` | keep rule counts seven of the eight votes | logic_bench |
| `tests/faults/tia_core_open_inp_rail.patch` | open via on the core's input rail | LVS of tia_core |
| `tests/faults/postamp_rl1a_on_mid_p.patch` | RL1a landed on the mid_p track | LVS of postamp |
| `tests/faults/idac6_floorplan_unit_on_bit4.patch` | one bit-5 unit typed as bit 4 in the floorplan | LVS of idac6 |
| `tests/faults/comparator_crossover_out_n.patch` | stage crossover lands the a gates on out_n | LVS of comparator |
| `tests/faults/bias_thr2_on_cmp_track.patch` | Mthr2's cells on the ib_cmp track | LVS of bias |

`results/die_residuals.txt` (`make dies`) holds the residual of each of the 40
fixed-seed dies at ss_cold and ss_hot with the blocks as schematics (before,
simulated by `benches/dies.py` on its own) and drawn (after, read from the
`make signoff` run's trim_mismatch folders by `make dies`), with the
calibration time and, for the drawn blocks, msb_drift_mv: how far the
comparator input still moved from the fifth vote of the b5 trial to its last,
which is the start-up settling left at the decision. With the supply ramped
over 1 us and rst_n released at the end of the ramp, as in every channel
bench, it was at most 0.08 mV at both corners; the row msb_drift_samples holds
it to 0.25 mV, a sixth of the vote-noise limit. Without the bypass the same
figure read 0.94 mV at ss_hot (`doc/failures.rst`, Start-up margin). A cell
edit renumbers the devices after it, so a die before and after is not the same
silicon. 18 of the 40 dies at ss_cold and 16 at ss_hot moved by more than 1
mV, most of all die 5 at ss_cold, from -1.47 to 1.51 mV, and die 1 at ss_hot,
from 0.69 to -1.45 mV.

The 200-sample residual record (`make record`, `results/residual_offset.txt`),
run on this release with the model fitted to the extracted blocks,
calibrated 200 model samples at each slow corner with vote noise sized from
the noise bench (1.37 and 1.44 mV rms). No sample ended beyond 4 mV (worst
-3.23 mV at ss_cold and 3.56 mV at ss_hot, residual sigma 1.18 and
1.15 mV), and calibration ended within 8.93 us in every sample. The search
alone, before the quarter step, left 3 at ss_cold and 4 at ss_hot beyond
4 mV. The record before the Rs bypass had one sample at each corner beyond
4 mV after a wrong vote. The model has no start-up transient, so the change
comes from the new draws: the offsets and trim weights are drawn from the
40 dies, which the added devices renumbered, and the offsets' sigma moved
from 20.6 and 19.0 mV to 21.1 and 20.0 mV.

## Sign-off

The project needs the `signoff` command, which is installed on the project's
machines and is not part of this repository. It runs the benches of
`signoff/pukari.toml` at every corner and mismatch sample that the rows name,
and holds each figure to the specification's limits in
`signoff/pukari.limits.toml`. `signoff/tia_core.toml`,
`signoff/postamp.toml`, `signoff/idac6.toml`, `signoff/comparator.toml` and
`signoff/bias.toml` judge each drawn block alone: DRC, LVS, extraction, its
LEF and one row against its own locked limits. Each block's rails are judged
on Magic's resistance extraction (wire resistance as well as capacitance) by
rail rows of the project's own, which `benches/rails.py` measures by running
one deck of `benches/rails/` on that extraction and on the schematic: the
TIA core's supply current within 2 % and its closed-loop bandwidth within
3 %, the post-amplifier's output offset with nominal devices within 2 mV and
its output common mode from 1.0 to 1.35 V, the comparator's supply current,
the DAC's full-scale current and the bias tree's five output currents within
2 %. The post-amplifier's, the comparator's and the bias tree's own
configurations extract resistance for all their rows. On that extraction the
TIA core's loop bench did not reach its operating point at ff_cold in 14
minutes and the DAC's codes bench needs about five minutes an operating
point, so `signoff/tia_core.toml` and `signoff/idac6.toml` keep capacitance
only for their locked rows, and their rail rows run in
`signoff/tia_core_rails.toml` and `signoff/idac6_rails.toml`.

The channel's rows simulate the blocks' merged capacitance-only extractions,
which run four to five times faster; with all five blocks extracted with
resistance the channel's operating point takes far longer than a CI run
allows. The row with the least margin, the bandwidth at ss_hot, runs once more
in `signoff/pukari_rails.toml` with the TIA core and the post-amplifier,
whose rails carry the channel's current, extracted with resistance, and must
stay 5 % above the 12 MHz limit. Only a run whose last line is `SIGNOFF PASS`
is signed off. While items stand in `signoff/pending`, the verdict is
`SIGNOFF OPEN`, which is not a sign-off.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | input | APD current, positive into the pin |
| iref | input | 10 uA reference current into the pin |
| cal | input | calibration band limit, from pukari_cal |
| bypass | input | high through the start wait, shorting the post-amplifier's input resistors, from pukari_cal |
| trim0 to trim5, half | input | trim DAC code, from pukari_cal |
| quarter | input | trim DAC quarter unit, raised by pukari_cal when the search ends |
| thr0 to thr5 | input | threshold DAC code, from pukari_cal |
| stop | output | CMOS stop pulse, high while the echo is over the threshold |

| Logic port | Direction | Description |
|---|---|---|
| clk | input | 10 MHz clock |
| rst_n | input | asynchronous reset, released through a two-flop synchroniser |
| comp | input | the channel's stop output, through a two-flop synchroniser |
| thr_set[5:0] | input | threshold code, sampled at every rising clock edge once calibration has ended; drive it from the clk domain |
| trim[5:0], half | output | trim DAC code |
| quarter | output | quarter unit, raised when the search ends to centre the residual |
| thr[5:0] | output | threshold DAC code, zero during calibration |
| cal | output | high during the search |
| bypass | output | high through the start wait, from the cycle that raises cal to the cycle that sets trim5 |
| done | output | high once calibration has ended |
| at_limit | output | rises with done when the search ended at code 0 with half low or at code 63 with half high, so the offset may lie beyond the trim range |

Calibration takes 90 clock cycles after reset release: two for the reset
synchroniser, one to raise cal and bypass, 9 of start wait, 11 for each of
the seven trials (b5 to b0, then the half unit) and one to raise done. With
the benches' clock, whose first edge comes 25 ns after reset release, done
rises 8.93 us after it. With the supply ramped over 1 us and rst_n released
at the end of the ramp, the start wait lets the channel settle from power-up
before the first vote, which samples the comparator 13 cycles after reset
release. After a 20 ns ramp with rst_n released at its end, the channel is
still settling through the first trial's votes, which can then decide
wrongly. Through the wait, bypass shorts the post-amplifier's input
resistors, so that Ccal follows the TIA's power-up directly instead of
through its 150 to 190 ns filter; it drops when the first trial sets trim5,
two cycles before that trial's first vote.
Each trial sets its bit, waits one cycle, and counts the synchronised
comparator over the next eight cycles after its two cycles of latency. The
bit is kept when five or more of the eight votes show stop still low, the
side it has at code zero. That leaves the comparator input between minus half
an LSB and zero, so the logic raises the quarter unit when the last trial
ends, which centres the residual on zero. It drops cal and loads thr from
thr_set in the same cycle, one cycle before done rises, so that the threshold
step has settled when done is asserted. From then on thr follows thr_set at
every rising clock edge, one cycle late, so the threshold can be changed
while the channel runs; the logic bench's threshold_live case checks it.

## Running

You need ngspice 45 with d_cosim, OpenVAF, Verilator, Icarus Verilog, Magic,
Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout,
Python 3 with NumPy and SciPy (and Matplotlib for the plots), the sky130A kit
under `$PDK_ROOT` and the `signoff` command. `make` builds the logic and the
model and runs the detect bench at the typical corner.

Run the channel's benches through `make`. It builds the logic's co-simulation
library from a corrected copy of ngspice's Verilator shim, and it runs the
channel's configuration with `MALLOC_PERTURB_=165`, because ngspice's digital
code models read heap memory that they never set and could otherwise lose a
logic output now and then (`doc/failures.rst`, A done output that never rose).
Every other run, and every Magic run, goes without that variable: with it,
Magic's DRC crashes on the TIA core's layout in a bare environment
(`doc/failures.rst`, A DRC run that crashed under the malloc fill). If you call
`signoff` directly, set it for `signoff/pukari.toml` only, as
`MALLOC_PERTURB_=165 signoff run signoff/pukari.toml`.

| Command | What it does |
|---|---|
| `make` | detect bench at tt |
| `make sim BENCH=ac CORNER=ss_cold` | one bench of `signoff/pukari.toml` at one corner |
| `make block BENCH=tia_ac CORNER=tt` | one block bench of `benches/blocks` at one corner |
| `make layout` | every block's GDS and LEF from its Magic script |
| `make extract` | the blocks' flat extractions with merged devices, which the channel rows simulate |
| `make layout-picture` | `doc/BLOCK_layout.png` for each block, with KLayout's Python module (`$PYTHON_EXE`) |
| `make model` | the channel model, `build/model/pukari_channel.osdi`, by OpenVAF |
| `make flow` | the calibration logic through the stock OpenROAD flow, in `build/flow` |
| `make record` | the 200-sample residual record at ss_cold and ss_hot, into `results/residual_offset.txt` and `doc/residual_offset.png` (outside CI) |
| `make dies LABEL=after` | the residual of each of the 40 fixed-seed dies at ss_cold and ss_hot, read from the last `make signoff` run into `results/die_residuals.txt` under the label (outside CI) |
| `make plots` | the datasheet's curves and tables in `doc/`, from the last `make signoff` and `make record` |
| `make crossings` | each block's shortest bench and the channel's ac and noise at the corner crossings, into `results/crossings.txt` (outside CI) |
| `make signoff` | the layout and extractions, then `signoff run` on each configuration in `signoff/`, two at a time (`SIGNOFF_JOBS`), each into `build/logs/NAME.log`, printed in turn when all have ended |
| `make unit` | the Python tests of the measurements, fits and scripts |
| `make test` | the project's test command: logic and model build, unit tests, pending list, sign-off |

The benches are plain ngspice decks in `benches/`. The whole-channel benches
include `benches/channel.inc`, which ramps the supply over 1 us, releases
reset at the end of the ramp and runs the logic beside the transistors
through d_cosim. The startup bench includes only `benches/channel_core.inc`
and drives code zero, with cal and bypass raised when the logic raises them
and bypass dropped when the logic drops it, so that the settling after the
ramp is seen without the trials' own steps. The detect and
overload benches include `benches/threshold.inc`, which steps the threshold
code up from an estimate to the smallest code whose shift is at least five
times the run's own noise. The echoes bench drives five echoes from 200 nA to 1 mA after calibration,
2.5 us apart, and the supply_step bench steps the supply by 0.18 V towards
the middle of its range and back; both take their threshold the same way.
The tia_leak bench reaches the TIA core's inputs through 0 V sources and
prints what each input gives to the core at idle. The DC searches of the trim_search and offset
benches include `benches/flip.inc`, which finds the input current that flips
stop.

Three benches are commands. `benches/model.py` runs the block decks of
`benches/model/` and the transistor channel at the corner that `signoff`
gives it, fits the model's parameters (`model/fit.py`), simulates the model
and prints its bandwidth error. `benches/logic.py` runs eleven cases of the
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
last run of `make crossings`, made on this release with all five blocks
drawn and extracted by signoff itself (the merged netlists drop the internal
net names that the block benches probe), met the transimpedance, bandwidth
and noise rows at every one of them. The smallest transimpedance, 1033 kOhm,
came at the slow, hot, low-passive crossing, and the vote noise stayed at or
below 1.49 mV, highest at typical transistors with high passives. The stretch
row noise_stretch, which CI judges at tt alone, was missed at two crossings:
6.18 nA at typical transistors with low passives and 6.14 nA at slow
transistors, 85 C and low passives, against its 6 nA. The binding noise row
(10 nA) holds there (`results/crossings.txt`).

## Pending

Every row that is not met, and every part of the specification not yet
built, stands in `signoff/pending`, which CI prints. In this release it
holds the two supply-step rows (supply_step_pulses and
supply_step_excursion), the comparator's rail row (its supply current falls
by up to 2.4 % with wire resistance extracted, against 2 %), the faults of
the review of the drawn blocks that concern rings, pins and Ccal's edge
columns (D3, D4 and D7), the clamps' input leakage of the plan's review (P1),
which no row measures because the tia_leak figures are ngspice's gmin, the
drawn feedback network, the datasheet's items
for an integrator (M4, M5), the post-amplifier's rail offset (2.12 mV at
ss_cold against 2 mV), the TIA core's and the DAC's locked rows on the
resistance extraction, and the specification's walk compensation and
transient-recording mode, which are not built yet. Both start-up goals of `signoff/pukari.toml` are met:
calibration ends 8.93 us after reset release, 10.7 % inside its 10 us limit,
and the comparator input settles within 1.54 us of the supply ramp, 22.9 %
inside the 2.0 us startup_comparator limit.

The design review of the plan, of the first cut and of the drawn blocks, with the run that covers
each finding, is in `doc/design_review.rst`, and the failures met while
designing are in `doc/failures.rst`.
