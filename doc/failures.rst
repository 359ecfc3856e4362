Design failures
===============

Each failure met while the channel was built, with its cause and the fix.
The figures come from `signoff sim` runs of the named bench at the named
corner, or from the block benches in ``benches/blocks``.

TIA open-loop gain too low
--------------------------

The first core had an open-loop gain of 37 and a closed-loop bandwidth of
13 MHz (``tia_ac``, tt). Stage 2 sat at 0.33 V of drain-source voltage, where
minimum-length devices have an output resistance near 2 kOhm. The input pair
was lengthened to 0.25 um and stage 2 to 0.3 um, which gave a gain of 89.

TIA common-mode loop out of headroom
------------------------------------

The first common-mode loop compared the input pair's source node (0.18 V) with
a 0.19 V reference in a PMOS pair (``tia_ac``, ss_cold). Its source-gate voltage of about 1.2 V left
roughly 70 mV across its tail at 1.62 V. It was replaced by a sense device
that shares the input pair's source, against a replica of the input device.

TIA overdamped
--------------

The first closed TIA had 90 degrees of phase margin and a first-order response
near 28 MHz (``stability``, tt). The input pair's gate-drain capacitance,
multiplied by stage 1's gain, made about 5 pF at each input. A cascode on the
input pair, a larger stage-1 load and a MIM capacitor across the outputs moved
the loop to 33 to 36 MHz with Q near 0.7.

Icarus co-simulation runs once
------------------------------

With the logic in Icarus (d_cosim with ivlng), every analysis after the first
one in a deck saw a co-simulator with no ports, because libvvp cannot start a
second simulation in one process. The threshold runs (.noise and .op) came
before the transient, so the transient ran with dead logic. The logic now runs
in Verilator through ngspice's vlnggen, which starts afresh for each analysis.

d_cosim bit order
-----------------

A d_cosim vector port takes its nodes most significant bit first. With the
nodes listed from bit 0, the clock drove the top bit of the input vector and
the logic never left reset. The benches list the nodes from the top bit down.

Forcing sources of the wrong sign
---------------------------------

The channel bench forces DAC codes through voltage sources in series with the
logic's drive. They were first written with their nodes reversed, so a forced
pin went to minus the supply and a forced code read as zero. The ac bench
then gave 9.8 MHz at what was taken for mid-scale trim. The sources now add
to the logic's level.

Stop pulse at the end of calibration
------------------------------------

At ff_cold the detect bench counted 2 stop pulses. The trim leaves the
comparator within half an LSB of its trip point, and the logic raised done
and loaded the threshold on the same clock edge. The threshold DAC's switching
glitch fired the comparator for a few hundred picoseconds just after done
rose. The logic now loads the threshold together with dropping cal, one cycle
ahead of done, and the detect bench at ff_cold counts one pulse.

Post-amplifier gain of 8
------------------------

The first post-amplifier gave a gain of 8 instead of 14 (``postamp_ac``, tt).
The input devices' sources sit above the bulk, so body effect scales the
degeneration by about 1.35. Both degeneration resistors were cut by about a
third.

Comparator common mode following the supply
-------------------------------------------

With stage 2 loaded to vdd, the post-amplifier's output common mode moved
0.36 V over the supply range (``postamp_ac`` at the four corners), as wide as the comparator's whole input window.
The stage-2 loads now go to a Thevenin point near 0.3 vdd, with pfet sources
carrying most of the load current.

Post-amplifier tail noise and mirror ratio
------------------------------------------

The stage-1 tails made large 1/f noise and were lengthened to 4 um, while the
bias diode stayed at 2 um, which shifted the mirror ratio and dropped the mid
common mode by 120 mV. Every mirror in the block is now 4 um long. Denser
tails then left saturation at ss_cold, so two thirds of the stage-1 current
moved into resistors to vss instead, which took the noise from 20 to
17.5 nV/rtHz (``postamp_noise``, tt). That made the mid common mode follow the input common mode, so
the current sinks were cut to 30 uA to keep stage 2's tails saturated.

Post-amplifier offset from the pfet sources
-------------------------------------------

The stage-2 pfet sources at 1 um length gave about 20 mV of output offset
sigma, because their 180 uA flows straight into the loads. At 4 um the offset
fell to 17 mV. Both figures come from a 12-sample mismatch run of the
post-amplifier at ss_cold whose deck was not kept.

Trim reach short at ss_hot
--------------------------

One of the 40 mismatch samples reached only 148.4 mV with the trim DAC at
ss_hot (``offset``, offset_range). The trim DAC's reference diode went from 93
to 86 unit fingers, which raises the unit current by 8 %, and the worst sample
now reaches 167 mV.

Bias outputs low at ss_cold
---------------------------

The bias tree's outputs were 4 to 5 % low at ss_cold (``bias_dc``). A long
pfet needs 1.24 V of source-gate voltage there, so the nfet copy that feeds
the pfet diode sat near triode. The nfet reference and copy were lengthened
to 8 um and the pfets widened, and the worst error is now 2.6 %.

Comparator output stage in triode at ss_cold
--------------------------------------------

Stage 3's output common mode, vdd less 0.25 V, left no room for the pfet
diodes of the differential-to-CMOS stage at 1.62 V and -40 C. Stage 3 now
drops 0.48 V in an 8 kOhm load, and the diodes use 0.15 um pfets for their
lower threshold.

Comparator trip point and gain at ff_cold
-----------------------------------------

At ff_cold the comparator tripped at -0.23 mV (``comparator_dc``) and -1 mV left its output at 8 %
of the supply, from channel-length modulation in the short pfet mirror. The
nfet mirror was lengthened to 1 um and the inverter sized so that its
threshold sits near the diode voltage. The trip point is now within 0.1 mV at
every corner. At the fast, hot, 1.62 V crossing the gain of the three stages
fell to 30 (``comparator_ac`` at that crossing, run outside the lock's corners), and the first two stages' loads went from 5 to 6 kOhm.

Vote noise
----------

The comparator-input noise while cal is high must stay at or below 1.5 mV,
so that eight votes resolve half an LSB. Five attempts are recorded, each
from the ``noise`` bench (cal_noise_mv) at the four corners.

1. First cut, Ccal band near 2 MHz: 1.94 mV at tt, 2.82 mV at ss_cold. The
   thermal noise of both Rf within the band gave about 1.4 mV at tt. At the
   cap corners, the TIA core's bias and reference noise moved the input
   common mode, and the mismatch between the bench's 3.5 pF APD and pad and
   the MIM dummy turned that into differential current.
2. Rs doubled to 6.6 kOhm for a 1 MHz band, with stage 1's band-limit
   capacitance cut to keep the channel bandwidth centred (13.3 to 17.3 MHz):
   1.59 mV at tt, 1.98 mV at ss_cold.
3. The TIA core's reference diode and pfet mirror made long, the tail fed
   from its own short diode, and vref and the pfet gate line filtered at
   time constants of at most 150 ns: 1.51 to 1.59 mV over the four corners.
   The channel noise also fell, to 4.3 to 5.6 nA.

With a perfectly matched dummy the figure still reads 1.59 mV at tt. The
start-up repair (vref partly unfiltered, Cvref cut to 1.8 pF) and the smaller
stage-1 load capacitors that recentred the bandwidth after the Ccal bottom
plates were added later raised the figure to 1.59 to 1.67 mV (``noise`` at the
four corners).

A breakdown of the .noise run with cal high at tt (each device's integrated
contribution) put 38 % of the noise power in the two Rf, about 5 % in the rest
of the TIA and Rs, and about 45 % in the post-amplifier stages and the trim
DAC after Ccal, most of it between 3 and 50 MHz.

4. Ccal doubled to 46 pF a side, with the stage-1 input pair cut from 300 to
   240 um to keep the band centred: 1.28 to 1.40 mV, but ``startup`` then read
   2.97 us at ss_cold and 2.77 us at ss_hot against 2.0 us, because the
   comparator input follows Ccal's slower recovery from the TIA's wake-up.
   Raising cal from reset, raising it after the wake-up, holding code 32
   through the start wait and a pfet pass gate that joins the two bottom
   plates instead of grounding them each left the settling at or above
   2.55 us. The pass gate barely conducts at 1.62 V and ss_cold with its
   channel near 1.0 V. This change was not kept.
5. The post-amplifier narrowed after Ccal while cal is high. A 0.8 pF MIM
   capacitor from each stage-2 output to ground through an nfet switch moves
   the stage-2 pole from 35 to 15 MHz at tt (from 27.5 to 11.9 MHz at ss_hot,
   13.4 ns, inside the 15 ns that the trim path may take). That alone gave
   1.39 to 1.46 mV over the four corners (``noise``), but 1.52 mV at the
   crossing of typical transistors with high passives (``make crossings``).
   The same capacitor and switch on each stage-1 load add a mid pole of
   10.2 ns at ss_hot, and the figure is now 1.33 to 1.39 mV at the four
   corners and at most 1.45 mV at the crossings. At the first vote, 100 ns
   after a step from code 32 to 0, the comparator input is within 0.84 to
   1.30 mV of its final value over the corners, against 0.86 to 0.88 mV
   without the filters (``idac6_step`` block bench with cal high). ``startup`` is unchanged
   (1.89 us at ss_cold), and because the bottom plates float while cal is
   low, the channel bandwidth moved by under 1 %.

TIA tail current after the bias change
--------------------------------------

A long reference diode (4 um) mirrored straight into the 0.5 um tail cut the
tail from 1.6 to 0.33 mA (operating point of the ``noise`` deck, tt), because the threshold voltage depends on length.
The tail now takes its gate from its own 0.5 um diode, fed 40 uA by a pfet
copy, with its width trimmed for the tail's low drain voltage. The first
filter on vref and on the pfet gate line held 173 ns at ss_hot (from the
node impedance and capacitance at the ``noise`` deck's operating point), so both were
cut to stay under 150 ns.

Calibration votes during power-up
---------------------------------

With no input current, the transient trim missed 4 mV on 5 of 12 mismatch
samples at ss_cold and ss_hot. At the slow corners the bias reaches the TIA
core only at the end of the 1 us supply ramp. vref then charged its 7.3 pF
from 20 uA behind the pfet gate filter, so for about 1 us the common-mode
loop saw an input common mode far above vref, pulled the TIA outputs to
0.1 V and dragged the inputs down through Rf. Their recovery, through the
dummy's capacitance mismatch at the cap corners, became a differential
transient that Ccal held with its 200 ns time constant through the b5 trial.
Cal rising while the Ccal bottom plates had floated up with the inputs added
a common-mode step on the stage-1 inputs.

The ``startup`` bench (code zero, cal raised as the logic raises it) measures
when the comparator input settles to a tenth of the trim LSB after the ramp.
The first cut settled 2.54 us after the ramp at ss_cold and 2.44 us at ss_hot,
against 1.2 us before the first vote. The attempts, each on nominal devices
at both slow corners, with the vote noise of the ``noise`` bench:

1. Cvref cut to 0.8 pF: 1.95 and 1.87 us, vote noise 1.56 mV at ss_cold
   against 1.52 mV. The loop still woke before vref.
2. The replica current fed wholly from the unfiltered pfet gate line, so
   that vref leads the common-mode feed: 1.38 and 1.52 us, but vote noise
   1.69 and 1.74 mV from the bias chain's current noise on vref.
3. Cal held high from reset, so that Ccal charges with the supply ramp: 1.67
   and 1.72 us with attempt 2's core, because Ccal then integrates the TIA's
   own wake-up transient.

A fixed share of the stage-2 tail (so the differential loop stays alive while
the common-mode loop is railed), a second filter that delays the common-mode
feed, and a stronger pull-down on the pfet gate line each left the settling
at or above 1.8 us. The fix takes half of the replica current from the
unfiltered line and gives vref one 1.8 pF MIM unit (1.86 and 1.76 us, vote
noise 1.57 and 1.64 mV), and lengthens the start wait from 8 to 16 cycles,
so the first vote samples the comparator 2.0 us after reset release and
calibration ends 9.63 us after it. The counters were widened with it (design
review R7). With the later post-amplifier change below and the drawn core,
``startup`` reads 1.88 us at ss_cold and ``trim_mismatch`` holds every one of
40 samples at each slow corner within 3.07 mV.

Bandwidth after the Ccal bottom plates
--------------------------------------

The estimated 162 fF from each Ccal bottom plate to substrate lowered the
channel bandwidth from 13.3 to 12.6 MHz at ss_hot and from 15.4 to 14.5 MHz
at tt (``ac``), because with cal low the plate loads the Rs pole through
Ccal. Stage 1's load capacitors were cut from 0.23 pF to 85 fF, which gave
13.1 MHz at ss_hot and 17.0 MHz at ff_cold. The post-amplifier noise that they
filtered raised the vote noise by about 0.03 mV.

Model bandwidth with a plain pole pair
--------------------------------------

The first fit gave the TIA one pole pair and fitted stage 1's two poles to the
cal-low and cal-high responses at once. The model's bandwidth then lay 9.3 %
below the transistors' at tt (13.9 against 15.3 MHz, ``model``), although the
product of the measured block responses matched the channel within 0.02 MHz.
The TIA's transimpedance rises 1.7 % between 1 and 16 MHz before it rolls
off, which a pole pair cannot follow, and the joint fit traded the cal-low
response for the cal-high one, whose switch adds a zero. The TIA now has a
pole-zero doublet ahead of its pole pair, stage 1 is fitted to cal low alone
and the cal pole afterwards, and every fit stops at 60 MHz. The error is
0.28 to 2.36 % over the corners.

Transient stalls with trrandom vote noise
-----------------------------------------

The first model sample of the residual record, with a trrandom source on the
comparator's noise input, stopped advancing at a clock edge (6.025 us) and
ran for 11 minutes. The same deck without the noise ran in 0.2 s, and so did
one with 0.1 mV of noise once the transient had a maximum step. The cause
inside the solver was not traced. The model deck that the logic bench and the
record share now runs with a maximum step of 1 ns, about 0.3 s a sample.

Trim weights taken far from balance
-----------------------------------

The first 200-sample record put 11 samples at ss_cold and 17 at ss_hot
beyond 4 mV, the worst at -9.8 mV, nearly all at code 31 with the half unit.
The model's trim weights were each stepped up from code zero, where the
comparator input sits near -177 mV and stage 2 compresses. At ss_hot their
sum fell 3.9 mV short of code 31 with the half unit measured directly, which
opened a gap at mid-scale that the transistors do not have. Drawing each
weight on its own spread widened it further, because the shared reference
moves all the weights together. The model bench now steps the lower bits,
the half unit and the quarter unit up from code 32, sets b5 from the measured
step between code 31 with the half unit and code 32, and the record draws the
weights jointly with their covariance over the 40 samples.

Residual one-sided after the search
-----------------------------------

With the weights mended, the search alone still left 2 of 200 model samples
at ss_cold and 8 at ss_hot beyond 4 mV (``make record``, search_mv column of
``results/residual_offset.txt``). The keep rule leaves the comparator input
between minus half an LSB and zero, so a vote error on b0 or the half unit
adds to a residual that is already up to 2.7 mV. The trim DAC gained a
quarter unit (two half-unit sinks stacked, because the kit's nfet bins end
short of 32 um), which the logic raises when the last trial ends, as design
review R2 proposed. The record then has no sample beyond 4 mV at either
corner (worst -3.57 mV at ss_hot), and ``trim_search`` at ss_hot reads at
most 1.38 mV over its 40 samples, against 2.86 mV before. Over the three
record runs made while its deck changed, each with its own noise draws, the
search alone left 1 to 9 samples beyond 4 mV at each corner and the centred
result none. The figures above are from the last of them.

Model stall with switched stage poles
-------------------------------------

With the vote filters in the model written as a cal-dependent time constant
on the mid and cmp nodes (tau times ddt), the first residual record at
ss_cold ran for over 25 minutes: samples crawled through the supply ramp in
steps near 0.1 ps, and one wrote 7 million points. The same deck with the
earlier model ran in 0.3 s. Each stage now has a wide and a narrow node with
constant time constants, both driven by the same input, and cal blends their
outputs algebraically. The stalled sample then ran in 0.4 s, and the record
took 7 minutes.

Start-up margin
---------------

startup_comparator read 1.89 us against 2.0 us at ss_cold, and calibration
ended 9.63 us after reset release against 10 us. Calibration takes 97 cycles,
and only the 16-cycle start wait can shrink: 10 % of margin needs at most 9
cycles of it, so the comparator input would have to settle within about
1.2 us of the ramp's end instead of 2.0 us. Each attempt below ran the
``startup`` bench at ss_cold (``signoff sim``) before the other blocks were
drawn, with their schematics, and with the extracted TIA core unless it
says otherwise.

1. The post-amplifier's bias lines charged slowly: its 10 uA diode drives
   about 20 pF of tail gates, and the pfet reference slews the Mpsrc gates
   with 20 uA. With four times the current in both (ib_post 40 uA, Mpref
   80 uA) the comparator common mode was up 0.6 us sooner, but the input
   settled at 1.91 us, because Ccal still held a differential kick from the
   TIA's power-up through its 150 to 190 ns time constant.
2. Rpbf in the TIA core cut from 67 to 22 kOhm, so that vref and the
   common-mode feed follow the bias line faster, run on the core's
   schematic: the TIA output common mode settled in 0.81 us instead of
   1.08 us, but the comparator input in 1.89 us against 1.87 us, and vote
   noise rose from 1.39 to 1.40 mV at ss_hot.
3. With attempt 2's core, cal raised from reset so that Ccal charges with the
   ramp, and the Ccal bottom plates joined to each other instead of to vss,
   grounded only for the first 200, 300 or 500 ns after the ramp, so that
   cal makes no common-mode step: 1.86, 1.88 and 1.89 us. In every variant
   the TIA's power-up transient (outputs down to 0.1 V near 1.2 us, and
   450 mV differential when the plates were released) lands on Ccal, which
   then sets the settling.

A switch across Rs during the start wait would bypass Ccal's time constant,
but it sits at about 1.0 V, where a transmission gate of 10 um devices
measured 30 kOhm at ss_cold and 1.62 V. None of the three was kept.

With all five blocks drawn, ``startup`` read 1.97 us at ss_cold and 1.90 us
at ss_hot. Probing that run showed the order of events. At the slow corners
the TIA core's bias forms only in the last tenth of the ramp, because two
pfet gate drops must fit under the supply. vref, half of whose current came
through the pbf filter, was still at 0.1 V when the ramp ended and took
another 300 ns to rise. The common-mode loop woke first, pulled the TIA
outputs to 0.2 V and moved the inputs by 0.1 to 0.2 V. At the cap corners the
dummy's MIM is 0.38 pF off the bench's 3.5 pF, so that movement left a
differential transient, and Ccal held it.

The fix feeds the whole replica current (Mrefsrc_0 and Mrefsrc_1) from the
unfiltered pbias line, and Rpbf now filters only the common-mode feed. The
first cut tried the same feed and dropped it for its vote noise (Calibration
votes during power-up, attempt 2). The vote filters added to the
post-amplifier since then leave room for it. On the extracted blocks
(``signoff sim``, ``startup`` and ``noise`` at each corner),
startup_comparator reads 1.35, 1.68, 1.70 and 1.27 us at tt, ss_cold, ss_hot
and ff_cold, which keeps 15 % of the 2.0 us limit. The price is vote noise,
1.39 to 1.44 mV at ss_hot, and input noise, 5.74 to 5.92 nA at ff_cold. In
the 200-sample record (``make record``) one model sample at each slow corner
then ended beyond 4 mV after a wrong vote, against none before.

Other variants of the core traded start-up against vote noise in the same way
(``startup`` and ``noise`` at both slow corners, extracted blocks):

- Cvref removed or cut to 0.45 pF, Cvcas removed and Rpbf at 6.7 kOhm:
  1.58 to 1.70 us, but 1.46 to 1.48 mV of vote noise at ss_hot.
- The new feed with Cvref at 2.7 or 3.6 pF: 1.40 to 1.42 mV, but 1.81 to
  1.98 us.
- The new feed with Rpbf at 22 kOhm: 1.92 and 1.93 us, because the
  common-mode loop then wakes sooner.
- A source follower that charges vref to about 0.65 V during the ramp and
  turns itself off once vref is up (three small devices, schematic core):
  0.06 us sooner, because the loop still wakes while the inputs stand above
  vref. It was not kept.

calibration_time still keeps only 3.7 % of its limit. A tenth of the limit
needs the start wait cut from 16 to 9 cycles, so the channel would have to
settle within about 1.2 us of the ramp's end. A fourth attempt looked at what
holds the settling at 1.7 us, with the fixed core and the extracted blocks at
ss_cold (``startup`` deck with the drive of cal or the code changed, and
more nodes saved):

- With cal held low throughout, so that Ccal takes no part, the comparator
  input still settles 1.56 us after the ramp. The post-amplifier's stage-2
  sources come up only about 0.9 us after the ramp, because their 20 pF gate
  line charges from 20 uA.
- Raising cal 175, 375 or 575 ns later than the logic does gave 1.70, 1.83
  and 2.01 us, against 1.73 us with the logic's timing in the same runs. The Ccal bottom plates float up with the inputs
  while cal is low, so cal's edge steps both stage-1 inputs down by about
  0.9 V, and their recovery through Rs and Ccal (150 to 190 ns) takes about a
  microsecond.
- Raising cal from reset, so that Ccal charges with the ramp and cal makes
  no step, gave 1.82 us. The dummy's extra 0.38 pF then returns its charge
  through Rf while Ccal is connected, and Ccal holds the differential kick.
- Holding the start-wait code at 32 instead of zero gave 1.70 us.

Reaching 1.2 us would need both a faster post-amplifier bias and a cal edge
with no step on Ccal, which in turn needs Ccal charged to the stage-1 common
mode before the TIA's wake-up without being connected through it.

That figure was stricter than the search needs. What decides a trial is the
fifth of its eight votes, since five must agree, and with a 9-cycle wait the
first vote samples the comparator 13 cycles after reset release (1.33 us)
and the fifth 1.73 us after it. A fifth attempt ran the 40 dies of
``trim_mismatch`` at both slow corners (``signoff sim``, extracted blocks)
with the start wait cut to 9 cycles and nothing else changed: calibration
ended at 8.93 us and every die stayed within 4 mV, but at ss_hot die 19's
MSB votes read 3.77, 2.27, 1.23, 0.53, 0.06, -0.25, -0.46 and -0.60 mV against
a settled -0.85 mV. Five of them lay on the wrong side, so the search dropped
b5 and the die ended at 3.14 mV instead of -0.27 mV. The drift at the fifth
vote, about 0.9 mV, was still the TIA's power-up transient held in Ccal.

The ``startup`` deck with code 32 from the start and more nodes saved, run
with a schematic post-amplifier beside the other extracted blocks, showed
that most of that drift was the fin difference decaying through Rs and Ccal.
Shorting Rs through the start wait took it away, but the switch had to
conduct at 1.62 V with both its sides near 1 V. A 1.8 V transmission gate
measured 15 kOhm there at ss_cold (62 kOhm at 0.93 V) and cut the first
vote's error at ss_cold only from 2.99 to 1.13 mV, with a 20 um pfet and an
8 um nfet. A native nfet_03v3_nvt, whose threshold is near zero, measured
0.25 kOhm at 10 by 0.5 um, and the first vote's error fell to 0.54 mV at
ss_cold and 0.09 mV at ss_hot. At that size Ccal loaded the TIA outputs almost
directly, and the TIA rang at about 5 MHz through the wait at the slow
corners (34 mV falling to 6 mV over 0.25 us at ss_hot). At 2 by 0.5 um the
gate measures 1.2 to 1.3 kOhm, Ccal follows the TIA with about 40 ns, the
ringing is damped within one cycle, and the first vote's error stays at
0.59 mV at ss_cold and 0.44 mV at ss_hot.

The fix adds a logic output, bypass, high from the cycle that raises cal to
the cycle that sets trim5, and one native nfet of 2 by 0.5 um across each
Rs, gated by it, and cuts the start wait to 9 cycles. Calibration now ends
at 8.93 us, 10.7 % inside the limit. In the ``make signoff`` run of
2026-12-23 startup_comparator reads 1.32, 1.44, 1.50 and 1.26 us at tt,
ss_cold, ss_hot and ff_cold. On the 40 dies at each slow corner the
comparator input moves by at most 0.08 mV from the fifth MSB vote to the
last (msb_drift_mv, which trim_mismatch now prints, ``make dies`` records in
``results/die_residuals.txt`` and the row msb_drift_samples holds to
0.25 mV). Read from the trim data of the fifth attempt, the same figure was
0.94 mV at ss_hot without the bypass. A copy of the project with the bypass
pin wired to vss in the channel, run once through signoff's faults check,
failed that row at 0.77 mV (46 of the 80 dies beyond 0.25 mV). That fault is
not a [[fault]] entry of CI: it reruns the 80 trim runs, which took the
faults check from under a minute to 21 minutes and CI past its 30 minutes.
The residual stays within 1.62 mV at
ss_cold and 1.50 mV at ss_hot. The bandwidth at ss_hot reads 13.26 MHz,
against 13.3 MHz before, and noise and vote noise moved by less than 0.01 nA
and 0.01 mV. Adding the bypass devices shifted the mismatch draws, so these
dies are not those of the runs above.
With its gate at zero the native device conducts again where an input falls
below about 0.4 V (1.2 MOhm at 0.4 V and 24 kOhm at 0.2 V, ff, 85 C), which
happens only in overload while Ccal floats; overload_recovery stays below
0.001 mV.

Bandwidth after drawing
-----------------------

The first drawn post-amplifier lowered the channel bandwidth to 10.4 MHz at
ss_hot and 13.3 MHz at ff_cold (``ac``, all five blocks extracted), against
13.2 and 17.0 MHz with estimated wire loads. The ``ac`` bench probed at each
node showed the loss at the Rs pole: the extracted fin nodes carried about
0.44 pF more than the schematic, from the Ccal bottom plates to substrate
(206 fF a side against 162 fF estimated), coupling between the p and n
columns of the array, and the channel tracks. Tracks 0.6 um apart also
coupled mid_n to outp by 25 fF, a Miller capacitance across stage 2.

The tracks were spaced 1 um apart, with no stage output beside its own
gate track, and stage 2's resistors moved over stage 2 (10.9 MHz). Cmid was
removed and Cout shortened from 4.5 to 1 um, since the wiring now gives
their capacitance (12.1 MHz). Ccal grew from 16 to 20 units a side with Rs
cut from 6.3 to 5.0 kOhm, which keeps the cal band and shortens the Rs pole
for the parts of the fin capacitance that do not scale with Ccal: 13.4 MHz
at ss_hot and 17.3 MHz at ff_cold.

Identical cells not placed
--------------------------

The first post-amplifier script drew 20 of its 32 MIM units. The kit's
generator drops a new cell at the box, and Magic refused to place an
identical unit on a copy that had not yet been moved away. Every generator
call now starts from a reset box.

Metal 5 contacts without a cut
------------------------------

LVS found the n columns of Ccal unconnected to fin_n. The via4 squares were
drawn at the 0.8 um cut size, but Magic's via4 type includes its surround
and is at least 1.18 um wide, so no cut was written. They are now 1.18 um.

Crossings on the merged netlists
--------------------------------

The first ``make crossings`` after drawing stopped at ``postamp_ac``. The
block bench reads the tail and source nodes by their schematic names, and
the merged extractions that the channel rows simulate name only the ports
and a few labelled nets. ``benches/crossings.py`` now leaves the merged
netlists out and lets signoff extract each block itself, which keeps the
schematic's net names. The whole run then took about 2 minutes.

Second stop pulse from large echoes
-----------------------------------

From 100 uA at tt, with all five blocks extracted, an echo fired a second
stop pulse 100 to 570 ns after the first. The echo drives the input pair's
source high and shuts Mcmsense off, so the common-mode loop gives Mtail2 its
whole feed, several times its idle current. The low TIA output then passed
all it could through its load, the high output had to carry the rest and
fell too, stage 2 lost its differential gain, and the outputs recovered
unequally. At 1 mA the input also reached 3.23 V.

The first fix limited the loop's feed to 1.45 to 1.9 times the idle tail
current, with a resistor from the supply so that the limit followed the
loads, a fixed pfet part, and a switch that held the feed off until vref
was up. It gave one pulse at the four locked corners (``echoes``, schematic
blocks), but the loop's gain falls with its reach, and its unity-gain
frequency dropped from 10 to 15 MHz to 1.7 to 3.7 MHz. At ff, 1.62 V and
85 C a 20 uA echo then fired twice: the input common mode returned with
about 90 ns, and the dummy's MIM, below the bench's 3.5 pF at the low cap
corner, turned its slope into a 70 mV lobe at the comparator. A ratio near
2.5 cured that corner but brought the second pulse back at tt and ff_cold.

The fix keeps the common-mode loop as it was and adds a floor follower on
each TIA output, biased by a replica 0.19 V under vref. The low output stops
there and the follower supplies the excess tail current, so the high output
stays up. A pfet clamp on each input, biased from one replica finger at the
supply, holds the input near vdd + 0.1 V. Every echo from 200 nA to 1 mA
now gives one pulse at the four corners and at ff, 85 C with either supply
(``echoes``).

Clamp wells too close
---------------------

The first TIA core layout with the clamps failed DRC (nwell.2a): the clamp
replica and the floor replica's pfet source stood 0.6 um apart, in separate
wells on the same net. Mflsrc now stands 1.9 um away.

Replica source on the substrate only
------------------------------------

LVS reported that Mflbase's source reached vss only through the substrate.
Its guard ring is now tied to the vss rail by a metal 3 riser.

Start-up bypass from 1.8 V devices
----------------------------------

The native bypass had to go, because the specification names only
nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. With the inputs near
1 V at 1.62 V, an nfet from the supply hardly conducts, and a 10 um pfet
with its well on vdd measured 100 kOhm at ss_cold. With its well tied to its
TIA input it measured 12.8 kOhm, so each switch is now a 20 um pfet in its
own well with an inverter on its gate: 6.4 kOhm at ss_cold and 0.8 kOhm at
ss_hot. With Rs in parallel that brings the Rs Ccal time constant to 20 to
100 ns through the start wait. The comparator input still settles within
1.54 us (ss_hot) and the settling left at the b5 decision is at most
0.074 mV on the 40 dies at each slow corner (``startup``,
``trim_mismatch``).

Supply step through the drawn blocks
------------------------------------

A step of the supply by 0.18 V in 10 ns, idle after calibration, moved the
comparator input by 11.2 mV at tt with all five blocks extracted, against
4.3 mV with all five as schematics (``supply_step``). No stop fired. A
matching idle DAC on cmp_n (4.0 mV on schematics), the threshold DAC's outn
on a quiet supply (12.2 mV with the DACs extracted) and a capacitor that
balances Cc's bottom-plate load on outp (11.1 mV) did not find the path.

Two paths were then found, by extracting one block at a time into a channel
of schematics (``supply_step`` at tt) and by AC runs from the supply to the
TIA outputs with the APD model replaced by a MIM equal to the dummy, which
leaves only the blocks' own asymmetry.

- In the TIA core, inn coupled 0.84 fF more than inp to the supply and to
  clq, mostly where inn's riser crossed Mcln's gates and where its strap
  faced Cclq's bottom plate. A supply step reaches the outputs through such
  a difference as dC/Cf times the step. The clamps' input straps now lie on
  the side away from Cclq and inn rises beside Mcln, which leaves 0.04 fF.
  The core's supply gain to its differential output at 10 MHz fell from 4.1
  to 1.4 mV/V (tt), and with the rest as schematics the step moved the
  comparator input 3.6 mV against 10.2 mV.
- In the DACs, the bit drivers ran from vdd, so the gates of the on switches
  followed the step, their sources followed the gates, and the charge of
  each sink drain's wiring capacitance left the output current. In the
  threshold DAC, on cmp_p alone, that moved the comparator input by 6 to 7 mV
  on the edge, and on schematics the same mechanism made most of the 4.3 mV.
  The drivers now run from vdrv, fed through Rdrv (25 kOhm) and held by Cdrv
  (1.7 pF of gate). They draw no static current, so vdrv sits at vdd and
  follows a step with a 43 ns time constant. With the DAC extracted and the
  rest as schematics the step moved the comparator input 1.6 mV against
  10.1 mV. The b5 settling at the first vote did not move (0.058 mV at
  ss_cold, ``trim`` on schematics).

With all five blocks extracted the step now moves the comparator input by
3.1 mV at tt, against 11.2 mV before (``make signoff`` of 2026-12-23).

At ss_cold, ss_hot and ff_cold the step goes towards 1.8 V from 1.62 V or
1.98 V, and it moves the comparator input by 196 to 246 mV, with one
or two false stop pulses. The release before these changes did the same on
schematics. Here the TIA inputs' common mode moves by 0.05 V/V at 10 MHz
along two paths of about equal size. The outputs' common mode follows the
supply through the load resistors, about 1 V/V at 10 MHz, beyond the
common-mode loop's reach, and reaches the inputs through Rf and Cf; and
vref moves by 0.05 V/V. The dummy's MIM is 11.5 % off the bench's fixed APD
and pad at those cap corners, so the inputs' common-mode move becomes a
differential one of 0.15 mV, which the TIA amplifies by its noise gain. With
the APD model scaled by the MIM's corner the move at ss_cold falls to 45 mV
with no stop (schematic). Three trials on the common-mode path:

1. A resistor of 37 kOhm from vdd into cmgate, with Mcmfeed cut to 11
   fingers, so that Mtail2's current follows the supply: 185 mV at ss_cold
   against 272 mV, still one stop (channel on schematics).
2. vref held by an ideal 100 pF: 142 mV at the post-amplifier against
   182 mV (TIA and post-amplifier block run, ss_cold).
3. An ideal transconductance of 0.5 to 0.8 mS from the supply into the
   second stage's tail: the outputs' common mode at 10 MHz still followed
   the supply by 0.26 to 0.49 V/V, and the differential output fell from
   144 to 60 mV/V (ss_cold).

Staying under the threshold would need the inputs' common mode about ten
times quieter on both paths, which takes a regulated supply for the TIA or
an output stage whose loads do not return to the supply. Both supply-step
rows stay pending.

A done output that never rose
-----------------------------

In one clean-clone CI run, the detect bench at ss_hot, mismatch sample 1, saw
done stay at 0 V for the whole run, and a later ``make all`` did the same at
tt, sample 26. The comparator's stop edges and the comparator input matched a
passing run of the same deck to the last digit, and the logic had loaded the
threshold, which it does one cycle before done rises. Only the co-simulated
done output stayed low.

The same deck passed or failed depending on its folder's path and on the
length of its save lines, while repeated runs in one folder always agreed,
so the runs read memory that the deck's layout had set. Two faults were
found. The shim that ``vlnggen`` compiles into the logic's shared library
holds the ``VerilatedContext`` in a ``std::unique_ptr`` that is freed when
its set-up function returns, so every ``eval`` of the model reads freed
memory. The Makefile now builds the library from a copy of the installed
shim in which the context lives as long as the model, and checks that the
copy is the one compiled.

That alone did not end it. In the next ``make signoff``, two of the 80 detect
runs (ss_cold, samples 13 and 20) lost done again. A log of the shim's steps
showed that the model raised done and handed it to ngspice at 9.926 us, and
that ngspice never placed a time point at the output's event. Re-sending the
output over the next 2 ns did not bring it back. valgrind reported
conditional jumps on uninitialised values inside ngspice's digital code
models (``digital.cm``). The Makefile therefore sets ``MALLOC_PERTURB_``,
so that glibc fills new and freed heap memory with a fixed pattern. With it
the deck of sample 13 raised done in its own folder and in four copies run
at four different patterns. Without it the deck failed in its own folder and
in the one copy that was also run that way. The ``make signoff`` run that followed, with the pattern set, raised done
in all 80 detect runs.

A DRC run that crashed under the malloc fill
--------------------------------------------

With ``MALLOC_PERTURB_=165`` exported for every run, a clean-clone CI run
failed: Magic's DRC of the TIA core exited with signal 11 after reading the
GDS. In the work tree the same script passed 16 times, with and without the
variable. Run with a bare environment (``env -i`` with only ``HOME``,
``PATH``, ``PDK_ROOT`` and ``PDK``), it crashed three times in three with the
pattern 165 and passed without the variable and with the patterns 1, 42 and
200. gdb placed the crash in Magic's ``DBSrPaintArea``, called from
``drcTile`` during ``drc catchup``: Magic's DRC reads memory that the fill
pattern changes, and the environment's size moves the heap enough to decide
whether it lands there. The fix is to give the pattern only to the runs that
need it. The Makefile now sets it on the channel's configuration, which
simulates the logic through ``d_cosim`` and runs no Magic, and on ``make``,
``make sim`` and ``make record``; the logic bench sets it for its own ngspice
runs. Every Magic run and every block configuration runs with the variable
removed.

Drawn rails that starved the TIA's tail
---------------------------------------

With Magic's resistance extraction of the drawn TIA core (the rails bench,
TIA with its feedback network and the post-amplifier's schematic as load),
the core drew 1.86 mA against the schematic's 2.45 mA at tt, and its
closed-loop bandwidth fell from 34.7 to 26.6 MHz. The 1.6 mA tail left its
sources through the top bar of its guard ring, a 0.23 um metal 1 line some
30 um long, one via1 and one via2 cut: about 24 Ohm, and 1.6 mA across it
lifts the tail's sources by tens of millivolts against Mtref, whose source
sat on the rail. Mtail2 went the same way, and each load resistor took its
0.75 mA through a single via1 cut at its lower head.

The tail's sources now leave on a metal 2 strap over the fingers' lower
half and four 1.2 um metal 3 drops to a rail with metal 3 over its metal 2;
Mtail2 has a source strap of its own into a 1.5 um metal 3 spine; each load
lands on via1 rows and paired via2 cuts; and Mtref takes its source from
the middle of the tail's strap on metal 4 with via arrays at both ends.
With the strap alone the current came to 2.489 mA at tt, 1.7 % above the
schematic: the rail rose about 5 mV under the tail but Mtref's source, on
the rail beyond the last drop, rose further. The first metal 4 line to
Mtref, on single cuts, left Mtref's source 1.2 mV above the tail's (2.483
mA, 1.4 %); with via arrays the core draws 2.465 mA (0.7 %) and its
bandwidth is 34.63 MHz (0.1 %) at tt.

An offset from the post-amplifier's rails
-----------------------------------------

The post-amplifier's output offset with nominal devices was +29.3 mV at tt
with its wire resistance extracted. Its tails hung on a 0.23 um metal 1 line
fed from its far end, the ground ran through a 0.3 by 165 um strip and vdd
reached the pfet row through one via1. A vss trunk of 12 um of metal 3 now
runs beside the Ccal array, the tail row's vss line has a via row into a
metal 3 strap, the top vss rail has metal 3 over it, and vdd reaches the
pfet row through five metal 3 feeds on via rows: +3.29 mV. What was left
came from stage 1's DC currents running along the 0.32 um channel tracks,
where each side's path differs in length. Metal 4 lines from RL1a and RL1b
to their drains and from Rt1b to src1n overshot to -5.55 mV, because the
two sides' source straps were tapped unequally far from their units; a
second source tap a side brought it to -4.35 mV. Without the two mid lines
the offset is -1.19 mV at tt: the drop along mid_n's longer track then
cancels most of what the two sides' source and load paths still differ by.
That figure rests on two small drops that cancel, not on mirrored paths; the
stage-1 cells and their resistors are not placed about one axis.

