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

Every long transient of the whole modulator stopped, sooner or later, with
ngspice reporting "timestep too small" and naming the VREFP node. At tt the
stop came 1 to 2 ns into a falling CLK edge, at slow as late phase 1 rose,
0.1 to 0.8 ms into the run, and a given deck stopped at the same time on
every run. Decoupling VREFP,
VREFN and VCMI on chip, wire loads on every pin, ideal resistors in place of
the kit's rppd and rhigh, separate reference lines for the CMFB, a larger CLK
load, trapezoidal integration, rshunt, gmin, chgtol, trtol, itl4 and newtrunc
each moved the stop or left it where it was. Looser abstol and vntol (1e-11 A
and 10 uV) let one run of 69 periods through, but the next full run stopped
at 0.76 ms. The stop follows a stride of a nanosecond or more into a
switching edge, so the transient benches now put breakpoints every 0.25 ns over 8 ns around each
CLK edge (unloaded pulse sources), which costs about 32 time points a period.
With them the loop ran through at tt, at fast and in four mismatch samples,
and the settling and start-up runs at slow, which had stopped before, came
through too. The loop at slow still stops, at 0.141 ms, as late phase 1 rises
27 ns after the CLK edge and outside the grid, so that row is open. The same
slow deck with the grid widened to 48 ns after each edge ran all 256 cycles
in a scratch run outside signoff (mean 0.250, loop-filter error 0.00019,
76 minutes on a loaded machine), which makes it the next step. The decoupling and the wire
loads stay, because the chip needs them anyway, and the looser abstol and
vntol stay as the sign-off's spice options.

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
