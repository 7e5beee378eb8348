Design failures
===============

Each entry is a failure met while building the modulator, with its cause and
the fix that went in.

OTA gain short of the row with plain NMOS loads
-----------------------------------------------

The first OTA cut reached 59.8 dB of DC gain at typical, under the 60 dB row.
The cause is the low early voltage of the lv NMOS, only 1 to 2 V even at
L = 6 um, which sets the first-stage output resistance. Every NMOS mirror is
now a self-cascoded stack, a W/1 um device over a W/8 um device 16 times
weaker, which leaves about 0.1 V across the bottom device and raised the gain
to 70.5 to 71.2 dB over the three corners.

CMFB loop of the wrong sign
---------------------------

Driving the first-stage loads from the CMFB control node closed the common-mode
loop with positive feedback. The control node now sets the tail current through
an NMOS mirror into the tail's PMOS diode, which inverts the sense, and the CM
loop shows 62 to 70 degrees of margin.

Loop run stopped with a time step too small at VREFP
----------------------------------------------------

The first full loop runs stopped at a falling CLK edge, 0.15 to 0.79 ms into
the run, with ngspice reporting "timestep too small" at the VREFP node. That
node had only switch junctions on it behind the bench's 100 Ohm, and the DAC
and CMFB switches of both phases act on it within a nanosecond of the edge.
The top level now decouples VREFP, VREFN and VCMI with 1 pF each and carries
the estimated wire load of every pin net, which gives each of these nodes a
real capacitance. Short runs of 29 periods then completed.

Timing bench saw no decision after the first strobe
---------------------------------------------------

The post-processing of the timing bench requires DOUT to change at every
register load after the first, but the comparator's first decision equalled
the register's reset value, so the second load did not change DOUT. The bench
now starts with a positive input, so the first decision is a 1 and every
later one flips.

Summing-node capacitance read through the Miller effect
-------------------------------------------------------

A first cut of the noise bench took Cp from the summing node's impedance at
10 kHz with the outputs grounded. That reads the input pair's drain-gate
capacitance multiplied by the first stage's gain at 10 kHz, 0.83 pF in all,
and put the thermal term at 92 uVrms. The bench now integrates the noise
across each feedback capacitor, which is the charge that is actually sampled,
and takes Cp from the same charge balance in phase 1 (0.115 pF at typical).
