# Serapha

Serapha is a 1-bit second-order switched-capacitor delta-sigma modulator for
the ECG channel of a wearable patch. It samples at 100 kS/s and resolves 0.5 to
390 Hz at an oversampling ratio of 128, on IHP SG13G2 (sg13_lv devices and
cap_cmim capacitors) from a 1.08 to 1.32 V supply over 0 to 70 C. A single
fully differential OTA is time-shared by both integrators: in phase 1 it closes
the second integrator while the input is sampled onto Cs1, and in phase 2 it
closes the first integrator while its own output is sampled onto Cs2. The
coefficients are a1 = b1 = 0.25 and a2 = b2 = 0.125, and the DAC register adds
one period to the first integrator's feedback, so the loop filter opened at
the comparator is L(z) = z^-1 (0.125 - 0.09375 z^-1) / (1 - z^-1)^2.

This release is the whole modulator on transistors with the OTA drawn, in a
leaner circuit that costs 0.70 of the last release's loop run. The
OTA with its CMFB and bias mirror is laid out by a Magic script, and every
bench simulates its extracted netlist (capacitance only) with the other blocks
as schematics with estimated wire loads. The real-number model of the loop
takes its parameters from block runs at each corner and carries the SNDR
rows, and the sinc3 decimator is built, with its testbench around the model
and its OpenROAD flow. Serapha3, the third-order variant on the same OTA, is built beside it
(section "Serapha3, the third-order variant" below). Everything that is not
met or not built is listed in `signoff/pending`.

```
            VREFP VREFN                          VREFP VREFN
               |   |                                |   |
 INP/INN --[Cs1, DAC 1]--+                    +--[Cs2, DAC 2]--+
                         |  phase 2           |   phase 1      |
                         +--> Cf1 --+    +----- Cf2 <----------+
                                    |    |
                             +------v----v------+   x2 at the end of phase 1
                             | OTA, time-shared |------------> StrongARM --> SR latch
                             | with SC CMFB     |                              |
                             +------------------+      DAC register <----------+
                               ^ IBIAS, VCMI = VREFN    (loads as late phase 2 falls)
                                                              |
                                                              +--> DOUT, DAC 1, DAC 2
        CLK --> clock generator --> late and early phases, complements, strobe
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of
commit 6d13f37 with an empty HOME (the `signoff run` of
`signoff/serapha.toml` inside it). It ended `SIGNOFF PASS` for the OTA's
configuration and `SIGNOFF OPEN` for the modulator's, whose two open rows,
the model against the transistors one period at a time, are listed in
`signoff/pending`. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C,
res and cap wcs) and fast (ff, 1.32 V, 70 C, res and cap bcs). The OTA is
its extracted layout in every analog bench, and the other blocks are
schematics with estimated wire loads, which the "from" column calls
"extracted OTA". The model rows take their parameters from block runs at the
same corner. The worst corner is the one that sets the figure. The
datasheet, `doc/datasheet.rst`, gives every row at every corner, the error
budget and the plots.

| row | limit | figure | worst corner | from |
|---|---|---|---|---|
| SNDR on the model | at least 64 dB | 70.3 dB (71.2 tt, 70.8 slow) | fast | model |
| OTA DC gain | at least 60 dB | 71.2 dB (72.1 tt, 72.2 fast) | slow | extracted OTA |
| OTA phase margin, phase 1 | at least 60 deg | 88.8 deg (112.3 tt, 88.9 slow) | fast | extracted OTA |
| OTA phase margin, phase 2 | at least 60 deg | 70.4 deg (88.1 tt, 98.2 slow) | fast | extracted OTA |
| CMFB phase margin | at least 45 deg | 60.0 deg (71.2 tt, 81.7 slow) | fast | extracted OTA |
| integrator settling to 0.1 percent | at most 4 us | 2.19 us | slow | extracted OTA |
| OTA start-up, output common mode within 10 mV | at most 200 us | 64.9 us (54.8 tt and slow) | fast | extracted OTA |
| in-band input-referred noise at 70 C, an estimate from .noise | at most 40 uVrms | 30.2 uVrms (29.1 tt, 28.6 slow) | fast | extracted OTA |
| bitstream mean at 0.25, typical | 0.23 to 0.27 | 0.250 | tt | extracted OTA |
| bitstream mean at 0.25, every corner | 0.23 to 0.27 | 0.242 (0.250 tt) | slow and fast | extracted OTA |
| bitstream mean under mismatch, 4 samples | 0.23 to 0.27 | 0.242 in three samples, 0.250 in one | tt | extracted OTA |
| total power at 1.2 V, 27 C | at most 20 uW | 4.92 uW | tt | extracted OTA |
| model against transistors, 256-cycle mean | at most 0.01 | 0.0078 (5e-7 at slow and fast) | tt | model and extracted OTA |
| sinc3 bench, failed comparisons | 0 | 0 | | RTL and model |
| sinc3 bench, words compared | at least 256 | 330 | | RTL and model |
| reset test, unknown output bits | 0 | 0 | | RTL |
| routed decimator, violations | 0 | 0 | | routed decimator |
| routed decimator, worst slack at slow, 5 percent derate | at least 0 ns | 0.434 ns (hold) | | routed decimator |
| routed decimator, worst slack at fast, 5 percent derate | at least 0 ns | 0.184 ns (hold) | | routed decimator |
| SNDR on the model, stretch | at least 68 dB | 70.3 dB | fast | model |
| OTA current, stretch | at most 3 uA | **4.09 uA, missed** (3.70 at slow) | fast | extracted OTA |

The slow and fast means of the model and the transistors are both
0.2421875, and the 5e-7 is the rounding of the transistors' mean, which the
deck prints to six digits. The noise estimate at fast splits into 23.2 uVrms of sampled OTA thermal
noise, 16.0 of flicker, 10.5 of kT/C (the phase 1 sampling of Cs1 alone,
since the noise across Cf1 already holds phase 2) and 2.9 of leakage, with
a summing-node capacitance of 186 fF on the extracted OTA. The OTA current row is a
stretch row and gates nothing. It was traded for the noise row, which
needed the larger first stage and output stages (see the design failures).

The project's own rows hold the clocking, the comparator, the loop filter
and the reset behaviour that the design review asked for.

| row | limit | figure | worst corner |
|---|---|---|---|
| non-overlap gap | 5 to 100 ns | 8.72 ns (15.04 ns at slow) | fast |
| early-phase lead | at least 3 ns | 8.09 ns | fast |
| DAC margin before late phase 1 | at least 0 ns | 8.41 ns | fast |
| decision margin before early phase 2, 1 mV from the OTA | at least 0 ns | 16.6 ns | fast |
| comparator wrong decisions at 1 mV, driven by the OTA | 0 | 0 | every corner |
| comparator hold margin at precharge, above the output buffer's trip point | at least 55 mV | 572 mV (656 tt, 750 fast) | slow |
| loop filter against the loop equations, in units of the reference, at a DC input of 0.25 and a 0.6 V common mode | at most 0.005 | 0.00045 (0.00016 slow, 0.00018 tt) | fast |
| summing-node common mode after reset release | 0.25 to 0.35 V | 0.288 to 0.315 V | fast |
| start-up offset from the CMFB target, reset held | at most 50 mV | 31.3 mV | fast |
| start-up with the clock through the ramp and no reset | at most 200 us | 56.9 us | fast |
| start-up offset from the CMFB target, no reset | at most 50 mV | 33.5 mV | fast |
| OTA DC gain, 8 mismatch samples at fast and at slow | at least 60 dB | 70.9 dB | slow |
| OTA phase margin, phase 1, the same samples | at least 60 deg | 83.7 deg | slow |
| OTA phase margin, phase 2, the same samples | at least 60 deg | 70.5 deg | fast |
| CMFB phase margin, the same samples | at least 45 deg | 59.9 deg | fast |
| model's ideal loop filter against L(z), in units of the reference | at most 1e-9 | 3.6e-15 | every corner |
| decisions of the model stepped from the transistors' states that differ from theirs, ties left out | 0 | **2 at slow, missed** (0 at tt and fast) | slow |
| state difference after one period of the model stepped from the transistors' states | at most 3e-4 | **0.00035 at fast, missed** (0.00012 tt, 0.00011 slow) | fast |

The last two rows compare the model with the transistors one period at a
time. Each period of the model starts from the transistors' recorded x1,
x2, bit and input, so a slip of the 1-bit loop no longer carries over into
later periods, and `doc/model.rst` argues both limits from the terms that
the model leaves out. Cs1 2 percent too large, an OTA gain of 300 and a
0.3 MHz, 0.06 V/us OTA each miss the state row by a factor of 3 or more,
and `tests/loop.test` holds all three. Both rows are missed and stand open in
`signoff/pending`. At slow the transistors decided +1 on an x2 of -0.96 mV
and of -0.30 mV, where the model, with the comparator's static offset of
31 uV, decides -1. As the strobe turns the comparator's tail on just after
early phase 1 falls, the open-loop OTA output moves by about 1.4 mV, so the
quantiser in the loop decides at about -1.1 mV (`doc/model.rst`).
`benches/model/quantiser.sp` measures that threshold, and with it the model
read bits_differ 0 at all three corners in the clean-clone CI run of
6f502b3, but that run left the input-pair fault uncaught at slow, so the
model does not take it yet. At fast each phase falls short of the model by 0.12 percent of the
OTA's step, which grows with the gate area of the summing-node switches;
the attempts are in the design failures. No
row judges the mismatch samples in this comparison. There the stepped model
differs in 13, 28, 2 and 16 decisions, with state differences of 0.00025 to
0.00040 of the reference.

All four planted faults were caught in the same run. The Miller capacitor of
one side returned to the other side's first-stage output, in the schematic
and in the layout, leaves the ota bench with no CMFB margin to print at any
corner, and a CMFB sense capacitor wired to the other output in the layout
fails LVS. The input pair width typed 100 times too small, in the schematic
and in the layout, drops the model's SNDR to at most 55.0 dB, and at slow
the faulted OTA has no gain left, its bitstream sticks at one level and the
SNDR reads at its -200 dB floor. The top bit dropped from the decimator's
third integrator fails 169 of the 330 comparisons. The crossings of the
specification's ranges are in `doc/crossings.rst`, from runs of the release
before the leaner circuit, which have not been repeated on it.

## Model

`model/serapha.sv` is a real-number SystemVerilog model of the loop, one
charge balance a phase, with the OTA's finite gain, bandwidth and slew rate,
its white and flicker noise, the kT/C of Cs1 sampled in phase 1 and of Cs2,
and the comparator's offset. Each phase settles from where the other phase
left the shared OTA's output, after its drift over the gap, so a slow OTA
shows: one of 0.3 MHz and 0.06 V/us loses 25 dB. The `model` bench takes
every parameter from short block runs at the corner: the phase and gap
lengths from a clock generator run (`benches/model/clock.sp`), the
capacitors from the netlist that signoff hands over, the summing-node
capacitance from the noise bench's measurement, and gain, bandwidth, slew,
noise and offset from the OTA, noise, slew and comparator decks. It runs the
model in Icarus for the SNDR rows. The loop bench runs it for the same 256
cycles as the transistors and compares the two period by period. With its
default parameters the model is the ideal loop. `doc/model.rst` describes
it, and the datasheet gives its error budget.

## Serapha3, the third-order variant

Serapha3 is the third-order release on the same drawn OTA and comparator,
for the same ECG band, sample rate, supply and reference. Its one OTA
performs three integrations in each 10 us sample period, one in each third:
in phase 1 it closes the third integrator while Cs1 tracks the input, in
phase 2 the first integrator while Cs2 samples its output, and in phase 3
the second integrator while Cs3 samples its output. The comparator decides
on x3 as phase 1 ends, and the DAC register loads the decision as late
phase 3 falls, so each period runs on the decision of the one before. With
a1 = b1 = 0.25, a2 = b2 = 0.125 and a3 = b3 = 0.5 the loop filter opened at
the comparator is

    L3(z) = z^-1 (0.5 - 0.921875 z^-1 + 0.4375 z^-2) / (1 - z^-1)^3

The phases come from a ring of three kit flip-flops clocked by a 300 kHz CLK
(D1 = NOR(Q1, Q2), D2 = Q1, D3 = Q2), which reaches a single set bit within
two clocks from any power-up state and is never held by RST_N, so the OTA's
CMFB keeps refreshing in reset. Each phase is requested while its own ring
bit is set and the previous one is clear, and starts once both other late
phases are low, through Serapha's RC delay and early-phase gates. SCLK, the
100 kHz sample clock, rises at the CLK edge that starts phase 1, shortly
ahead of DOUT's change, so the sinc3 decimator runs on it. Cs3 and Cf3 are
2 and 4 units, twice the plan's, so that the third integration settles
within its phase at slow (see the design failures and the review in
`doc/design_review.rst`). The variant has no transistor mismatch run of its
own, because its OTA, comparator and first two integrators are Serapha's.

| port | direction | description |
|---|---|---|
| CLK | input | 300 kHz, 50 percent, three clocks a sample |
| SCLK | output | the 100 kHz sample clock; DOUT changes shortly after its rising edge |
| others | | as Serapha's |

| file | block |
|---|---|
| `circuits/sc_network3.spice` | Serapha's two integrators with the phases remapped, Cs3 (2 units) and Cf3 (4 units), three DAC switch sets, the reset of all three integrators and estimated wire loads for a 90-unit array |
| `circuits/clockgen3.spice` | self-correcting ring of three kit flip-flops, phase requests, RC delays, early phases, drivers, strobe, register load, SCLK and reset buffer (178 MOS) |
| `circuits/dac_logic3.spice` | DAC register on LOAD and the gating of the three DAC switch sets |
| `circuits/serapha3.spice` | the top level with Serapha's OTA (its CMFB refreshing in phase 3 and sharing in phase 2) and comparator |
| `model/serapha3.sv` | real-number model of the three-phase loop, each phase starting from the OTA's output at the end of the previous one, every state clipped at the OTA's output range |

Its benches are in `benches/serapha3/`, its configuration is
`signoff/serapha3.toml`, and `make sim CONFIG=signoff/serapha3.toml BENCH=...`
runs one of them.

### Results of the variant

The figures below come from the clean-clone CI run of 87df219, which ended
SIGNOFF PASS for serapha3 (see "Running it"), with the OTA extracted and
the other blocks as schematics with estimated wire loads. Its table at
every corner is `doc/results_serapha3.rst`, written by `make
results-table3` from that run.

| row | limit | figure | worst corner | from |
|---|---|---|---|---|
| SNDR on the model | at least 64 dB | 73.1 dB (74.0 tt, 74.4 slow) | fast | model |
| SNDR on the model, stretch | at least 72 dB | 73.1 dB | fast | model |
| OTA DC gain | at least 60 dB | 71.2 dB (72.1 tt, 72.2 fast) | slow | extracted OTA |
| OTA phase margin, first integration | at least 60 deg | 68.4 deg (85.4 tt, 95.8 slow) | fast | extracted OTA |
| OTA phase margin, second integration | at least 60 deg | 79.4 deg (99.5 tt, 103.4 slow) | fast | extracted OTA |
| OTA phase margin, third integration | at least 60 deg | 87.3 deg (104.3 tt, 120.2 slow) | fast | extracted OTA |
| CMFB phase margin | at least 45 deg | 58.6 deg (69.7 tt, 80.3 slow) | fast | extracted OTA |
| settling to 0.1 percent, slowest integration | at most 2.6 us | 2.45 us (2.03 tt, 1.60 fast), the third | slow | extracted OTA |
| OTA start-up with CMFB | at most 200 us | 73.2 us (63.2 tt, 63.1 slow) | fast | extracted OTA |
| start-up with the clock through the ramp and no reset | at most 200 us | 148.5 us (61.9 fast, 48.5 slow) | tt | extracted OTA |
| summing-node common mode after reset release | 0.25 to 0.35 V | 0.289 to 0.318 V | | extracted OTA |
| in-band noise at 70 C, an estimate from .noise | at most 40 uVrms | 30.0 uVrms (29.0 tt, 28.5 slow) | fast | extracted OTA |
| bitstream mean at 0.25 from reset | 0.23 to 0.27 | 0.25 at tt, slow and fast | | extracted OTA |
| total power at 1.2 V, 27 C | at most 20 uW | 5.08 uW | tt | extracted OTA |
| model against transistors, 256-cycle mean | at most 0.01 | 0 at tt, slow and fast | | model and extracted OTA |
| non-overlap gap | 5 to 100 ns | 9.19 ns (11.87 tt, 16.04 slow) | fast | transistors |
| early-phase lead | at least 3 ns | 8.10 ns | fast | transistors |
| DAC margin before late phase 1 | at least 0 ns | 8.85 ns | fast | transistors |
| decision margin before early phase 2 | at least 0 ns | 17.1 ns | fast | transistors |
| clocks from any power-up state to one phase at a time | at most 2 | 1 | every corner | transistors |
| loop filter against the variant's equations | at most 0.005 | 0.0016 (0.00054 tt, 0.00036 slow) | fast | extracted OTA |
| model's ideal loop filter against L3(z) | at most 1e-9 | 7.0e-11 | every corner | model |

At 1.08 V and 70 C, outside the specification's corners, the third
integration settled in 2.41 us. The model's stable DC range from reset is
0.71 of the reference at tt and fast and 0.67 at slow, and it recovers from
an overload of 0.9 back to 0.3 in 300, 390 and 640 us at tt, slow and fast.
The model's ideal SQNR at 0.30 of the reference is 84.0 dB with the bench's
window and bins, against the plan's 88.0 dB (`doc/model.rst`).

The loop bench also steps the model one period at a time from the
transistors' states, as Serapha's does, and prints bits_differ and
state_error. They have no row for the variant, because the model document
argues their limit for Serapha's two states only. On the tt loop run, with
the model's parameters from the tt block runs of the model bench, no
decision differed and the largest state difference was 0.0007 of the
reference, in x3 (6.7e-5 in x1 and x2). In the clean-clone CI run of
87df219, with each corner's own block runs, no decision differed at tt or
slow and one at fast, and the largest state difference was 0.00035 at tt,
0.00018 at slow and 0.0014 at fast (period 11). The decision that differs
at fast, at period 58, was taken on an x3 of -0.32 mV in the transistors,
which decided +1, and of -0.65 mV in the model, which decided -1 at the
comparator's own offset. Both lie between zero and the loop threshold of
about -1.4 mV that Serapha's quantiser deck measures at fast for the same
comparator, the cause of Serapha's open bits_differ row; the variant's
threshold was not measured.

| | Serapha | Serapha3 |
|---|---|---|
| SNDR on the model at tt, 0.30 of the reference | 71.2 dB | 74.0 dB |
| in-band noise at tt and 70 C, an estimate | 29.1 uVrms | 29.0 uVrms |
| total power at tt | 4.92 uW | 5.08 uW |
| Schreier figure of merit, SNDR + 10 log10(390 Hz / power) | 150.2 dB | 152.8 dB |
| loop run at tt, MOS and Newton iterations | 223, 829199 | 385, 1918468 (the same in the clean-clone CI runs of 9b28a97 and 87df219) |

The variant's model spectrum (`doc/model_spectrum_serapha3.png`, from
`make model-spectrum3`) and its error budget (`make error-budget3`) come
from the tt run of its model bench in the clean-clone CI run of 87df219,
and the datasheet gives both. On the model the variant's ideal loop reads
84.5 dB at 0.30 of the reference, 11 dB above Serapha's, and every term
together 73.4 dB: the sampled OTA thermal noise (20.0 uVrms), flicker
(13.2) and kT/C (9.0) set it, as in Serapha. The output power steps up at
35 kHz, where the pattern tones of a 1-bit loop start for a sine of 0.30
(`make tones3`).

## OTA layout

The OTA with its CMFB and bias mirror is drawn by `layout/ota.tcl`, a Magic
script that places the kit's own device generators in rows and draws every
wire by hand. `make layout` writes `build/layout/ota.gds`, and
`signoff/ota.toml` signs that layout off alone, on Magic's extracted netlist
with capacitance only. The input pair is an ABBA row of four 9/2 um halves
with a shorted dummy at each end. The first-stage loads and their bottom
devices are interdigitated in the same ABBA order between two shorted
3.2/1 um dummies, so no load half is an edge device. The gate tracks of SUMP
and SUMN trade places at the centre of the pair row, which gives each
summing node 12.2 fF to the tail on Magic's extracted netlist of `make layout` (the
first drawing had 6.2 and 18.2 fF). The output devices sit side by side, and the Miller
capacitors, the CMFB capacitors and the nulling resistors mirror each other
about the centre line. The 0.9/1.5 um output drivers keep the self-cascoded
loads 43 mV out of triode at ff and 70 C (operating point of the ota bench
on the extracted OTA, `signoff sim signoff/serapha.toml ota --corner fast`), and the 45 um rhigh nulling
resistors (about 135 kOhm) win back the phase that the weaker drivers cost. The inner nets vcmc and
tailgate are labelled in the top cell, so the benches can probe them on the
extracted netlist.

![OTA layout](doc/ota_layout.png)

The picture is written by `layout/ota_png.py` (`make layout-png`).

The figures below come from the `signoff run signoff/ota.toml` inside the
same clean-clone CI run of commit c391ead, which ended `SIGNOFF PASS` on the
extracted layout.

| check | limit | result |
|---|---|---|
| DRC, the kit's KLayout deck | no error | 0 errors |
| LVS against `circuits/ota.spice` | match | match |
| OTA phase margin, phase 2, extracted | at least 60 deg | 88.1 deg tt, 98.1 deg slow, 70.4 deg fast |
| area | | 9409 um2 |
| planted fault, XCsensep's top plate wired to OUTN | caught | caught by LVS |

## Decimator

`rtl/sinc3.sv` is a sinc3 decimator by 128 for DOUT. Three integrators run at
the modulator clock and three combs at the output rate, all 22 bits wide,
which holds the largest word (128^3, for an input of all ones) as an unsigned
number. Each word is the sum of the last 382 bits weighted by the sinc3
kernel, where a 1 counts as one and a 0 as zero, so a DC input u of the
reference gives a word near (1 + u) 2^20. A word loaded at clock n covers the
bits taken up to clock n - 3, one clock for each integrator register.

| port | direction | description |
|---|---|---|
| clk | input | the modulator clock |
| rst_n | input | synchronous, active low, clears every register |
| bitstream | input | DOUT of the modulator |
| word[21:0] | output | the decimated word, unsigned |
| word_valid | output | high for the one clock after each new word |

DOUT changes shortly after the rising CLK edge, so the testbench clocks the
decimator on the falling edge. The testbench (`benches/sinc3_tb.sv`, run in
Icarus by `benches/sinc3.tcl`) drives the model with its default, ideal loop
and a 50 Hz sine at 0.30 of the reference, and compares every word with the
kernel sum of the bits that the decimator took, and every strobe with the
one 128 clocks before. The first strobe must come 127 clocks after release.
After the sine the testbench drives 512 ones and then 512 zeros, which makes
one word of exactly 2^21 and so reaches the top bit of every register. The decimator's input is unknown (X) while the reset
is held, and every output bit is checked for X or Z at each clock after
release. Registers cut to 21 bits with the word zero-extended, and the word
loaded at phase 126, are kept as patches in `tests/cases/` that the bench
must fail, and `make test` applies each to a copy. The first integrator
counts ones and stays under the 42,240 clocks of the run, so a slip in its
top bit alone would go unseen. The top bits of the other two wrap many times
and are covered, and the planted fault drops the top bit of the third.

`flow/flow.tcl` (`make flow`) runs the stock OpenROAD flow on ihp-sg13g2 at a
20 MHz clock in `build/flow`, with repair at the slow and fast Liberty corners.
It then runs the flow's KLayout deck on the final GDS, and times the final
database with its extracted parasitics in OpenSTA, one corner at a time, with
a 5 percent derate. The deck's density rules are left out, because they hold
for the whole chip after its fill, and this stands open in `signoff/pending`.
The flow's own `make drc` on the routed block shows 15 density markers.

The decimator's figures are in the results table above, from the same run.
The flow took about 3 minutes of wall time on two cores.

## Ports

| port | direction | description |
|---|---|---|
| VDDA | supply | 1.08 to 1.32 V for the OTA, bias and comparator |
| VDDD | supply | the same voltage for the clock generator, switch drivers and DAC register |
| VSS | ground | one substrate ground |
| INP, INN | input | differential input, run up to 0.70 of the reference (0.42 V differential), at a 0.6 V common mode (0.5 to 0.7 V accepted). At 0.7 V and the fast corner an input of 0.70 of the reference fails the loop-filter row |
| VREFP, VREFN | input | 0.9 V and 0.3 V from the bench. VREFN is also VCMI, the summing-node common mode, on its own line |
| IBIAS | input | 500 nA fed from VDDA into a diode-connected NMOS |
| CLK | input | 100 kHz, 50 percent. CLK high is phase 1 |
| RST_N | input | low clears both integrators and sets DOUT = 0, with the clock running |
| DOUT | output | the bitstream, 1 for x2 > 0. It changes as late phase 2 falls, shortly after each rising CLK edge |

## Blocks

| file | block |
|---|---|
| `circuits/ota.spice` | two-stage Miller OTA, PMOS input pair (18/2 um, 640 nA tail), self-cascoded NMOS mirrors, 1.2 uA output stages with 0.9/1.5 um drivers, 1 pF Miller capacitors with 135 kOhm nulling resistors, SC CMFB to the reference mid-point, bias mirror from IBIAS |
| `circuits/sc_network.spice` | Cs1 (6 units, 0.75 pF), Cf1 (24 units, 3 pF), Cs2 (1 unit) and Cf2 (8 units) of both sides from one 125 fF cap_cmim unit (78 units), lone NMOS switches at 0.3 V, lone PMOS switches at 0.9 V and transmission gates at mid-rail, both DAC switch sets, the reset switches and estimated wire loads on the array's plate nets |
| `circuits/comparator.spice` | StrongARM latch with an NMOS input pair and an SR latch |
| `circuits/clockgen.spice` | non-overlapping two-phase generator with RC delays, early phases, complements, strobe and reset buffers |
| `circuits/dac_logic.spice` | DAC register on the falling edge of late phase 2 and the DAC switch gating, from kit standard cells |
| `circuits/serapha.spice` | the top level, with reference decoupling and estimated wire loads |
| `model/serapha.sv` | real-number model of the loop filter and comparator (`serapha_filter`, `serapha_model`) |

The design review of the plan and its findings are in `doc/design_review.rst`,
and the failures met while building the blocks are in
`doc/design_failures.rst`.

## Running it

The project needs `signoff`, its sign-off command, which runs every bench at
every corner and judges each figure against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`. It also needs ngspice with the IHP SG13G2 kit under
`$PDK_ROOT`, Tcl 8.6 with tcllib and GNU make, and for the model and the
decimator Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts under
`$FLOW_HOME`. The model's pictures need gnuplot.

The loop at typical, printing the bitstream mean, the power and the run
time (it draws the OTA first, as `make sim` does):

    make loop

The tests of the project's own measurements (the test command):

    make test

One bench at one corner while designing, for example `make sim BENCH=ota CORNER=slow`.
`make flow` takes the decimator through the stock OpenROAD flow in `build/flow`.
`make layout` draws the OTA into `build/layout/ota.gds`, and `make signoff`
runs it first. `make model-plots` and `make error-budget` take the parameters
of one model bench run, `build/sim_model_tt/spec/model/tt` unless
`MODEL_RUN` names another; `make model-spectrum3`, `make error-budget3` and
`make tones3` take one of Serapha3's, named by `MODEL_RUN3`.
`make signoff` runs `signoff run` on every configuration in `signoff/` and
prints the open items, and `.ci/run` installs what it needs, runs the tests
and then `make signoff`.

The whole of `.ci/run` took 1656 s (27.6 minutes) of wall time and 187
minutes of CPU (11230 s, user plus sys, as `.ci/run` prints them) on an
8-core machine, from a clean clone of commit 6d13f37 with an empty HOME,
against the 20 minutes of wall time and 120 minutes of CPU aimed at. Both
stay open in `signoff/pending`. Three later clean-clone runs on the same
machine, of e1dec87, a9e2b7c and 6f502b3, took 1986 s, 1889 s and 1928 s of
wall time and 200, 203 and 200 minutes of CPU, and each ended SIGNOFF FAIL
for serapha on a change that the design failures describe and that was then
taken back; the first ran beside a few single-thread scratch runs. The
clean-clone run of 708b2d7, whose Serapha circuits this release still holds, took 1730 s of
wall time and 192.5 minutes of CPU (11489 s of user time and 58 s of sys) and
ended SIGNOFF OPEN on the two comparison rows. The first clean-clone run
with Serapha3 beside it, of commit 9b28a97, ended SIGNOFF FAIL for serapha3,
because the variant's start-up bench ran into signoff's default 30-minute
time-out at all three corners beside the ten loop runs; the start-up bench
now has 90 minutes. The run of ef22b28 passed all 28 of the variant's rows
but ended SIGNOFF FAIL on its planted fault, whose timing run at fast
stopped (the design failures). The clean-clone run of 87df219, whose
product this release holds, took 6726 s (112 minutes) of wall time and
33718 s (562 minutes) of CPU, user plus sys (33614 s of user time and
104 s of sys), on the same 8-core machine, with two single-thread model
runs of about 8 minutes beside it near its end, and ended SIGNOFF PASS for the
OTA and for serapha3 and SIGNOFF OPEN for serapha on the same two rows.
That is far over the 30 minutes of wall time and 180 minutes of CPU aimed
at with the variant, and both stand in `signoff/pending`. A second
clean-clone run, of a044e38 (the same circuits, benches and model with the
documents brought up to date), took 6307 s of wall time and 32831 s of CPU,
user plus sys, alone on the machine, and ended the same way. A third, of
9a5eb97 (the documents alone changed), took 4151 s of wall time and 21627 s
of CPU, user plus sys, alone on the machine, and ended the same way with
397 tests passed. The variant's
three loop runs set the time: side by side they spent 88 to 95 minutes in
their transients (5274 s at fast to 5678 s at slow), with the pace that the
design failures describe (1918468 Newton iterations on 385 MOS at tt, 2.8
times the cost of Serapha's landed deck of 4bda174, the same count as in
the run of 9b28a97), and all three read a mean of 0.25. In the run of
708b2d7 most of the time went to Serapha's seven loop runs (three
corners and four mismatch samples) side by side, each 17.6 to 18.7 minutes
of transient. The loop's cost is counted as MOS devices times Newton
iterations, because wall times on a shared machine are noisy:

| loop run at tt, 256 cycles | MOS | Newton iterations | accepted, rejected points | transient | cost |
|---|---|---|---|---|---|
| landed circuits of 4bda174 (design review's run) | 290 | 916312 | 203518, 79895 | | 1.000 |
| landed circuits, `signoff sim` run of 58aa93c beside other runs | 290 | | | 23.8 minutes of wall time | |
| leaner circuit, this CI run | 223 | 829199 | 191621, 65536 | 17.7 minutes | 0.696 |
| the same, mismatch samples 1 to 4 | 223 | 836934 to 843039 | | 17.7 to 18.7 minutes | 0.702 to 0.707 |
| the same at slow and at fast | 223 | 817077 and 858321 | | 17.6 and 18.2 minutes | 0.686 and 0.720 |

The leaner circuit has lone NMOS switches at 0.3 V, lone PMOS switches at
0.9 V, a leaner clock generator and DAC gating, and a finer solver pace from
1 to 4 ns after each rising CLK edge, where two mismatch samples stopped
before. At tt 4 of its 256 bits differ from the landed deck, two swapped
pairs that open at a tie (x2 of -0.17 against -1.02 mV at bit 183). It is
not a third of the landed cost, because the clock pace alone sets about 300
of the 714 time points a period. The attempts are in the design failures. The
transient benches other than the loop take a short step only where the
clock switches or where they measure, which cut their CPU time at tt by
about 28 percent (966 s against 693 s for the timing, start-up, comparator,
settling and model benches, each a `signoff sim` run at tt of 0bf9f97 and
of the changed decks on a loaded machine).

`make results-table` writes the datasheet's table (`doc/results.rst`) from a
whole signoff run, `build/signoff/serapha` unless `SIGNOFF_RUN` names another.
