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

Every long transient of the whole modulator stopped sooner or later with
ngspice's "timestep too small", naming VREFP (sometimes VREFN or IBIAS), 1 to
32 ns after a CLK edge. A given deck stopped at the same time on every run,
and any change to the deck or the circuit moved the stop. With the 0.25 ns
breakpoint grid over 8 ns around each CLK edge, the loop ran through at tt,
at fast and in four mismatch samples, but stopped at slow at 141.027 us,
27 ns after a rising CLK edge, with a step of 6.25e-20 s.

The named node is not the cause. VREFP is simply the first unknown in
ngspice's node list that no source holds (the list starts vdda, vddd,
vrefp_src, vrefn_src, vrefp, vrefn, ibias), and with ``set ngdebug`` the same
run reports "node vrefp is nan". The whole solution had gone NaN. Tracing the
Newton iterates of that slow run (scratch decks on the netlists that signoff
writes, schematic) showed the sequence:

#. The step before the stop was 4.75 ns long, from 141.0274 to 141.0321 us,
   and strode across late phase 1 rising, early phase 1 rising and the strobe
   falling (32.5 to 33 ns after the edge at slow). Its Newton iterates went
   up to 10 V past the rails in the comparator's output buffers, but it
   converged after 24 iterations and was then rejected on truncation error.
#. The retry, 0.62 ns long, started from the rejected solution, in which the
   StrongARM was already precharged. Within four iterations the SR latch
   outputs stood at +902 V and -5437 V and an inner node of the DAC register
   at -1540 V. About 60 iterations later the iterate reached 1e12 V, and the
   kit's PSP103 model of xcomp.xmbnp returned a gate current of 1e109 A and
   NaN currents.
#. Every shorter retry started from that NaN iterate, so none could converge
   down to the smallest step.

Two things combine here. The kit's MOS models are compiled Verilog-A (OSDI)
with no junction or voltage limiting, so nothing stops a Newton iterate from
running off. And ngspice's OSDI interface always evaluates at the last
iterate, while its built-in models predict their own voltages from accepted
points when a step is retried. A long step that lands inside a switching
edge is then a gamble: the latches (StrongARM, SR latch, the register's
master and slave) make the Newton matrix nearly singular when they are
started on the wrong side, and one NaN ends the run. In the same slow run
before the stop, every node of the accepted solution stayed within -0.2 V
and VDD + 0.2 V except the register's inner node net3 (1.28 V at 1.08 V),
the SR latch stack node qp (1.42 V) and the top plate of Cs2 on the N side
(-0.30 V at 6 us, in reset), and none of these was in the failing iterates.

The earlier suspects each only moved the stop, which fits a numerical cause.
Without the 55 mOhm series resistor inside every cap_cmim the slow run
stopped at 416.027 us, again 27 ns after an edge. Decoupling VREFP, VREFN
and VCMI, ideal resistors in place of rppd and rhigh, separate CMFB
reference lines, trapezoidal and backward Euler integration, rshunt, gmin,
chgtol, trtol, itl4, newtrunc, KLU and looser tolerances had moved it before.
The 0.25 ns grid itself was not held either: pulse sources lose breakpoints
over a long run, and steps of 2 ns were seen inside the grid.

We count the risk directly as Newton attempts whose iterates go more than
10 V past a rail, for 30 periods after reset (21 periods at slow, where the
run stopped at 306 us):

.. list-table::
   :header-rows: 1

   * - Step control
     - slow
     - fast
     - Newton iterations per period
   * - 0.25 ns breakpoint grid, 8 ns around each edge, 50 ns maximum step
     - 187 (27 above 100 V, then NaN)
     - 33
     - 2957 (fast)
   * - solver pace (below), 500 ns maximum step
     - 0
     - 1 (43 V, recovered)
     - 3412 (slow), 3269 (fast)

The transient benches now include ``benches/clock_pace.inc`` in place of the
grid. Its sine bursts on a capacitor of their own keep the step near 0.13 ns
from 1 ns before each CLK edge to 7 ns after it, and near 0.35 ns on to 37 ns,
which covers the RC-delayed phases at every corner, and near 90 ps for 16 ns
from the reset release. Two breakpoints 2 ns and 1 ns ahead of each burst
stop a quiet step from striding into it. Nothing in the modulator sees the
bursts. Because the quiet part of each phase now needs few points, the loop's
maximum step went from 50 ns to 500 ns.

With it the loop ran all 256 cycles at every corner (schematic, ``signoff
sim signoff/serapha.toml loop``, three loops and one other bench side by
side on 8 cores):

.. list-table::
   :header-rows: 1

   * - Corner
     - mean
     - power
     - loop-filter error
     - wall time
   * - tt
     - 0.242
     - 3.59 uW
     - 0.00027
     - 18.9 min
   * - slow
     - 0.250
     - 3.02 uW
     - 0.00020
     - 18.0 min
   * - fast
     - 0.242
     - 4.53 uW
     - 0.00068
     - 18.3 min

In four fixed-seed mismatch samples at tt (``--samples 4``, four loops side
by side) every run went through, with means of 0.242 to 0.250, power of 3.46
to 3.64 uW and loop-filter errors of 0.00044 to 0.00115, each in 19 min.

The tt run with the old grid took 18.1 min on the same machine under a
heavier load, so the pace costs about what the grid did, and the loop is
still over its 15 minutes. The settling, start-up and timing benches ran
with the pace at slow, tt and fast and met their rows, with the figures
within a few percent of the runs with the grid. The decoupling and the wire loads stay, because
the chip needs them anyway, and the looser abstol and vntol stay as the
sign-off's spice options.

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

Comparator decisions of 1 mV wrong under coarse steps
-----------------------------------------------------

With ngspice's own step control the comparator bench decided 1 mV inputs
wrongly, or stayed metastable for microseconds, and the answer depended on the
previous decision. The solver took steps of up to 0.5 ns during evaluation and
stepped over the latch's unstable balance point. The comparator and timing
benches put breakpoints every 25 ps for 12 to 15 ns after each strobe, and
then every decision is right and repeats to the picosecond. The loop bench does
not, because its decisions at such small inputs act like comparator noise on
the bitstream, and the loop-filter row checks each step against the DOUT that
was actually recorded.

Output common mode differs between the phases
---------------------------------------------

The first start-up measurement compared the output common mode at every
instant with one final value and never saw it settle: the CMFB holds the
output at 0.638 V at the end of phase 1 and 0.625 V at the end of phase 2,
because the two integrators load the OTA differently, and the gaps carry
switch charge. The start-up bench now reads the common mode 100 ns before
each early phase falls and compares each phase with its own final value.
