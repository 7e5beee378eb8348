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
ngspice reporting "timestep too small" and naming VREFP or VREFN, 12 to 27 ns
after a CLK edge where the late phases move. Decoupling, wire loads, ideal
resistors, looser tolerances, backward Euler, KLU and breakpoint grids each
moved the stop (to fast, or into a mismatch sample) without removing it.

The cause is in the numerics of the kit's MOS models, not in a block. They are
compiled Verilog-A (PSP 103 through OSDI) with no voltage limiting, and
ngspice retries a rejected time step from the last Newton iterate and not from
a prediction. A step of a nanosecond or more that lands inside a switching
edge lets an iterate run to hundreds of volts, and once one is not finite every
shorter retry starts from it until the step is too small. The node that ngspice
names is only where the failed iterate shows, which is why no single block on
VREFP was to blame. Scratch runs of 30 cycles at slow on the first landing's
netlists, with the OSDI calls wrapped to count Newton iterates that moved a
node by more than 10 V, showed 27 iterates above 100 V and 12 that were not
finite before the stop at 306 us. With the cure below the same run had none
above 10 V.

The cure keeps the step short wherever the modulator switches, from 1 ns
before each CLK edge to 37 ns after it and for 16 ns after the reset release,
and lets it grow freely elsewhere. A sine burst on a capacitor that nothing
else touches does this through the truncation-error control (about 0.11 ns for
the first 8 ns and 0.28 ns after that), and breakpoints ahead of each burst
stop a long quiet step from striding into it. It is one shared include,
``benches/clock_pace.inc``, in the loop, settling, start-up and timing benches,
in place of four copies of a 16-line breakpoint grid, and the loop's largest
step went from 50 ns to 500 ns. The loop then ran all 256 cycles at tt, slow
and fast on the first landing's netlists (mean 0.242, 0.250 and 0.242,
loop-filter error 0.00027, 0.00020 and 0.00068 of the reference) in 18 to 19
minutes each, three at a time on a loaded machine. The ``loop_filter`` row
stays the check that the looser step has not changed the loop.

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
