Serapha datasheet
=================

Serapha is a 1-bit second-order switched-capacitor delta-sigma modulator for
the ECG channel of a wearable patch. It samples at 100 kS/s and resolves 0.5 to
390 Hz at an oversampling ratio of 128, on IHP SG13G2 with sg13_lv devices and
cap_cmim capacitors, from one 1.08 to 1.32 V supply over 0 to 70 C. A sinc3
decimator by 128 in synthesisable SystemVerilog turns the bitstream into
22-bit words at 781.25 S/s.

One fully differential two-stage Miller OTA is time-shared by both
integrators. In phase 1 it closes the second integrator while the input is
sampled onto Cs1, and in phase 2 it closes the first integrator while its own
output is sampled onto Cs2. Sampling and integration therefore run at the
same time, and one amplifier does the work of two. The coefficients are
a1 = b1 = 0.25 and a2 = b2 = 0.125. The DAC register loads in the gap before
phase 1, which adds one period to the first integrator's feedback, so the
loop filter opened at the comparator is

    L(z) = z^-1 (0.125 - 0.09375 z^-1) / (1 - z^-1)^2

with two noise-transfer zeros at DC and a DC signal transfer of exactly 1.

Block diagram
-------------

::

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
                                                                +--> DOUT --> sinc3 --> word
          CLK --> clock generator --> late and early phases, complements, strobe

The capacitors are built from one 125 fF cap_cmim unit: Cs1 is 6 units
(0.75 pF), Cf1 24, Cs2 1 and Cf2 8, on each side. The OTA has a PMOS input
pair of 18/2 um at a 640 nA tail, 1.2 uA output stages with 0.9/1.5 um
drivers, 1 pF Miller capacitors with 135 kOhm nulling resistors, switched-capacitor common-mode
feedback to the reference mid-point and a bias mirror from IBIAS. The
comparator is a StrongARM latch with an SR latch, and the clock generator
makes non-overlapping late and early phases with an 8 to 15 ns gap.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Port
     - Direction
     - Description
   * - VDDA
     - supply
     - 1.08 to 1.32 V for the OTA, bias and comparator
   * - VDDD
     - supply
     - the same voltage for the clock generator, switch drivers and DAC register
   * - VSS
     - ground
     - one substrate ground
   * - INP, INN
     - input
     - differential input, run up to 0.70 of the reference (0.42 V
       differential), at a 0.6 V common mode (0.5 to 0.7 V accepted). At
       0.7 V and the fast corner an input of 0.70 of the reference fails the
       loop-filter row
   * - VREFP, VREFN
     - input
     - 0.9 V and 0.3 V. VREFN is also VCMI, the summing-node common mode, on
       its own line
   * - IBIAS
     - input
     - 500 nA fed from VDDA into a diode-connected NMOS
   * - CLK
     - input
     - 100 kHz, 50 percent duty cycle. CLK high is phase 1
   * - RST_N
     - input
     - low clears both integrators and sets DOUT to 0, with the clock running
   * - DOUT
     - output
     - the bitstream, 1 for x2 > 0. It changes as late phase 2 falls,
       shortly after each rising CLK edge

The decimator ``sinc3`` has the ports clk (the modulator clock), rst_n
(synchronous, active low), bitstream (DOUT), word[21:0] (unsigned) and
word_valid (high for one clock after each new word). A DC input u, in units
of the reference, gives a word near (1 + u) 2^20.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 10

   * - Quantity
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - supply, VDDA = VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - 0
     - 27
     - 70
     - C
   * - clock
     -
     - 100
     -
     - kHz
   * - reference, VREFP - VREFN
     -
     - 0.6
     -
     - V
   * - bias current into IBIAS
     -
     - 500
     -
     - nA
   * - input common mode
     - 0.5
     - 0.6
     - 0.7
     - V
   * - input source impedance used in the benches
     -
     - 1
     -
     - kOhm

The benches drive the references through 100 Ohm and CLK through 50 Ohm with
5 ns edges. The three corners of the results are tt (1.2 V, 27 C), slow (ss,
1.08 V, 0 C, resistors, capacitors and HBTs at wcs) and fast (ff, 1.32 V,
70 C, all at bcs).

The 0.5 and 0.7 V input common modes were run only at slow, in the loop
with a DC input of 0.25, on the circuits before this release's leaner
switches (see Crossings). At 0.7 V and the fast corner an input of 0.70 of
the reference fails the loop-filter row, at up to 0.0093 of the reference in
a run of the whole top level outside CI (extracted OTA, the other blocks
schematic). It fails because the summing nodes settle near 0.22 V at that
common mode and the DAC step pulls them to -93 mV, below ground, where the
off switches and junctions on them conduct and the first integrator loses
charge.

Results
-------

Every figure in the table comes from the clean-clone CI run of commit 6d13f37 (run folder build/signoff/serapha of that clone). The OTA is its extracted
layout (capacitance only) in every analog bench, and the other blocks are
schematics with estimated wire loads. "Extracted OTA" marks those rows,
"schematic" the timing rows, whose bench holds the clock generator, DAC logic
and comparator, driven by the extracted OTA with its phase 1
capacitors. The model rows run the real-number model with
the parameters that its bench takes from block runs at the same corner. The
decimator's rows run once, because Icarus and the flow take no corner, and
the flow times its own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners. The loop's mismatch row covers four fixed-seed samples at tt, and the OTA's eight samples each at fast and at slow.

.. include:: results.rst

The noise row is an estimate from .noise of the extracted OTA plus sampled
kT/C, at 70 C at each corner, because ngspice has no periodic noise
analysis. The noise across Cf1 is taken with the real switches closed, so it
already holds the phase 2 kT/C as far as the OTA's bandwidth lets it
through, and only the phase 1 sampling, 2kT/(Cs1 OSR), is added on top. The
leakage term is the 1/f^2 part of the spectrum across Cf1, fitted from its
spot densities at 250 Hz and 1 kHz, so that a white floor there is not
counted as leakage. Counted this way the estimate reads 1.5 to 1.8 uVrms
lower than with both phases' kT/C and the 1 kHz spot alone (31.89 against
30.13 uVrms at fast, in the same runs of ``signoff sim signoff/serapha.toml
noise``). The OTA current is a stretch row and is missed: the first stage and
the output stages were made larger to meet the noise row. A loop run at tt
spent 17.7 minutes in its transient beside the other loop runs of this CI
run, at 0.70 of the last release's cost in MOS devices times Newton
iterations, over the 7 minutes asked, and stays open in ``signoff/pending``
with the other open items.

The model's bitstream mean is taken over the same 256 cycles from reset as
the transistor loop, with the noise terms off, because devices make no noise
in an ngspice transient. The first integrator's charge balance over the
run gives the sum of the 256 bits as 64 - 4 x1 at its end (x1 in units of
the reference, from cleared integrators), and the sum is even. At an input
of 0.25, x1 stays between about -0.2 and 0.5, so either mean can only be
0.2422 or 0.25, and the two can differ by one step (0.0078) and no more. At tt they do, and at slow and fast
they agree (the 5e-07 left there is the rounding of the printed transistor
mean). Because the mean can tell so little, two rows of the project compare
the model with the transistors one period at a time. Each period of the
model starts from the transistors' recorded x1, x2, bit and input, and the
rows hold the largest difference of x1 and x2 after that period (at most
3e-4 of the reference) and the decisions of the model on those states that
differ from the transistors' own, ties left out (none). The model document
argues both limits from the terms that the model leaves out. The state row
reads 0.00012 at tt, 0.00011 at slow and 0.00035 at fast, so it is missed at
fast, where the transistors carry about twice the charge between the phases
that the OTA's input takes alone. Two decisions differ at slow, where the
transistors decided +1 on x2 of -0.96 and -0.30 mV: the open-loop OTA output
moves by about 1.4 mV as the strobe rises, so the quantiser in the loop
decides at about -1.1 mV against the 31 uV of the comparator's static offset
run (the model document's section on the quantiser's threshold). Both
misses stand open in ``signoff/pending``.

Error budget
------------

The budget comes from ``make error-budget`` on the tt parameters of the
clean-clone CI run of commit c391ead (run folder build/signoff/serapha of
that clone), from the model with one term at a time switched on over the
ideal loop. Each figure is the mean noise power over seeds 1 to 8 (1 to 4
for the noise terms), 65536 samples each, with 10 uV of dither, and a noise
term's SNDR is that of the dithered ideal loop with the term added in power.
The ideal loop alone moves by about 2 dB between seeds (71.6 to 73.7 dB), so
SNDR losses under about 0.5 dB are not resolved.

.. list-table:: Error budget at tt, model, 100 Hz sine at 0.30 of the reference
   :header-rows: 1

   * - Term alone over the ideal loop
     - In-band noise, input-referred
     - SNDR
   * - quantisation, ideal loop with dither
     - 28.6 uVrms
     - 73.0 dB
   * - kT/C of Cs1 in phase 1 and of Cs2
     - 9.3 uVrms
     - 72.5 dB
   * - OTA thermal and leakage, sampled
     - 19.6 uVrms
     - 71.3 dB
   * - OTA flicker
     - 13.5 uVrms
     - 72.1 dB
   * - finite gain
     -
     - 0.4 dB lost
   * - settling and slew, each phase from the other phase's output
     -
     - 0.0 dB lost
   * - every term, as in the model bench
     - 39.6 uVrms
     - 70.2 dB

The kT/C term counts only the phase 1 sampling of Cs1, because the transfer
half is the switches' thermal noise, which the noise across Cf1 already
holds. The flicker figure reads under the noise bench's estimate, because
the record's 1.5 Hz bins leave out the band below 1.5 Hz. Each phase settles
from the OTA's output at the end of the other phase, after its drift over
the gap, for the clock generator's own phase length at the corner. With the
OTA of this corner that costs nothing measurable, while an OTA of 0.3 MHz
and 0.06 V/us would lose about 25 dB. The in-band noise is set by the
sampled OTA thermal noise, flicker and the kT/C, in that order, and the
total of every term leaves about 6 dB above the 64 dB row.

Spectrum and input level
------------------------

The plots come from ``make model-plots`` on the tt parameters of the
clean-clone CI run of commit c391ead (run folder build/signoff/serapha of
that clone), model, and their titles name that run.
The first shows the model's output spectrum for a 100 Hz sine at 0.30 of the
reference, with the 390 Hz band marked. The second shows the SNDR against
input level at 100 Hz.

.. image:: model_spectrum.png

.. image:: model_sndr_level.png

Layout
------

The OTA with its CMFB and bias mirror is drawn by ``layout/ota.tcl`` from the
kit's device generators, in 9409 um2, with an ABBA input pair between
dummies and the load row between dummies of its own.
The picture comes from ``make layout-png``. The rest of the modulator is not
drawn in this release.

.. image:: ota_layout.png

Decimator
---------

The decimator takes DOUT on the modulator clock. Three 22-bit integrators run
at 100 kHz and three combs at 781.25 Hz, and word_valid marks each new word.
A word loaded at clock n covers the 382 bits up to clock n - 3. DOUT changes
shortly after the rising CLK edge, so the decimator should be clocked on the
falling edge, as its testbench does. The routed block meets timing at a
20 MHz clock, two hundred times the modulator's, at both Liberty corners with
a 5 percent derate. The kit's density rules were not run on the block alone,
because they hold for the whole chip after its fill.

Serapha3, the third-order variant
---------------------------------

Serapha3 runs the same OTA and comparator through three integrations a
sample, each in one third of the 10 us period, from a 300 kHz CLK. The
phases come from a self-correcting ring of three kit flip-flops that runs
from power-up and through reset. The third integrator (Cs3 2 units, Cf3 4
units, a3 = b3 = 0.5) feeds the comparator, and its loop filter opened at
the comparator is

.. math::

   L_3(z) = \frac{z^{-1}(0.5 - 0.921875 z^{-1} + 0.4375 z^{-2})}{(1 - z^{-1})^3}

Cs3 and Cf3 are twice the plan's 1 and 2 units, so that the third
integration, whose feedback factor is the lowest of the three, settles
within its phase at slow. The SCLK output gives the 100 kHz sample clock
for the decimator, and DOUT changes shortly after its rising edge.

============================================== ============== ==============
quantity, at tt                                 Serapha        Serapha3
============================================== ============== ==============
SNDR on the model, 100 Hz at 0.30 of the ref.   71.2 dB        74.0 dB
in-band noise at 70 C, an estimate from .noise  29.1 uVrms     29.0 uVrms
total power at 1.2 V and 27 C                   4.92 uW        5.08 uW
Schreier figure of merit, SNDR + 10 log(BW/P)   150.2 dB       152.8 dB
============================================== ============== ==============

Serapha's figures come from the clean-clone CI run of commit 6d13f37.
Serapha3's come from the clean-clone CI run of commit 87df219, which ended
SIGNOFF PASS for the variant (model, and schematic with the extracted OTA).
The variant's rows at every corner are in its results table below, and the
README gives the worst corner of each.

.. include:: results_serapha3.rst

The variant's error budget comes from ``make error-budget3`` on the tt
parameters of the clean-clone CI run of commit 87df219 (run folder
build/signoff/serapha3 of that clone), in the same way as Serapha's: the
model with one term at a time over the ideal loop, the mean noise power over
seeds 1 to 8 (1 to 4 for the noise terms), 65536 samples each, with 10 uV
of dither.

.. list-table:: Serapha3's error budget at tt, model, 100 Hz sine at 0.30 of the reference
   :header-rows: 1

   * - Term alone over the ideal loop
     - In-band noise, input-referred
     - SNDR
   * - quantisation, ideal loop with dither
     - 7.6 uVrms
     - 84.5 dB
   * - kT/C of Cs1 in phase 1, of Cs2 and of Cs3
     - 9.0 uVrms
     - 80.7 dB
   * - OTA thermal and leakage, sampled
     - 20.0 uVrms
     - 75.5 dB
   * - OTA flicker
     - 13.2 uVrms
     - 78.4 dB
   * - finite gain
     -
     - 0.2 dB lost
   * - settling and slew, each phase from the previous phase's output
     -
     - 0.1 dB lost
   * - every term, as in the model bench
     - 27.4 uVrms
     - 73.4 dB

The third-order loop's quantisation noise lies 11 dB under Serapha's, and
its ideal loop moves by only 0.3 dB between seeds (84.3 to 84.6 dB), so the
variant's SNDR is set by the circuit: the sampled OTA thermal noise, the
flicker and the kT/C, in that order, as in Serapha. The gain and settling
losses lie within that spread and are not resolved. The total leaves about
9 dB above the 64 dB row and 1.4 dB above the 72 dB stretch.

The plot comes from ``make model-spectrum3`` on the tt run of the variant's
model bench in the same CI run, and its title names that run. The output
power steps up by about 7 dB at 35 kHz. These are the pattern tones of a
1-bit loop: an input that dwells at u makes the bitstream repeat with tones
at fs (1 - |u|) / 2 and above, and the sine of 0.30 dwells at its peaks, so
its tones start at 35 kHz. ``make tones3`` on the same run finds the step at
35, 40 and 45 kHz for sines of 0.30, 0.20 and 0.10, where fs (1 - A) / 2
reads 35, 40 and 45 kHz. The tones lie far above the 390 Hz band, in the
sinc3 decimator's stop band; their level after the decimator was not
computed.

.. image:: model_spectrum_serapha3.png
