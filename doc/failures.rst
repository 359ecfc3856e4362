Design failures
===============

Each failure met while the first cut was built, with its cause and the fix.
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
a 0.19 V reference in a PMOS pair. Its source-gate voltage of about 1.2 V left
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
