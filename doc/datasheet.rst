Pukari receiver channel
=======================

Pukari is a self-calibrating receiver channel for pulsed time-of-flight lidar
on SKY130. It takes the current of an avalanche photodiode (APD) and gives a
CMOS stop pulse when an echo crosses a programmable threshold. Its 15 MHz
bandwidth is chosen for the best signal-to-noise ratio on 10 ns laser pulses,
which keeps the input-referred noise near 5 nA rms. At every reset its
calibration logic trims the channel offset with a successive-approximation
search of a 6-bit DAC, and done rises within 10 us of reset release.

The channel is a fully differential TIA with common-mode feedback and a
matched dummy input, a two-stage band-limiting post-amplifier, a trim DAC and
a threshold DAC, a continuous-time comparator and a bias mirror tree. All five
blocks are drawn from the kit's device generators and every channel figure
is simulated on their extracted netlists. The TIA's feedback network and the
wiring between the blocks are schematics with estimated wire loads. The
calibration logic is synthesisable SystemVerilog and is routed for sky130hd.

.. code-block:: text

                 tia                  postamp                       comparator
    APD + pad -> in --[tia_core]-- tia_p/n --[Rs, Ccal]--[stage 1]-- mid_p/n --[stage 2]-- cmp_p/n --[ ]-- stop
                 dummy (3.5 pF MIM)              ^ cal, bypass    ^                    ^             |
                                                 |         idac6 (trim)         idac6 (threshold)    |
                                                 |     trim[5:0], half, quarter     thr[5:0]         |
    iref -> bias -> every block                  +------------ pukari_cal <--------------------------+
                                                               clk 10 MHz, rst_n, thr_set[5:0]

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - in
     - input
     - APD current, positive into the pin
   * - iref
     - input
     - 10 uA reference current into the pin
   * - cal
     - input
     - calibration band limit, from pukari_cal
   * - bypass
     - input
     - shorts the post-amplifier's input resistors through the start wait,
       from pukari_cal
   * - trim0 to trim5, half, quarter
     - input
     - trim DAC code, from pukari_cal
   * - thr0 to thr5
     - input
     - threshold DAC code, from pukari_cal
   * - stop
     - output
     - CMOS stop pulse, high while the echo is above the threshold

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Logic port
     - Direction
     - Description
   * - clk
     - input
     - 10 MHz clock
   * - rst_n
     - input
     - asynchronous reset, released through a two-flop synchroniser
   * - comp
     - input
     - the channel's stop output, through a two-flop synchroniser
   * - thr_set[5:0]
     - input
     - threshold code, sampled at every rising clock edge from the end of
       calibration on and passed to thr one cycle later; drive it from the
       clk domain
   * - trim[5:0], half, quarter
     - output
     - trim DAC code; quarter rises when the search ends
   * - thr[5:0]
     - output
     - threshold DAC code, zero during calibration
   * - cal
     - output
     - high during the search
   * - bypass
     - output
     - high through the start wait, from the cycle that raises cal to the
       cycle that sets trim5
   * - done
     - output
     - high once calibration has ended
   * - at_limit
     - output
     - rises with done when the search ended at either end of the trim range

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Verified at
   * - Supply
     - 1.62 to 1.98 V
     - 1.62, 1.8 and 1.98 V
   * - Temperature
     - -40 to 85 C
     - -40, 27 and 85 C
   * - Reference current into iref
     - 10 uA
     - 10 uA
   * - Clock
     - 10 MHz
     - 10 MHz, 1 ns edges
   * - Source at in
     - APD of 1.7 pF beside 1.8 pF of pad and ESD
     - as stated
   * - Load on stop
     - one logic input
     - 20 fF
   * - Supply ramp and rst_n release
     - supply from 0 V in 1 us or longer, rst_n released at the end of the
       ramp or later
     - 0 V to the supply in 1 us, rst_n released at its end

The corners are tt (1.8 V, 27 C), ss_cold (slow, 1.62 V, -40 C, resistors
and capacitors high), ss_hot (slow, 1.62 V, 85 C, high) and ff_cold (fast,
1.98 V, -40 C, low). Rows with samples are judged on 40 fixed-seed mismatch
samples at ss_cold and ss_hot.

Electrical characteristics
--------------------------

Every figure below comes from one run of ``make signoff`` (``signoff run`` on
``signoff/pukari.toml`` and on each block's configuration), made on
2026-12-23 on this release, and is the worst over the corners and samples that its row
names. The table is written by ``doc/plots.py`` from that run's
``spec/values.csv``.

.. include:: results_table.rst

The source column says what each figure was simulated on. Extracted blocks
means the whole channel in ngspice with all five blocks extracted from their
layouts (capacitance only). The rows from detect_threshold on are the
project's own, from the reviews of the plan and of the first cut, and the
last five judge each extracted block alone in its own configuration.

The channel draws 6.53 mW at 1.8 V and 27 C, idle after calibration. Its
transimpedance at the comparator input is 1.19 to 1.69 MOhm and its
bandwidth 13.2 to 17.2 MHz over the corners, with 4.53 to 5.96 nA rms of
input-referred noise from 1 kHz to 200 MHz. The threshold for the detect rows
is the smallest code whose shift at the comparator input is at least five
times the output rms noise of the same run. A 200 nA, 10 ns echo fires
exactly one stop pulse at every corner and on every mismatch sample, and a
100 nA echo at tt.

Large echoes
------------

Every echo from 200 nA to 1 mA, 10 ns long, gives exactly one stop pulse at
every corner, and the comparator input is back within 5 mV of its baseline
1 us later (``echoes``, rows echo_pulses_fewest to echo_recovery). Above
about 20 uA the TIA saturates and the stop pulse widens with the echo's
charge. Two features of the TIA core keep such echoes to one pulse:

- A pfet clamp on each TIA input conducts once the input passes the supply
  and holds it within 0.11 V of vdd at 1 mA. Its gate is biased by
  one clamp finger at the supply, and a matched clamp sits on the dummy
  input, so both inputs see the same capacitance and leakage. The
  ``tia_leak`` figures of the input_leakage and input_leakage_hot rows are
  set by ngspice's gmin across each junction, so they do not measure the
  input leakage; at 85 C the core draws more than they show. The clamps
  add about 100 fF to the core's input capacitance at 1 MHz (331 to
  428 fF, schematic ``tia_leak`` at tt).
- A floor follower on each TIA output supplies current once its output
  falls about 0.2 V below idle. While an echo shuts off the common-mode
  sense, the common-mode loop draws several times the idle tail current;
  the low output stops at the floor and the high output stays up, so the
  differential loop keeps its gain and the outputs recover together.

You should keep the echo charge at in below 10 pC (1 mA for 10 ns); larger
charges were not simulated.

With cal high the comparator input carries 1.33 to 1.44 mV rms, within the
1.5 mV that the project set for a majority of eight votes (vote_noise). Its
effect on the trim is shown by the 200-sample record below.

Typical curves
--------------

The curves are drawn by ``doc/plots.py`` (``make plots``), and each picture
names its generator. The transimpedance, noise and detect curves come from
the data that the benches of the same ``make signoff`` run wrote, and the
residual histogram from the last ``make record``.

.. figure:: transimpedance.png

   Transimpedance from in to the comparator input (``ac`` bench, mid-scale
   trim, cal low) at the four corners, extracted blocks.

.. figure:: noise_density.png

   Input-referred noise density (``noise`` bench), the output noise at the
   comparator input over the mid-band transimpedance, extracted blocks.

.. figure:: detect.png

   Comparator input and stop around the 200 nA, 10 ns echo at tt (``detect``
   bench). The threshold DAC lowers cmp_p, so the baseline sits the threshold
   below the comparator's trip point at zero.

.. figure:: residual_offset.png

   Residual offset of 200 model samples at each slow corner, calibrated by
   the logic with vote noise (``make record``, ``results/residual_offset.txt``).


Layout
------

Each block is drawn by its own Magic script (``layout/BLOCK.tcl``, ``make
layout``) from the kit's device generators, with explicit wires, and the
script writes its LEF. ``make extract`` flattens each layout and extracts it
with capacitance only, merging parallel fingers and units into one device,
and the channel's rows simulate those netlists. Each block has its own
configuration (``signoff/BLOCK.toml``), which checks DRC in the kit's
KLayout deck and Magic's full rules, LVS, extraction and its LEF, and holds
one row on the block alone. The figures below come from the same ``make
signoff`` run.

.. include:: blocks_table.rst

The TIA core's input pair and cascodes are interdigitated ABBA in
five-finger units with dummies. The post-amplifier's two pairs are ABBA
between dummy cells, Ccal is 20 MIM units of 27 um a side for each input in
one array whose columns run ABBA ABBA, with the cal switches under the array
beside the bottom-plate buses, and stage 1's and stage 2's resistors are each
mirrored about their degeneration resistor. The two bypass pfets sit side
by side beside the stage-1 resistors, each in a well of its own tied to its
input, with their inverter beside them, and reach the tops of Rs on metal 4.
The TIA core's input clamps, output floors and their replicas lie in a
column left of the signal path, with the clamps beside the ends of the
pair's input rails. The DAC's 155 units of 2 um by
8 um (86 for the reference, 63 for the bits, two in series for the half unit
and four in series for the quarter unit) sit in one point-symmetric array of
16 by 10 with a ring of dummy units, and the switches and bit drivers lie
beyond it. The comparator's first pair is ABBA and the rest is symmetric. The
bias tree's nfet reference and copy are interleaved ABBA ABBA between dummies,
and each pfet output has a cell on each of two rows, mirrored about the
reference diode in the middle.

.. figure:: tia_core_layout.png

   TIA core (``layout/tia_core.tcl``).

.. figure:: postamp_layout.png

   Post-amplifier (``layout/postamp.tcl``): the Ccal array below, tails,
   pairs and the pfet sources above it, resistors at the top with the two Rs
   bypass devices beside them, and the vote filters at the right.

.. figure:: idac6_layout.png

   Six-bit DAC (``layout/idac6.tcl``): the unit array below, the switches and
   bit drivers above, and the drivers' supply filter (Rdrv and Cdrv) at the
   right.

.. figure:: comparator_layout.png

   Comparator (``layout/comparator.tcl``).

.. figure:: bias_layout.png

   Bias tree (``layout/bias.tcl``).

The pictures are drawn by ``layout/picture.py`` (``make layout-picture``).

Start-up calibration
--------------------

After reset release the logic raises cal, which switches Ccal in ahead of
post-amplifier stage 1 and narrows the channel to about 1 MHz, switches
capacitors onto stage 1's loads and stage 2's outputs that narrow the
post-amplifier's own noise to about 15 MHz, and waits 9 cycles for the channel
to settle from power-up. That wait was shown with the supply ramped over 1 us
and rst_n released at the end of the ramp; after a 20 ns ramp with rst_n
released at its end, the channel is still settling through the first trial's
votes, which can then decide wrongly. Through the wait the logic also holds
bypass high, which bridges each Rs with a pfet, so that Ccal follows the TIA's
power-up directly instead of through its 150 to 190 ns filter and holds none
of it when the search begins; bypass drops when the first trial sets b5, two
cycles before that trial's first vote. The logic then tries b5 down to b0 and
last the half unit. Each trial sets its bit, waits one settling cycle and
counts eight synchronised comparator decisions after the synchroniser's two
cycles of latency. A bit is kept when five or more of the eight still show
stop low, the side it has at code zero. The search leaves the comparator input
between minus half an LSB and zero, so the logic then raises the quarter unit,
which centres the residual on zero. It drops cal and loads the threshold from
thr_set, and done rises 90 cycles after reset release (8.93 us with a clock
whose first edge comes 25 ns after release). at_limit rises with done when the
search ended at code 0 with half low or at code 63 with half high, which tells
you that the offset may lie beyond the trim range.

From then on the logic copies thr_set into thr at every rising clock edge,
so you can change the threshold while the channel runs. The new code reaches
the threshold DAC one cycle after the edge that samples it. thr_set is not
synchronised, so it must come from the clk domain and meet the flop's setup
and hold. During calibration thr stays at zero whatever thr_set does.

The transient trim of the whole channel on transistors is held to 4 mV on 40
mismatch samples at each slow corner (at most 2.44 mV in this run), but
ngspice's devices make no noise in a transient. ``make record`` therefore calibrates 200 model samples at
ss_cold and at ss_hot with the logic in d_cosim, through the logic bench's
deck, and a vote noise taken from the noise bench's .noise run with cal high
at the corner (1.37 and 1.44 mV rms, each value held 155 and 162 ns to match
the correlation that its spectrum gives one clock period apart). Each
sample's offset is drawn from the spread of the offset bench's 40 mismatch
samples (sigma 21.1 and 20.0 mV) and its trim weights from the model bench's
runs of the same samples, all on the extracted blocks. In the last run no
sample ended beyond 4 mV (worst -3.23 mV at ss_cold and 3.56 mV at ss_hot),
the residual's sigma was 1.18 and 1.15 mV, and calibration ended within
8.93 us in every sample. Before the quarter step, the search itself had
left 3 and 4 samples beyond 4 mV. The model starts settled, so the record
holds no start-up drift; on the 40 transistor dies at each slow corner, with
the supply ramped over 1 us and rst_n released at its end, the comparator
input moves by at most 0.075 mV from the fifth MSB vote to the last
(msb_drift_samples, at most 0.25 mV).

Channel model
-------------

``model/pukari_channel.va`` is a Verilog-A model of the channel from the
input current to stop, compiled by OpenVAF (``make model``). It has the pins
of the channel and two more: cmp, the noiseless comparator input, and noise,
a voltage added at the comparator's decision. With s the Laplace variable
and every voltage taken at the comparator input:

- TIA: v_tia = zt_tia (1 + s/w_tia_zero) / (1 + s/w_tia_pole) / (1 + s/(w_tia q_tia) + s^2/w_tia^2) i_in
- Rs pole: v_in = (v_tia + offset / (gain1 gain2)) / (1 + s tau), where tau is 1/w_in with cal low and 1/w_cal with cal high
- stage 1: v_mid = (gain1 v_in + v_trim / gain2) / (1 + s/w_mid) with cal low, and the same with w_mid_cal while cal is high
- stage 2: v_cmp = (gain2 v_mid - v_thr) / (1 + s/w_out) with cal low, and the same with w_out_cal while cal is high
- trim DAC: v_trim = sum of trim_wk over the set bits + half trim_half + quarter trim_quarter - centre, with the centre halfway between code 31 with the half unit and code 32
- threshold DAC: v_thr = sum of thr_wk over the set bits
- comparator: stop = vdd/2 (1 + y), with y = tanh(cmp_gain (v_cmp + noise - cmp_offset) / (vdd/2)) / (1 + s/w_cmp)

The command bench ``model`` runs the TIA, the post-amplifier, both DACs and
the comparator at the corner that ``signoff`` gives it, with the extracted
blocks, fits the parameters with NumPy and SciPy, simulates the model and
the transistor channel, and prints the model's bandwidth error against the
transistors (model_bandwidth). The trim steps are taken up from code 32,
where the search decides. The parameters below are its fit in the same
``make signoff`` run.

.. include:: model_parameters.rst

The model's bandwidth lay within 0.09 to 1.37 % of the transistor channel's
(13.2 to 17.3 MHz).

Calibration logic
-----------------

``pukari_cal`` was synthesised and routed by the kit's stock OpenROAD flow
for sky130hd at 10 MHz (``flow/run.py`` in the same run). It holds 172 cells
and 1,798 um2 after synthesis, as the flow script reads them from Yosys's
statistics. The worst setup slack over the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 %
derate is 77.9 ns and the worst hold slack 0.14 ns, with no routing, DRC or
antenna violation.

The logic bench ran 111 checks, all passed, in eleven cases around the model:
offsets of each sign, a DC input current, an offset halfway between two
codes, offsets beyond each end of the range (at_limit rises), a second reset
during calibration, a thr_set step during calibration and one after done,
which thr must follow at the next edge, comparator noise that leaves every
trial at its majority boundary, and a start wait of 40 cycles. Every case
checks that bypass is high from the cycle that raises cal to the cycle that
sets trim5 and low at every other edge. The reset test in
Icarus found no unknown output bit during reset or after release.

Known limits
------------

- Noise in transient runs is an estimate. ngspice's devices are silent in
  transient, so the 200-sample record draws its vote noise from the .noise
  run at its corner.
- The channel's offset is trimmed once, at reset. Drift with temperature
  after calibration is not tracked.
- The blocks are drawn, but the channel as a whole is not: the TIA's feedback
  network (Rf, Cf and the dummy capacitor) and the wiring between blocks are
  schematics with estimated wire loads. Density and antenna rules were not
  run on any block.
- A supply step of 0.18 V in 10 ns, idle after calibration, moves the
  comparator input by 4.8 mV at tt and by 197 to 247 mV at ss_cold, ss_hot
  and ff_cold, where it fires one or two false stop pulses
  (``supply_step``). The dummy's MIM, 11.5 % off a fixed APD capacitance at
  those corners, turns the step's common-mode kick into a differential
  one. You should hold the supply within a few tens of millivolts over
  10 ns while an echo is awaited; both supply-step rows are pending.
- The channel model has no input clamp or output floor, so it is not valid
  above the TIA's linear range.
- The channel model starts settled and has no Rs bypass, so the 200-sample
  record holds no power-up transient. The transistor runs bound it for a
  supply ramped over 1 us with rst_n released at its end: on the 40 dies at
  each slow corner the comparator input moves by at most 0.08 mV from the
  fifth MSB vote to the last (msb_drift_mv in
  ``results/die_residuals.txt``).
- The 200-sample record is a sample, not a bound: with the draws of the
  previous release it had one sample at each slow corner beyond 4 mV after
  a wrong vote in the search.
