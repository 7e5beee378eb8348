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

With it the loop ran all 256 cycles at every corner (schematic, on the first
landing's capacitor and OTA sizes, ``signoff sim signoff/serapha.toml loop``, three loops and one other bench side by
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

Noise estimate over the limit at the fast corner
------------------------------------------------

The first cut read 46.1 uVrms at fast and 70 C against at most 40, with
37.5 at tt and 35.2 at slow. Its sampled thermal term was 38.7 uVrms at
fast. Two things were behind it. First, the noise across Cf1 was integrated
from 1 kHz. Below fs/2 that spectrum rises as 1/f^2, because the summing node
integrates the gate-leakage shot noise of the summing-node switches and of the
input pair, and the OTA's flicker noise. None of it is sampled white noise,
and the in-band flicker is counted on its own. The estimate now integrates the
white noise from fs/2 = 50 kHz to 1 GHz, which took the term across Cf1 at fast
from 34.8 to 28.2 uVrms on the old sizes, and loses under 2 percent of the
flat white part. Second, the capacitors and the OTA were too small for the
noise budget. Cs1 is now 6 Cu (0.75 pF) and Cf1 24 Cu (3 pF), the Miller
capacitors are 1 pF, and the first stage runs at 640 nA. With
`signoff sim signoff/serapha.toml noise --corner CORNER` on the schematic the
estimate now reads 30.9 uVrms at fast, 29.8 at tt and 29.1 at slow, all at
70 C (thermal 21.9, flicker 16.0 and kT/C 14.8 uVrms at fast).

Phase 2 margin lost to the larger Cf1
-------------------------------------

With Cf1 at 3 pF the OTA's load in phase 2 grew from about 0.7 to 0.95 pF,
and the phase 2 margin at fast fell to 56.7 deg against at least 60. The
output stage now runs at 1.2 uA a side, and the nulling resistors went from
about 60 to 75 kOhm, which puts the zero in the left half-plane near the
output pole. The ota bench on the schematic then read 74.6 deg at fast and 97
deg at slow for phase 2, and settling took at most 1.64 us. The OTA now draws
about 4.0 uA at tt, so the stretch row on its current (at most 3 uA) is
missed.

Summing-node capacitance read from a ratio of noise integrals
--------------------------------------------------------------

Cp for the phase 1 carry-over term was taken as Cf2 sqrt(Pcf2/P1) - Cs2,
which read Cp/Cs1 = 0.14, 0.24 and 0.54 at slow, tt and fast. Above the loop
bandwidth the noise across Cf2 is not the summing-node noise scaled by
capacitors, so the ratio read the OTA's own output noise as capacitance. The
noise bench now measures Cp on the summing node itself: every switch of the
network open, both outputs held by 1 F, and the summing nodes driven in
antiphase at 10 MHz, where the first stage's gain to its own output is about
0.1 and the input pair's overlap capacitance is not multiplied up. With every
switch open the capacitor plates float and the operating point failed, so
noiseless 1 GOhm resistors tie them to VREFN. The run reads 160 to 162 fF at
the three corners.

Leakage shot noise dropped with the 1 kHz band
----------------------------------------------

Moving the white-noise integral to fs/2 also dropped the gate-leakage shot
noise of the summing-node switches and of the input pair, which is real
charge collected on Cf1 in every phase 2. The estimate now takes that current
density from the spot noise across Cf1 at 1 kHz, where the 1/f^2 leakage part
dominates, and counts it as an input of Si (Tw/Cs1)^2 over the band, with Tw
= 5 us. It reads 3.0 uVrms at fast, 1.1 at tt and 0.5 at slow. As a check of
the method, 1 GOhm from each summing node to VREFN in a copy of the fast noise
deck raised the leakage term by 0.816 uV^2 against 0.808 uV^2 from
2 (4kT/R) (Tw/Cs1)^2 over 389.5 Hz.

DRC errors in the first drawn OTA
---------------------------------

The first `signoff run signoff/ota.toml --only drc,lvs` on the drawn OTA
found 45 errors in the kit's KLayout deck, all in the hand-drawn wiring:

============  =====  ==================================================
rule          count  cause and fix
============  =====  ==================================================
M4.c1, V4.c1  13+13  via stacks to the MIM plates had no Metal4 of their
                     own, so a 0.6 um Metal4 pad now sits under each one
M4.d          13     the same stacks, below the minimum Metal4 area
M2.d          2      Metal2 at the top of each nulling resistor was only
                     the PCell's pad, now widened to 0.4 by 0.5 um
V2.c1         2      the Metal2 to the Miller islands ended at the Via2
                     centre, now extended 0.25 um past it
V1.b          2      tap-strip vias every 5 um fell next to the bulk
                     stubs' own vias, so they are now placed only 1 um
                     or more from any bulk stub
============  =====  ==================================================

Nulling resistors missing from the extracted OTA
------------------------------------------------

The same first run found no rhigh at all in the extracted OTA, so LVS left
millerp and millern unmatched. Magic writes rhigh without EXTBlock (111/0) and
nSD (7/0), and without them the kit's decks see plain poly. The layout script
now adds both layers over each rhigh body, grown by 0.18 um as the kit's own
PCell draws them, in `layout/rhigh_marks.py` right after Magic writes the GDS.

Loop run over its 15 minutes
----------------------------

A 256-cycle loop run at tt must take at most 15 minutes on one thread. Four
attempts are recorded, each a ``signoff sim signoff/serapha.toml loop
--corner tt`` run on an 8-core machine that was running other benches at the
same time, so none of the times is of an idle machine.

#. The first landing's 0.25 ns breakpoint grid and 50 ns largest step took 30
   to 45 minutes, and 18.1 minutes in one later run.
#. The solver pace of ``benches/clock_pace.inc`` with a 500 ns largest step
   took 18 to 19 minutes at every corner, and 21.1 minutes for the resized
   design on the schematic, with a load of about seven other runs.
#. The same with reltol 1e-3 in place of 1e-4 on the extracted OTA stopped
   with "timestep too small" at 1.001 ms, and with a 1 us largest step as
   well at 96 us, so the tighter tolerance stays.
#. Bursts at 125 and 66.7 MHz in place of 250 and 100 MHz, on the extracted
   OTA, took 20.9 minutes with the same load, no faster, so the Newton work
   at the edges sets the time and not the number of points.

The row stays open in ``signoff/pending`` as ``loop_runtime``.


Loop run over a third of the landed cost
----------------------------------------

A 256-cycle loop run at tt should take at most 7 minutes on one thread, a
third of the landed deck, so that the seven loop runs of CI fit a 2-core
machine. Nearly all of the time is the kit's PSP models evaluated through
OSDI at every Newton iteration, so the cost is the number of MOS devices
times the number of Newton iterations. Solver settings alone had given at
most 1.6 times and moved bits, so every change tried below is in the
circuits or in the clock pace. The leaner circuit reached 1.7 times, but it
stopped in two of the four mismatch samples (next entries), so that release
kept the landed circuits with the new wire loads. The leaner circuit is now
back with a finer pace after each rising CLK edge and further cuts (see
"Loop cost of the leaner circuit, and what is left" below), and the row
stays open. The leaner circuit was this:

#. Every switch that passes 0.3 V (VCMI, VREFN and the summing nodes) was a
   lone NMOS, and every VREFP switch a lone PMOS. The other half of each
   transmission gate was off at that level. On-resistance at ss, 0 C and
   1.08 V is 2.6 kOhm for the 1/0.3 um NMOS at 0.3 V, as the gate had, and
   3.8 kOhm for the 2/0.3 um PMOS at 0.9 V, so the sizes stay. The lone
   NMOS sits at a fixed 0.3 V and opens on the early phase, so its channel
   charge is the same at every opening and nearly the same on both sides.
   Over 40 periods the states moved by at most 0.19 mV (x1) and 0.7 mV
   (x2) against the landed switches.
#. The reset switches were lone NMOS too. At 0.6 V the 1/0.3 um NMOS has
   47 kOhm at slow, which is 0.14 us on Cf1 against a reset of eight
   periods.
#. The clock generator dropped the drivers of P1EB, P2EB and RSTB, which no
   longer have loads, the inverter ahead of each RC delay (the NOR drives
   the rppd itself) and the reset buffer.
#. Each DAC gate pair was a NAND and an inverter in place of an AND and a
   NAND, the register clock one inversion of P2 in place of three, and
   DOUT was driven by an inverter from QN in place of a buffer from Q.
#. The comparator strobe was a NAND3 of CLK and both early phases with an
   inverter, so the comparator evaluated only from early phase 1 falling to
   early phase 2 rising and was precharged for the rest (see the stop in
   reset below).
#. The clock pace kept its rates, with breakpoints at its change of rate
   and at its end in place of the kinks that cost a run of rejected steps.

The MOS count went from 286 to 223:

.. list-table::
   :header-rows: 1

   * - Block
     - landed
     - now
   * - sc_network
     - 78
     - 47
   * - clockgen
     - 60
     - 50
   * - dac_logic
     - 84
     - 62
   * - comparator
     - 23
     - 23
   * - ota (extracted)
     - 41
     - 41

The sc_network's plate nets also got estimated wire loads (11 to 25 fF each)
until the array is drawn.

Each attempt below was a scratch deck of 16 cycles after reset at tt on the
netlists that signoff writes (extracted OTA), one ngspice thread, up to three
runs side by side on the shared 8-core machine. Because the machine was
loaded, the Newton iterations of the transient are the better measure, and
the bits are the 16 after reset against the landed deck's.

.. list-table::
   :header-rows: 1

   * - Change
     - MOS
     - Newton iterations
     - accepted, rejected points
     - time
     - bits
   * - landed deck
     - 286
     - 86406
     - 19045, 7507
     - 118 s
     - reference
   * - lone switches at 0.3 and 0.9 V
     - 260
     - 86240
     - 19088, 7495
     - 127 s
     - same
   * - and the DAC gates as NAND and inverter
     - 244
     - 86231
     - 19157, 7605
     - 108 s
     - same
   * - and the second burst at 50 MHz in place of 100 MHz
     - 244
     - 79112
     - 17262, 6684
     - 97 s
     - same
   * - and bursts of 125 and 50 MHz
     - 244
     - 77062
     - 16509, 6510
     - 92 s
     - same
   * - and bursts of 62.5 and 33 MHz
     - 244
     - 75217
     - 15563, 6180
     - 90 s
     - same
   * - bursts under a smooth envelope, 33 MHz (the first step after the
       breakpoint strode over the whole burst, so this was no pace at all)
     - 244
     - 74276
     - 14776, 6139
     - 99 s
     - same
   * - and the lean clock generator and register clock, landed pace
     - 232
     - 80979
     - 18247, 7044
     - 104 s
     - same
   * - the same with a smooth 36.6 MHz burst
     - 232
     - 68329
     - 14076, 5527
     - 85 s
     - same
   * - ideal clock phases from sources (to see the clock generator's share)
     - 180
     - 49804
     - 12932, 3430
     - 53 s
     - same
   * - NOR into RC, lone-NMOS reset, DOUT from QN, 50 MHz burst with
       breakpoints at both ends
     - 219
     - 65977
     - 13023, 5051
     - 81 s
     - same
   * - the same with a 37.5 MHz burst
     - 219
     - 64764
     - 12483, 4832
     - 99 s
     - same
   * - Schmitt triggers on CLK and after both RC delays
     - 231
     - 84657
     - 13706, 5008
     - 114 s
     - same
   * - strobe as NOR of both early phases
     - 219
     - 72091
     - 13899, 5469
     - 88 s
     - differ from bit 2, a wrong decision (see below)
   * - strobe as NOR of CLK and both early phases
     - 221
     - 65427
     - 12950, 5042
     - 74 s
     - same
   * - and 250 MHz again for the first 8 ns (see the stop at a CLK edge),
       strobe through a NAND3 and an inverter (final)
     - 223
     - 72341
     - 15029, 5553
     - 91 s
     - same

Each row above is a scratch deck of 16 cycles after reset at tt on the
netlists that signoff writes (extracted OTA), one ngspice thread, up to
three runs side by side on the shared 8-core machine. Because the machine
was loaded, the Newton iterations are the better measure, and the bits are
the 16 after reset against the landed deck's. Devices times iterations fell
to 0.59 of the landed deck's, not to a third. Most of the points sit in
three dense runs after each CLK edge, about 0.5 ns each of 10 to 15 ps
steps: the CLK input crossing of the first inverter and the two RC-delayed
crossings of the receiving inverters, each followed by its chain of gates,
the register and the switches. Ideal clock phases from sources removed only
27 percent of the iterations, so the rest is the switches, the register, the
comparator and the extracted OTA answering each edge. A Schmitt trigger
after each RC delay, to snap the slow crossing, took more Newton iterations
a point and cost 28 percent more. Coarser pace rates stopped the loop (next
entry).

The 256-cycle runs of the leaner circuit (``signoff sim
signoff/serapha.toml loop``, extracted OTA of the first drawing) read as
follows. At tt its transient took 13.6 minutes on one thread beside two
other loop runs, and the landed deck 23.3 and 23.6 minutes on the same
machine, about 25 minutes apart, so the circuit ran 1.7 times faster.

.. list-table::
   :header-rows: 1

   * - Run
     - mean
     - power
     - loop-filter error
   * - tt
     - 0.242
     - 4.92 uW
     - 0.00022
   * - slow
     - 0.242
     - 4.15 uW
     - 0.00019
   * - fast
     - 0.242
     - 6.00 uW
     - 0.00051
   * - four mismatch samples at tt, with a NOR3 strobe and a coarser second
       burst
     - 0.242 to 0.250
     - 4.91 to 5.03 uW
     - 0.00023 to 0.00043

With the NOR3 strobe the settling bench stopped at tt, and with the NAND3
strobe that cured it two of the samples stopped (below).

With the lone switches, 8 of the 256 bits at tt differ from the landed
deck's, as swapped neighbour pairs (87 and 88, 95 and 96, 239 and 240, 247
and 248). In a 100-cycle copy of the deck x2 at the strobe of bit 87 reads
-0.42 mV, against 21 to 67 mV at the neighbouring strobes, which is a tie
within the difference of the two decks, and the 95/96 swap undoes its
offset. x2 was not dumped for bits 239 and 247, so that second pair of
swaps is not shown to be a tie.

Loop stop at a CLK edge with a coarse pace
------------------------------------------

With about 1 ns steps allowed from 1 ns before each CLK edge, the 256-cycle
loop stopped with "timestep too small" at fast (206.002 us) and at slow
(571.002 us), both 2 ns after a CLK edge. The trace of the fast run shows
steps of 0.8 and 0.56 ns from the breakpoint up to 2.12 ns, with CLK at
0.76 V, and the next step went across the CLK input's first inverter and
everything behind it. The CLK ramp of the testbench gives the step control
no warning, unlike the RC-delayed ramps, whose receiving inverters start to
move well before they switch. The pace kept its 0.13 ns steps for the
first 8 ns after each edge, and the coarser rate was dropped.

The leaner circuit then stopped in the fixed-seed mismatch samples at tt,
with every corner running through. With breakpoints at the start, the change
of rate and the end of each burst, samples 2 and 3 stopped with "timestep
too small" at a rising CLK edge (1541.000 and 901.002 us, in the clean-clone
CI run of commit 87fddd6, which had the landed pulse ahead of each burst
back). With the landed pace file unchanged, a copy of the third sample's
deck ran past 931 us, but the second sample stopped at 711.002 us, again at
a rising CLK edge. Every stop sat within 2 ns of a rising CLK edge, where
early phase 2 opens its switches, which in the leaner circuit are lone NMOS
devices with no PMOS half to take back part of their channel charge. The
cause was not found in the time, and the leaner circuit was not kept then.
In the design review's scratch runs the stops sat at the CLK input
inverter's crossing, 2.35 ns after a rising edge, and with a 500 MHz burst
from 1 to 4 ns after each rising edge the same circuit ran all 256 cycles
at tt, slow and fast and in the four samples. That burst is now part of
``benches/clock_pace.inc``.

Loop stop during the OTA start-up in reset
------------------------------------------

At slow, a short run of the leaner circuit stopped at 10.47 us, in reset,
4.5 us into a phase 2, where no clock edge is near. The OTA starts up over
the first tens of microseconds of reset from an operating point with its
outputs near 0 V. With the old strobe the comparator evaluated through the
whole of phase 2, so when the OTA outputs rose through the input pair's
threshold the StrongARM and the SR latch switched in the middle of the quiet
part of the phase, on 10 ns steps, and the Newton iterates ran to NaN. In
the landed deck the same crossing falls near a clock edge by chance. In the
leaner circuit the strobe was therefore high only from early phase 1 falling
until early phase 2 rises, so a decision could only start inside the paced
window. The first try, a NOR of the two early phases, also strobed in the
gap after phase 2 and overwrote the decision before the register loaded it,
so CLK is the third input.

Settling bench stop at a tie in reset
-------------------------------------

A NOR3 strobe, whose three PMOS in series let the strobe rise over about
0.4 ns, stopped the settling bench at tt with "timestep too small" at
26.004 us, 4 ns after a falling CLK edge, in reset. There the OTA outputs
are shorted, both near 0.37 V while the OTA starts up, so every strobe in
reset meets a tie. The StrongARM outputs fell together on 40 to 80 ps steps
while the strobe was still half way up, with the tail and the precharge
devices conducting together, until the first step of the regeneration ran
to NaN. A NAND3 and an inverter, whose edge is as sharp as the landed
strobe's, cured it.

Loop cost of the leaner circuit, and what is left
-------------------------------------------------

The leaner circuit came back with the 500 MHz burst after each rising CLK
edge (commit 0bf9f97), at 225 MOS against 290 for the landed deck. From
there we cut devices and switching events one change at a time on a scratch
deck of 16 cycles after reset at tt. The deck is the ``loop_run.sp`` that
``signoff sim signoff/serapha.toml loop --corner tt`` writes into its run
folder, cut to 16 cycles, with ``rusage all`` after ``tran``: the extracted
OTA and the schematics of the other blocks, one ngspice thread, beside up
to eight other runs on the shared 8-core machine. The cost is the number of
MOS under Xdut (the OTA's dummies included) times the transient's Newton
iterations, against the landed circuits of commit 58aa93c on the same deck
(290 MOS, 85653 iterations, 19098 accepted and 7450 rejected points, 130 s
of transient). The bits are the 16 after reset against the landed deck's,
and every row below had the same 16 bits, with x1 and x2 within 0.12 and
0.33 mV of the landed deck's at tt.

.. list-table::
   :header-rows: 1

   * - Change
     - MOS
     - Newton iterations
     - accepted, rejected points
     - cost
   * - leaner circuit with the fine pace (the start)
     - 225
     - 80371
     - 18094, 6345
     - 0.728
   * - DAC register as a master-slave pair on P2, pass gate at the master
       input (not kept, see below)
     - 209
     - 79231
     - 17940, 6243
     - 0.667
   * - strobe from CLK and early phase 2 only, a NAND2 (not kept, see
       below)
     - 223
     - 79289
     - 17829, 6269
     - 0.712
   * - no reset switches across Cf1 and Cf2 (not kept, see below)
     - 217
     - 80288
     - 18075, 6340
     - 0.701
   * - P1B, P2B and the early NANDs driven from the phase lines, the two
       delay inverters dropped (not kept, see below)
     - 221
     - 79687
     - 18015, 6274
     - 0.709
   * - the four changes above together
     - 195
     - 77769
     - 17656, 6157
     - 0.611
   * - and 1 um output precharge devices in the comparator (no gain, not
       kept)
     - 195
     - 77878
     - 17663, 6182
     - 0.611
   * - and the phase 2 NOR on the CLK pin, the clock buffer dropped (kept)
     - 193
     - 74640
     - 17324, 5805
     - 0.580
   * - the same without the 500 MHz burst (not kept, it guards the CLK
       crossing in the mismatch samples)
     - 193
     - 73494
     - 16624, 5836
     - 0.571
   * - the same with the 100 MHz burst fading out over 20 ns and no
       breakpoint at its end (not kept)
     - 193
     - 84552
     - 19915, 7624
     - 0.657
   * - master input as a clocked inverter (not kept, see below)
     - 195
     - 74601
     - 17329, 5800
     - 0.586
   * - the same with the 100 MHz burst as 1 - cos and no breakpoint at its
       end (2 percent, not kept, because the pace serves every bench)
     - 195
     - 73126
     - 17034, 5843
     - 0.574
   * - reset switches across Cf back
     - 203
     - 74475
     - 17296, 5754
     - 0.609
   * - delay inverters back
     - 207
     - 75249
     - 17349, 5836
     - 0.627
   * - and the quadrature partner of the 100 MHz burst
     - 207
     - 75299
     - 17698, 5929
     - 0.628
   * - the kit's flip-flop back in the DAC register
     - 221
     - 76334
     - 17859, 5998
     - 0.679

The final circuit is the last row with the NAND3 strobe back (see "Strobe
ahead of early phase 1" below), and its cost is that of its 256-cycle runs
below. The kept changes are these:

#. The phase 2 NOR takes CLK from the pin, so the buffer behind the input
   inverter is gone. At a rising edge the NOR and the input inverter now
   switch together, not two gates apart, and the Newton iterations fell by
   4 percent.
#. The 100 MHz burst of the pace has a quadrature partner (see "Loop stop
   at slow as late phase 2 rose" below).

The MOS count by block:

.. list-table::
   :header-rows: 1

   * - Block
     - landed
     - leaner (0bf9f97)
     - now
   * - sc_network
     - 78
     - 47
     - 47
   * - clockgen
     - 62
     - 50
     - 48
   * - dac_logic
     - 84
     - 62
     - 62
   * - comparator
     - 23
     - 23
     - 23
   * - ota (extracted, dummies included)
     - 43
     - 43
     - 43
   * - total under Xdut
     - 290
     - 225
     - 223

A third of the landed cost is not reached, and it cannot be reached this
way. The circuit of the last row still takes 714 accepted points a period
(the time points of its 16-cycle run, binned by their place in the
period). The pace
alone sets 295 of them, 0.13 ns steps over the 8 ns around each CLK edge
and 0.35 ns steps over the next 30 ns. The switching, the 500 MHz burst and
the restarts at the pace's breakpoints add about 158 points an edge, and
the OTA's settling and the quiet part of each phase 102. Even if every
point above the pace's own rate went away, the 221 devices would come to
about 0.38 of the landed cost. The rest must come from the pace, which is
where the run stops when steps grow, or from fewer devices in the OTA and
the network, which stay as they are.

The final circuit (commit 948fef0, extracted OTA) ran all 256 cycles in
every run: ``signoff sim signoff/serapha.toml loop --corner tt --samples 4
-j 4`` (32.3 minutes of wall time for the five runs) and then ``--corner
slow,fast -j 2`` (17.0 minutes), beside the timing bench and other runs.
The transient times are those that ``rusage`` prints in each run log, and
the cost is against the landed deck's 256-cycle tt run (290 MOS and the
design review's count of 916312 Newton iterations).

.. list-table::
   :header-rows: 1

   * - Run
     - Newton iterations
     - accepted, rejected points
     - transient
     - cost
     - mean
     - power
     - loop-filter error
     - bits differing, state error
   * - tt
     - 829199
     - 191621, 65536
     - 864 s
     - 0.696
     - 0.250
     - 4.923 uW
     - 0.00018
     - 18, 0.0040
   * - tt, sample 1
     - 836934
     - 192400, 67024
     - 886 s
     - 0.702
     - 0.250
     - 5.183 uW
     - 0.00037
     - 32, 0.0174
   * - tt, sample 2
     - 838644
     - 193241, 67102
     - 878 s
     - 0.704
     - 0.242
     - 5.028 uW
     - 0.00051
     - 60, 0.0153
   * - tt, sample 3
     - 837537
     - 193000, 66432
     - 877 s
     - 0.703
     - 0.242
     - 4.740 uW
     - 0.00021
     - 25, 0.0047
   * - tt, sample 4
     - 843039
     - 193138, 68508
     - 926 s
     - 0.707
     - 0.242
     - 4.787 uW
     - 0.00037
     - 37, 0.0018
   * - slow
     - 817077
     - 189791, 65861
     - 913 s
     - 0.686
     - 0.242
     - 4.150 uW
     - 0.00016
     - 43, 0.0221
   * - fast
     - 858321
     - 195162, 70389
     - 952 s
     - 0.720
     - 0.242
     - 6.003 uW
     - 0.00045
     - 37, 0.0043

The tt run costs 0.70 of the landed deck, not a third, and its transient
took 14.4 minutes on a loaded machine against the 7 minutes aimed at. At tt
4 of the 256 bits differ from the landed deck's tt run, as two swapped
neighbour pairs, 183/184 and 191/192. Bit 183 was decided on x2 of
-0.17 mV here and -1.02 mV there, against a median of 33 mV, a tie of the
loop equations. The slip leaves x2 about 37 mV apart, which flips the
decision of bit 184 and, at bit 191 (x2 of -23.6 and +13.1 mV), swaps it
back, and after bit 192 the states agree within 0.19 mV (x1) and 0.88 mV
(x2). Over the first 40 periods they agree within 0.11 and 0.60 mV. The
timing bench on the same commit (``signoff sim signoff/serapha.toml timing
--corner tt,slow,fast -j 1``) reads a gap of 8.72 ns at fast (11.18 tt,
15.04 slow), a lead of 8.09 ns, a DAC margin of 8.41 ns and a decision
margin of 16.63 ns, every one at fast.

Leaner DAC register left the comparator benches without their cell
------------------------------------------------------------------

The DAC register was cut to a static master-slave pair drawn from sg13_lv
devices and clocked by P2 and a local inverse, 22 MOS against 36 for the
kit's ``sg13g2_dfrbp_1`` and its clock inverter. The master took Y on the
gates of a clocked inverter while P2 was high, long after the SR latch had
settled, the slave loaded as P2 fell, and a NAND with RST_N in the slave
cleared q in reset. At P2 rising the master opens as the slave closes. In a
16-cycle run at fast the master's output crossed 127 to 175 ps after P2,
the slave node moved by at most 39 mV, and q changed only within 2 ns after
P2 fell. The loop ran all 256 cycles with it (``signoff sim
signoff/serapha.toml loop --corner tt --samples 4 -j 4``, then ``--corner
slow,fast``, at commit 50664df with the clock changes above and the
quadrature pace, extracted OTA). The transistor figures are those of the
run logs, and the loop-filter error was computed from each run's
``loop_states.txt`` with ``benches/loop_filter.tcl``:

.. list-table::
   :header-rows: 1

   * - Run
     - Newton iterations
     - accepted, rejected points
     - transient
     - mean
     - power
     - loop-filter error
   * - tt
     - 802053
     - 187450, 62889
     - 833 s
     - 0.250
     - 4.920 uW
     - 0.00018
   * - tt, sample 1
     - 814897
     - 188386, 64536
     - 810 s
     - 0.242
     - 4.792 uW
     - 0.00059
   * - tt, sample 2
     - 814165
     - 188986, 64986
     - 817 s
     - 0.242
     - 4.994 uW
     - 0.00050
   * - tt, sample 3
     - 808690
     - 188902, 64138
     - 825 s
     - 0.250
     - 4.918 uW
     - 0.00028
   * - tt, sample 4
     - 808593
     - 188073, 63950
     - 769 s
     - 0.250
     - 4.756 uW
     - 0.00054
   * - slow
     - 785210
     - 185204, 62910
     - 773 s
     - 0.242
     - 4.148 uW
     - 0.00016
   * - fast
     - 827154
     - 190167, 66182
     - 779 s
     - 0.242
     - 5.988 uW
     - 0.00045

At tt all 256 bits equal those of the landed deck's tt run, and the states
agree within 0.11 mV (x1) and 0.64 mV (x2) over the first 40 periods. The
tt run cost 0.625 of the landed deck's 256-cycle tt run (207 MOS against
290, and the design review's count of 916312 Newton iterations for that
run). Every bench, though, stopped after the transistor loop. The model's
comparator deck (``benches/model_comparator.sp``), which the loop bench
runs for the model's parameters, loads Q and QB with
``sg13g2_dfrbp_1`` as the DAC register's input, and the netlist that
signoff writes holds only the kit cells that the blocks use, so ngspice
stopped on "unknown subckt". The comparator bench (``benches/comparator.sp``)
loads the comparator the same way. The register went back to the kit's
flip-flop, and the cut waits for both decks to load the comparator with
the register's own input.

Strobe ahead of early phase 1
-----------------------------

The strobe was cut to the NAND of the inverted CLK and the inverted early
phase 2, since early phase 1 is low whenever CLK is, one gate later. The
loop runs kept the landed bitstream with it, but the timing bench
(``signoff sim signoff/serapha.toml timing --corner tt,slow,fast``, commit
6e205a2) stopped at every corner. It reads the comparator input at each
fall of early phase 1 and holds it to 1 mV within 0.25 mV, and it read
1.32 mV at tt, 1.26 mV at slow and 1.39 mV at fast at the first strobe
(6.003 us). The comparator now started one gate before the summing-node
switches opened, so its kickback was already on the OTA outputs, and its
decision began before x2 was held. The NAND3 with early phase 1 went back.

Operating point lost without the reset switches across Cf
----------------------------------------------------------

With the eight reset switches across Cf1 and Cf2 gone (reset then only tied
the summing nodes to VCMI and shorted the outputs, and each Cf was cleared
in its own phase), the 16-cycle deck lost its operating point. Gmin and
source stepping failed at tt, the transient operating point carried the run
at tt and fast, and at slow it failed too, so the run never started. At
t = 0 CLK is low, and both plates of Cf2 then hang on open switches with no
DC path. The reset switches give both plates of each Cf a path in reset, so
they stay.

Pass gate at the register's master input disturbed the comparator latch
----------------------------------------------------------------------

The first master-slave register took Y through a pass gate. Its master
opens as P2 rises, the moment the strobe falls and the comparator
precharges, and whenever the decision had changed, the master node shared
its charge with Y. Over the 16-cycle run Y left its rail by up to 78 mV
between 15 and 60 ns after a falling CLK edge, against 12 mV with the kit's
flip-flop. That is far from flipping the SR latch, but it adds to the
precharge hazard that the comparator's sizing holds off. The master now
takes Y on the gates of a clocked inverter, for two devices more.

Loop stop at slow as late phase 2 rose
--------------------------------------

With the complements and the early NANDs driven from the phase lines, and
the other cuts above, the 16-cycle deck at slow stopped with "timestep too
small" at 196.030 us, 30 ns after a falling CLK edge. The last steps grew
from 0.35 to 0.65 ns while the phase 2 RC node rose to 0.58 V, and the next
one met the receiving inverter's crossing, late phase 2 rising and the
strobe falling together. A lone sine burst lets the step grow at some of
its phases. Each of the four changes alone ran the slow deck through, so
the stop is one more case of a long step meeting an edge, not a fault of one
change. Two things were done. The 100 MHz burst got a partner a quarter
period apart, 1 - cos on a second capacitor, which holds the step down at
every phase, and with it the stopped deck ran through (74134 iterations,
no change at tt). The complements and early NANDs went back on the delay
inverters, so P2, P2B and early phase 2 rise together again rather than in
a chain of three gates.

Start-up check refused the extracted OTA at slow
------------------------------------------------

With the extracted OTA the start-up bench at slow stopped in its
post-processing with "the output common mode starts inside its final band".
The references are up before the supply, and at slow the operating point at
the start of the ramp already put the outputs at 0.597 V through junction and
switch leakage, so a guard meant to catch a table that misses the ramp
refused a real one. The bench now saves VDDA and requires the table to start
below half the supply, and the settling time is read as before. The same run
then read 54.9 us, with the summing nodes at 0.290 to 0.308 V after release.


A dropped bit in the first integrator goes unseen
-------------------------------------------------

The first planned fault declared the first integrator 21 bits wide. The
bench still passed, because that integrator only counts ones and stays
under 2^21 for the 41,216 clocks of the run. The same slip in the second or
third integrator fails 100 and 165 of the 322 comparisons. The planted fault
now drops the top bit of the third integrator, and the gap in the first is
noted with the decimator in the README.

Density markers on the routed decimator
---------------------------------------

The stock flow's ``make drc`` on the routed block reported 15 markers, all of
them density rules of the kit's minimal deck (global and windowed density of
Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2). With
``USE_FILL = 1`` the flow's metal fill brought that to 11, and it has no fill
for Activ or GatPoly. These rules hold for the whole chip after its fill, so
the flow script runs the deck with its density rules off and counts every
other marker. The density rules stay open in ``signoff/pending`` as
``flow_density``.

Slew deck of the model stopped at its first time step
-----------------------------------------------------

The model's slew deck (``benches/model_slew.sp``) first held its summing
nodes and the CMFB control node with inductors of 1e15 H, as the ota bench
does for its AC runs. In a transient these stopped the first time step with
"timestep too small" at the bias node. Resistors of 1e10 Ohm in their place
ran, but the operating point then settled with both OTA outputs within 3 mV
of ground. The deck now holds those nodes through bench switches that open
at 0.5 us, ahead of the first step, and measures 0.63 V/us of differential
slew at tt.

Supply-current transient of the OTA with the narrow input pair
--------------------------------------------------------------

With the planted input-pair fault (width typed 100 times too small), the
clocked supply-current transient of ``benches/ota.sp`` stops with "timestep
too small" 10 us into the run, while its AC runs still give 56.3 dB of gain
and both loop crossings. The model bench would then fail on a crash and not
on its SNDR row. It takes the gain and the crossings from its own deck,
``benches/model_ota.sp``, which is the ota bench's AC set-up without the
transient and the CMFB loop.

Comparator offset outside the bisection range under mismatch
------------------------------------------------------------

The first clean-clone CI run with the model stopped the loop bench of
mismatch sample 2 at its block runs: the comparator deck found no sign change
within 8 mV, because that sample's untrimmed offset is 10.7 mV. The
bisection now starts from 64 mV either side and halves 11 times, to the same
resolution of about 60 uV. On the four samples the offsets read 2.6 to
10.7 mV, and the nominal corners still read 31 uV.

The input-pair fault gave no figure at slow
-------------------------------------------

The same CI run planted the input pair typed 100 times too small. The model
bench read 55.3 dB at tt and 54.5 dB at fast, but at slow it stopped without
a figure, and signoff does not count a fault whose row stops anywhere. At
1.08 V and 0 C the narrow pair cannot carry its tail current from a 0.3 V
summing node, and the OTA has no gain left (-108.5 dB). Three measurements
then refused to give a value: the loop gain never crossed unity above
10 kHz, the 0.6 V slew step was not reached within the phase, and the
bitstream stayed at one level, so the spectrum had no tone. Each now reads
what the broken OTA does. The crossing of a loop already under unity at
10 kHz, with its phase near -90 deg there, is taken from its dominant-pole
line, the slew rate from the slope of whatever edge the OTA makes, and the
SNDR from the bins of the known input frequency, with a record that holds
nothing there reading -200 dB. On a patched copy the slow corner then read
-200 dB, and the clean corners kept their figures (70.9 dB at tt).

Supply-current transient stopped under mismatch
-----------------------------------------------

With 16 mismatch samples at fast and 16 at slow, the ota bench's
supply-current transient stopped with "timestep too small" at the clock
edges (5 us, 10 us, 65 us) in 11 of the 32 samples, naming
``vstimn2#branch``. The small-signal copies sit in the same deck during that
transient, and each AC stimulus was an ideal source on a 1 uF break
capacitor that meets a 1 uH break inductor at the summing node, a loss-free
tank. The stimulus sources now have a 50 Ohm output like every other source
of the benches. The failing samples 2, 3 and 6 at fast then ran to the end
(4.03, 3.93 and 3.98 uA), and so did all 16 samples of the mismatch rows.

Start-up judged only against its own last reading
-------------------------------------------------

The start-up figure compared each phase end with that phase's last reading
before reset release, on a 5 us grid, with the references already up when
the supply started. It now judges every point of the last 2 us of each
phase, against the range of that phase's last eight readings and against
50 mV around the CMFB's target of 0.6 V. The references and the input
common mode come up after the supply, so no PMOS switch junction is forward
biased, and a second run starts the clock at 2 us, inside the ramp, with
RST_N high. With the loop running, the output common mode moves by up to
10 mV with the bit pattern (0.571 and 0.581 V in turn at fast), so a last
reading alone is no reference there.

Noise counted twice and the leakage read at one frequency
---------------------------------------------------------

The estimate added 4kT/(Cs1 OSR), the kT/C of both phases, to the noise
across Cf1, which is taken with the real phase 2 switches closed. A check
run at tt and 70 C on the extracted OTA, with the 16 phase 2 switch devices
of the first integrator (the DAC, summing-node and output transmission gates
of both sides) replaced by noiseless 3 kOhm resistors, took that noise from
3.245e-9 to 2.940e-9 V^2, so the phase 2 switches give 6.2 uVrms of the
thermal term, about 40 percent of the full 2kT/(Cs1 OSR) of 9.9 uVrms,
because the OTA's bandwidth limits it. Only the phase 1 kT/C is added now.

The same check took the spot density across Cf1 at 250 Hz from 2.84e-12 to
5.46e-13 V^2/Hz, so about 80 percent of the leakage term comes from the
switch devices. That part is no white noise: the spectrum across Cf1 falls
as 1/f^2 from 50 Hz to about 3 kHz, and the two-frequency fit puts the white
floor at 1.7 percent of the 1 kHz density at tt (0 at fast, 10 percent at
slow). The kit's models give the summing-node switches gate-current shot
noise, which is charge on the floating summing node like any other leakage,
so it stays in the leakage term, and the fit moves that term by less than
1 percent.

OTA bench with the wrong summing-node capacitance
-------------------------------------------------

The ota bench put 0.3 pF at each summing node on top of the extracted OTA.
The noise bench measures 185 to 191 fF for the whole summing node, and the
OTA's own input, measured the same way on the extracted OTA alone, is 159
to 166 fF of it. The bench now adds only the network's 25 fF. On the first
drawn OTA this moved the phase 2 margin at fast from 68.5 to 69.4 deg and the
CMFB margin from 58.5 to 59.9 deg.

Comparator benches driven by an ideal source
--------------------------------------------

The comparator and timing benches drove the comparator from an ideal source
through 1 kOhm and 0.5 pF. Both now include ``benches/strobe_drive.inc``, an
OTA with its phase 1 capacitors (Cf2, Cs2 and the network's share of Cp) and
output wires, whose input steps go in as charge through Cs2 as the DAC puts
them in. The OTA is held in phase 1 in the comparator bench and clocked by
the modulator's phases in the timing bench, and each bench checks the input
that the OTA holds at every strobe (within 0.25 mV of 1 mV, and 1 percent of
the 200 mV steps). The first cut of the include set the CMFB control node
through 10 GOhm only, and with the clocks starting in phase 2 the PMOS
switch junctions held that node up and the operating point had both outputs
at ground. The control servo now acts through 1 kOhm for the first 100 ns.
With the OTA as the source the kickback reads 7.9 mV at tt and 8.8 mV at
fast, the decision 0.93 and 0.78 ns, and the decision margin 20.9 ns at tt
27.9 ns at slow and 16.6 ns at fast, the same as with the ideal source
(16.6 ns at fast in the clean-clone CI run). The landed comparator bench,
with the ideal source, reads 4.5 mV of kickback and 0.97 ns at tt on the same
schematic, so the real source nearly doubles the kickback and leaves every
decision right.

Model settled each phase from its own integrator
------------------------------------------------

The first model started each phase's settling from that integrator's own
value at the end of its last phase. The shared OTA's output at the start of
a phase holds the other integrator's state, so the model could not see a
slow OTA, the architecture's main hazard: with 0.3 MHz of unity-gain
bandwidth and 0.06 V/us of slew it still read 74.1 dB. The model now carries
the OTA's output and slope from one phase to the next, with the drift over
the gap, and the same OTA reads 48.7 dB against 73.8 dB for the ideal loop
(``tests/model_run.test``). The OTA of the error budget loses nothing
measurable.

Comparator bench stop at the falling strobe edge
------------------------------------------------

The comparator bench held its step to 20 ns throughout, and only the rising
strobe edge had a grid of its own. With the maximum step raised to 100 ns
and nothing else changed, it stopped at tt with "timestep too small" at
20.0012 us, 1.2 ns into the strobe's falling edge, in its first run at a
common mode of 0.6 V (``signoff sim signoff/serapha.toml comparator --corner
tt``, extracted OTA). As the strobe falls, the four precharge PMOS turn on
and the low StrongARM output and its buffer switch, so this edge needs the
short steps that the modulator's clock edges get. With a 500 ns maximum
step the same deck ran through at tt, so the stop depends on where the
steps happen to fall. Each falling strobe edge now has a 250 MHz pace burst
from 1 ns before it to 11 ns after it, led in by a pulse 2 ns ahead as in
``benches/clock_pace.inc``, and the maximum step is 100 ns. The OTA's drive
error at the strobe then reads 205.5 uV at tt against 190.6 uV with the
20 ns step, where a 500 ns step gave 235.5 uV for the same CPU time. The
bench ran through at tt, slow and fast, and its CPU time at tt fell from
224 s to 176 s (user plus sys of the ``signoff sim`` run on a loaded
machine).

Model decided at the comparator's own offset
--------------------------------------------

In the clean-clone CI run of 6d13f37 bits_differ read 2 at slow: the
transistors decided +1 on an x2 of -0.96 and -0.30 mV, where the model,
deciding at the comparator's own 31 uV, took -1. A hand-run copy of the slow
loop deck with more nodes saved showed the cause: as the strobe turns the
comparator's tail on just after early phase 1 falls, the open-loop OTA
output difference rises by about 1.4 mV within the nanosecond in which the
latch resolves, so the quantiser in the loop decides at about -1.1 mV of x2.
The comparator's own offset run drives it from a source that holds still
and cannot see this. ``benches/model_quantiser.sp`` measures the threshold as the loop decides:
it releases the modulator from reset in phase 1, puts a chosen charge into
the second integrator, lets CLK fall once and bisects that charge. With the
model's comparator at that threshold, bits_differ read 0 at all three
corners in the clean-clone CI run of 6f502b3, but the input-pair fault went
uncaught there: at slow the faulted OTA cannot move x2, the deck found no
turn and the model bench stopped with an error, which signoff does not
count as the row failing. The model's comparator went back to the
comparator's own offset, and bits_differ stays open at slow. Three cuts of
the deck failed before:

- x2 set through 1 TOhm across each Cf2 with the clocks held in phase 1: the
  operating point did not converge at slow, and where it did, the register
  flipped at the start and stepped x2 by a full DAC step;
- the blocks instanced one by one, with a difference added between the OTA
  outputs and the comparator inputs and searched within 4 mV of the
  comparator's own offset: it read -1.07, -1.16 and -1.32 mV at slow, tt and
  fast, but the clean-clone CI run of e1dec87 failed in three of four
  mismatch samples, which found no turn. A sample draws its mismatch in the
  order of the deck's devices, so the comparator's own offset run (+6.3 mV
  in sample 4) and the loop (whose decisions put it between -3.1 and
  -2.3 mV) hold different comparators. The deck now holds one modulator
  instance as the loop bench does and reads -3.04 mV in sample 4;
- without breakpoints around the decision the fast corner read one step of
  the bisection lower.

Phases falling short at fast through the summing-node switches
--------------------------------------------------------------

In the clean-clone CI run of 6d13f37 state_error read 0.00035 at fast
against 3e-4: the model stepped from the transistors' states overshot the
transistors' x1 and x2 by a fraction of the OTA's step in each phase, 0.12
percent at fast, 0.02 percent at tt and 0.008 percent at slow. Four attempts
on 24-cycle copies of the fast loop deck (``/work/runs/c1``) are recorded:

- the 18 lone NMOS switches on the summing nodes and the top plates as
  ideal switches: the largest difference fell from 3.4e-4 to 0.48e-4, which
  places the cause in those switches;
- the same switches at 1/1 um, which would cut a leakage: 8.9e-4, worse;
- at 1/0.13 um: 1.1e-4;
- a lower OTA gain in the model (2000 and 1200 in place of the fast corner's
  4081, on the CI run's whole fast record): 0.00027 and 0.000225. This is a
  fit to the record and was not kept; the OTA's gain at fast is flat within
  2 percent over +-0.45 V of output (a DC sweep of the phase-2 copy of
  ``benches/model_ota.sp``, ``/work/runs/g1``), so the model's gain is not
  wrong.

The network's summing-node and top-plate switches were then given the
minimum length (3.1 kOhm at 0.3 V at slow against 2.6 kOhm). The clean-clone
CI run of a9e2b7c stopped twice at slow with them: the start-up bench with
"timestep too small" at 5.07 us at node ibias, and the first operating point
of the quantiser deck, which had converged at slow with the 0.3 um switches.
The switches went back to 1/0.3 um, and state_error stays open at fast.

Serapha3: phase requests that cut each other off
------------------------------------------------

The first cut of the variant's clock generator requested a phase while its
own ring bit was set and both other late phases were low. From a power-up
state with two ring bits set, two requests then rise together and each
removes the other after one RC delay, so they oscillate at about 30 MHz for
up to two clocks. This was found by working the gates through by hand,
before any run. Each request now also needs the previous ring bit clear, so
that two set bits raise a single request.

Serapha3: timing bench slowed by a breakpoint grid
--------------------------------------------------

The variant's first timing bench took Serapha's grid of breakpoints every
25 ps around each decision and ran three sample periods in 597 s at tt,
about 5,340 points a decision, because breakpoints 1 ps apart force steps
of a few picoseconds. A 10 mV, 500 MHz sine pair on a spare capacitor now
holds the step from 1 to 17 ns after each strobe edge, the comparator's
latch is preset by ``.ic`` so that the first strobe counts too, and two
periods serve. The bench runs in 281 s with the same figures within 0.03 ns.

Serapha3: operating point lost with a sampling capacitor open on both plates
----------------------------------------------------------------------------

With three phases, one sampling capacitor has both plates open in every
phase. The first ota and noise benches of the third integration, the
settling bench at slow, the model's clock deck at slow and the loop bench at
slow all lost their operating point ("timestep too small" at VREFP, or
Newton iterates running to NaN). In the ota and noise benches both CMFB
switch sets are also open in phase 1, so the refresh capacitors have no DC
path either. The fixes are in the benches, not the circuit, because the
open plates only matter for the solver's first point: the ota and noise
benches hold the refresh set closed in their phase 1 copies, the settling
bench ties each sampling plate to VREFN through 1 GOhm (each capacitor
samples afresh in the next phase), and the loop and clock decks set the
ring's power-up state and Cs1's plates with ``.ic`` for the operating point.

Serapha3: third integration over its settling time at slow
----------------------------------------------------------

With the plan's Cs3 = 1 Cu and Cf3 = 2 Cu the third integration settled in
2.70 us at slow, against 2.6 us, while the first and second took 2.08 and
2.00 us (``signoff sim signoff/serapha3.toml settling --corner slow``,
schematic with the extracted OTA). Its feedback factor Cf3/(Cf3 + Cs3 + Cp)
is only 0.44 with the summing node's 0.185 pF, so its loop crosses unity at
1.05 MHz at slow against 1.41 and 3.03 MHz for the other two. Cs3 = 2 Cu
and Cf3 = 4 Cu keep a3 = b3 = 0.5 and raise the factor to 0.53, and the
third integration then settled in 2.45 us at slow on a trial copy. The array
grows from 84 to 90 units. The change was reviewed from the specification
and the plan alone before it went in.

Serapha3: loop runs stopped with a leaner clock pace
----------------------------------------------------

The variant's loop deck was first timed on 20 periods at tt: with the
reset it simulates 291 us, and it took 483 s of CPU beside other runs
(42525 accepted and 13167 rejected points), so 256 periods would take about
70 minutes against the 15 aimed at. The variant's loop with Serapha's whole
pace on every rising CLK edge and
its first 8 ns on every falling edge costs about 495 time points a CLK
period at tt, of which about 35 fall in the quiet part of each phase. Three
leaner paces were tried on 6-cycle copies at tt, each giving the same bits
and states within 10 uV: without the 500 MHz burst (0.96 of the points),
with only 8 ns bursts on every edge (0.84), and with 8 ns bursts on rising
edges alone (0.72). With no pace at all the run stopped at 24.3 us
("timestep too small" at VREFP). The leanest of these stopped in its
256-cycle runs, at tt 1.5 ns after a falling CLK edge at 66.0 us (at node
clk) and at fast 2.6 ns after the first rising edge, so the loop kept the
whole pace on rising edges and the first 8 ns on falling ones. With that
pace the 256-cycle run at fast still stopped at 1.10 ms, 3.3 ns after a
falling edge ("timestep too small" at VREFP), where the flip-flops' clock
inverters cross, so the finer 500 MHz burst from 1 to 4 ns now follows
falling edges too. The start-up run without reset stopped at slow 33 ns
after a rising edge, where the next phase rises later than at tt, so the
100 MHz burst runs on to 67 ns. The start-up run with reset held then
stopped at slow at 203.4 us, 33 ns after a rising edge as the next phase
rose in reset (at node ibias), with the pace's 0.35 ns steps there. A
250 MHz burst from 20 to 50 ns after each rising edge carried a copy of the
run past that point, and a 500 MHz one did too at more cost. The start-up
deck takes the 250 MHz burst. The loop at slow ran its 256 cycles without it.

Serapha3: the faulted ring's timing run stopped at fast
-------------------------------------------------------

The variant's planted fault, the ring without its self-correction, must
fail clock_ring in the timing bench. In the clean-clone CI run of ef22b28
its timing run at fast gave no value: "Timestep too small" at node clk at
2.669 us, about 2.3 ns after the first falling CLK edge, where the
flip-flops' clock inverters cross. A run that gives no value is no fail, so
the fault went uncaught. The timing deck and the model bench's clock deck
still took Serapha's pace, which has no fine burst after falling edges:
the same stop that the variant's pace cured in the loop. Both decks now
include the variant's pace. With it (``signoff sim signoff/serapha3.toml
timing --corner fast`` on a copy with the fault's patch applied) the faulted
ring read clock_ring 7 against at most 2, and the clean timing runs at tt,
slow and fast gave clock_ring 1 and the same gap, lead and margins as
before, to 0.01 ns. The model bench at tt read model_sndr 74.0 dB, as
before. In the clean-clone CI run of 87df219 the fault read clock_ring 7 at
tt, slow and fast and was caught.

Summing nodes below ground at a 0.7 V input common mode
--------------------------------------------------------

A run of the whole top level at fast outside CI (the extracted OTA, the
other blocks schematic with their wire loads) drove INP and INN through
1 kOhm at a 0.7 V common mode with a DC input of 0.70 of the reference, and
compared each x1 step over the 20 periods after release with the loop
equations. The step after each -1 decision fell 2.2 percent short, an error
of up to 0.0093 of the reference against the loop-filter row's 0.005. With
bottom-plate sampling the summing nodes settle near 0.22 V at that common
mode, and the DAC step pulls them to -93 mV. The off NMOS switches and the
junctions on SUMP and SUMN then conduct, most when fast and hot. Runs of
the same set-up read the errors below, in units of the reference, and every
decision in them was right.

==============  ========  ===========  ======
corner          input CM  DC input     error
==============  ========  ===========  ======
fast            0.7 V     0.70         0.0093
fast            0.6 V     0.90         0.0051
fast            0.7 V     0.50         0.0036
fast            0.6 V     0.70         0.0018
fast            0.7 V     0.30         0.0014
fast            0.5 V     0.70         0.0008
tt, 70 C        0.7 V     0.70         0.0035
tt              0.7 V     0.70         0.0010
==============  ========  ===========  ======

The circuit stays as it is. The port tables now give the inputs
that the benches run, up to 0.70 of the reference, and name this case as
failing, and the loop-filter row names its own conditions.
