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
