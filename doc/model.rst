Real-number model
=================

The model in ``model/serapha.sv`` is the modulator's loop written as its
charge balances, one step per phase. It runs in Icarus (``iverilog -g2012``)
and takes its non-ideal parameters from short block runs at the same corner,
so the SNDR rows, which need 65536 samples, are judged on the model and not on
a transient of the whole loop.

Operation
---------

Each rising clock edge loads the DAC register with the last decision. Phase 1
then runs the second integrator, the comparator decides on x2 as phase 1
ends, and phase 2 runs the first integrator on the input that Cs1 held at the
end of phase 1. In units of the reference, with an OTA gain A, the first
integrator of period n is

    x1[n] = (Cf1 (1 + 1/A) x1[n-1] + Cs1 (u[n] - d[n]) + Cp x2[n] / A) / (Cf1 (1 + 1/A) + (Cs1 + Cp) / A)

and the second one has the same form with Cs2, Cf2 and x1[n-1]. The Cp term
is the charge that the shared summing node carries from the other phase.
The result is the value that the OTA would reach with infinite time.

One OTA serves both integrators, so a phase does not start from its own
integrator's last value. It starts from wherever the other phase left the
OTA's output, which holds the other integrator's state. In the gap between
the phases both feedback capacitors are off and the OTA runs open loop. Its
summing nodes keep the error that they had as the phase ended, so the output
goes on at the slope that it had then, and the phase starts from

    v_start = v_end + s_end t_gap

where v_end and s_end are the output and its slope at the end of the other
phase. From there the output settles toward the charge-balance result for
t_phase at the phase's own feedback factor, beta = Cf / (Cf + Cs + Cp), with a
time constant of 1 / (2 pi beta f_u). Where the step needs a steeper slope
than the slew rate, a slewing stretch comes first. For example, when x1
moves from 0.0625 to 0.375 after a phase 1 that ended at x2 = -0.05, the
output has to cover 0.425 of the reference in phase 2 and not 0.3125. The
whole residue at the end of the phase is kept in the state, which overstates
it by about 1 / (1 - beta).

With the tt figures of the model bench (1.34 MHz, 0.64 V/us) the longest step
is slewing for about 0.4 us and then has some 29 time constants left, so
settling costs nothing measurable. An OTA of 0.3 MHz and 0.06 V/us, on the
other hand, loses about 25 dB of SNDR (model with its default capacitors,
seed 1: 73.8 dB ideal, 48.7 dB slow). ``tests/model_run.test`` holds both
cases: the slow OTA must lose more than 10 dB and the budget's OTA less than
0.5 dB (it loses nothing at seed 1). The same test runs a copy of the model
in which each phase settles from its own integrator's value, and that copy
must lose less than 10 dB with the slow OTA, which shows that the test tells
the two apart.

Noise enters at the input of the first integrator as white OTA noise, 1/f
noise and the sampled kT/C of Cs1. The noise bench takes the noise across
Cf1 with every switch of the network in place, and in phase 2 the switches
that connect Cs1 to the reference and to the summing node are in that
circuit. Their thermal noise, band-limited by the closed loop, is the
transfer half of Cs1's kT/C, and it is already in the sampled white term. The
model therefore adds only the phase-1 sampling of Cs1, kT/Cs1 on each side or
2kT/Cs1 differential. The kT/C of Cs2 is different. Cs2 samples the OTA output
in phase 2 and gives up its charge in phase 1, and neither half reaches the
noise across Cf1 or the phase-1 summing-node noise that the estimate carries
over through Cp, so both halves stay in (4kT/Cs2). It enters at x1, behind
the first integrator, and is small in band.

The 1/f generator adds sixteen one-pole sections, three to a decade from
0.5 Hz, which follow K/f within 0.3 dB and stay flat below the band. Every
generator is ``$dist_normal`` from one seed parameter.

In reset both integrators are cleared, and the comparator decides on x2 = 0.
That decision is a tie, which the offset figure (31 uV, the middle of its
last bisection interval) cannot settle, so the model takes it as the
parameter ``reset_decision``. The DAC register loads it at the first clock
after release, and its default of 0 is the ideal comparator's answer.

With the default parameters the loop is ideal, and ``serapha_model`` can be
instantiated with no override. x2 of the ideal filter then follows
L(z) = z^-1 (0.125 - 0.09375 z^-1) / (1 - z^-1)^2 exactly, which the model
bench checks on every run against a bit sequence and its impulse response
(``model.impulse_error``, at most 1e-9). The ideal loop gives 73.8 dB SQNR at
0.30 of the reference and a mean of 0.2422 over 256 cycles from reset at 0.25.

Ports and parameters
--------------------

.. list-table::
   :header-rows: 1

   * - port of serapha_model
     - direction
     - description
   * - clk
     - input
     - 100 kHz, high in phase 1
   * - rst_n
     - input
     - low clears both integrators and the DAC register
   * - u
     - input, real
     - differential input in units of the reference, sampled as clk falls
   * - dout
     - output
     - the DAC register, as on DOUT, 1 for +1

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - taken from
   * - cs1, cf1, cs2, cf2
     - 0.75, 3, 0.125, 1 pF
     - cap_cmim units of sc_network in the netlist, at the corner's density
   * - cp
     - 0
     - summing-node capacitance that the noise deck (``benches/noise.sp``) measures
   * - ota_gain
     - 1e300
     - DC gain of ``benches/model_ota.sp``, the ota bench's AC set-up
   * - ota_ugbw
     - 1e300 Hz
     - loop crossing of each phase over its feedback factor, the slower phase
   * - ota_slew
     - 1e300 V/s
     - differential slew of ``benches/model_slew.sp``, the slower edge
   * - t_phase1, t_phase2
     - 4.985 us
     - from the later of a phase's late and early lines rising to its early line falling, ``benches/model_clock.sp``
   * - t_gap1, t_gap2
     - 15 ns
     - from the other phase's early line falling to this phase's start, the same run
   * - white_vrms
     - 0
     - sampled thermal and leakage terms of the noise estimate, times OSR per sample
   * - flicker_v2
     - 0
     - in-band flicker of the noise estimate over ln(390 / 0.5)
   * - temperature
     - 0 K
     - the corner's temperature, for kT/C
   * - comparator_offset
     - 0 V
     - bisection of ``benches/model_comparator.sp`` to about 60 uV
   * - reset_decision
     - 0
     - the comparator's decision in reset, 1 for +1
   * - seed
     - 1
     - the run's seed

The noise terms are those of the noise bench's estimate, taken at the
corner's own temperature and not at 70 C. The comparator's offset at the
three corners is below the bisection's resolution, so the bench prints the
middle of its last interval (31 uV).

Bench and figures
-----------------

The ``model`` bench (``benches/model.tcl``) runs five block decks through the
corner's header and netlist, prints every parameter, checks the loop filter,
and prints ``sndr_db`` for a 100 Hz sine at 0.30 of the reference over 65536
samples. The SNDR comes from a four-term Blackman-Harris window and tcllib's
FFT, with the tone's main lobe as signal and every other bin from 0.5 to
390 Hz as noise. The first line of its log names the commit that it ran. A
whole corner takes about 75 s.

The decks take nothing that the netlist already says. ``model_clock.sp`` runs
the clock generator for one period with the switches, the OTA, the DAC logic
and the comparator on its lines, and prints both phase lengths and both gaps,
which must fill the 10 us period. The noise deck runs first, because its
measured summing-node capacitance (191 fF at tt) goes into the OTA and slew
decks as the parameter ``cp``. Each integrator capacitor goes into them as one
cap_cmim rectangle with the area and perimeter of its units in the netlist
(Cs1 is 104.2 by 4.74 um for six 9.075 um units), so it has their capacitance
at every corner. The OTA's own input capacitance is also in the summing-node
figure, so those two decks count it twice, and the bandwidth that they give
is a few percent low. ``tests/model_params.test`` checks that a netlist with
two more units of Cs1 changes Cs1's rectangle and nothing else, and that the
decks type no capacitor size.

The tt figures in this document come from the model bench run of commit
36ffffc (``signoff sim signoff/serapha.toml model --corner tt --out
build/sim_model_tt``, extracted OTA), which read 70.9 dB of SNDR. Runs at
slow and fast on commit 3c86bc1, whose model and benches are those of
36ffffc, read 71.3 and 70.0 dB, with phases of 4.971 and 4.983 us and gaps
of 29 and 17 ns.

``benches/model_params.tcl`` and ``benches/model_run.tcl`` hold the same steps
as procedures for other benches: ``model_params::derive`` returns the
parameters of a corner, and ``model_run::bits`` runs the model with them from
reset, as the transistor loop bench does, and returns the bitstream. Each run
also leaves its states, x2 as phase 1 ends and x1 as phase 2 ends, in
``states.txt``. The netlist must hold ota, comparator, sc_network, dac_logic
and clockgen.

Model against transistors
-------------------------

The loop bench runs the model for the same 256 cycles from reset as the
transistor loop, at the same corner, with its noise terms off (devices make
no noise in an ngspice transient) and with the transistors' first bit as its
reset decision. The transistor deck prints the bit and both states of every
period. The bench then prints three figures.

.. list-table::
   :header-rows: 1

   * - figure
     - what it counts
     - limit
   * - model_gap
     - the two 256-cycle means apart
     - at most 0.01
   * - bits_differ
     - bits of the 256 that differ
     - at most 32
   * - state_error
     - largest difference of x1 and of x2, in units of the reference, over the first 40 periods and before any differing bit
     - at most 1/128

The mean cannot tell the two apart. The first integrator's charge balance
over the run makes the sum of the bits 64 - 4 x1 at its end, so for any
stable loop the mean is 0.2422 or 0.25. The two other rows come from the same
charge balances.

At u = 0.25 with the specified coefficients every state of the ideal loop is
a multiple of 1/128 of the reference, and x2 is never zero at a decision.
Over each 16-period cycle of its pattern x2 sits one step (1/128) from zero
at one decision, two steps at one more, and further at the rest. The model
and the transistors hold the same charge balances, and differ only by what
the model leaves out or approximates: the charge that the switches and the
comparator leave, the gain of the OTA over its swing, the charge that the
shared OTA carries from one phase to the next beyond Cp x/A, and the
comparator offset to 31 uV. While their states stay within one step of each
other, only a decision that sits within a step of zero can part, so the
state difference is held under 1/128. A per-period error e that the model
leaves out sums in x2 to about a2 e n^2 / 2 over n periods, and the window of
40 periods (two and a half cycles of the pattern) therefore holds e under
about 1e-4 of the reference. A longer window would not be fairer, because
the states of runs that stay in step longer drift further apart before a
decision parts, so a run that parts early would score better.

Charge balance on Cf1 also bounds what a parted decision does. x1 of either
run stays between about -0.2 and 0.5, so the bit sums of the two runs can
differ by one step (two) at most, and every differing bit that opens a slip
is followed by one that closes it. With one decision in each 16-period cycle
open to a slip, at most 2 bits of every 16 can differ, so bits_differ is held
at 32. After a slip the states are no longer in step: that period moves x1
by 2 b1 = 0.5 and x2 by 2 b2 = 0.25, and x2 keeps a2 times 0.5 when the slip
closes, so no state is compared after the first differing bit.

The loop bench run at tt of commit 3c86bc1 (``signoff sim
signoff/serapha.toml loop --corner tt --samples 0 --out build/sim_loop_tt``,
extracted OTA, 23 minutes) read 19 differing bits, all in slip pairs from
period 143 on, and a state difference of 0.0041 of the reference over the
first 40 periods, against a mean gap of 0.0078. Model runs with one parameter
wrong, against that run's state table and with the tt parameters of the
model bench otherwise, give the figures below.

.. list-table::
   :header-rows: 1

   * - model
     - bits_differ
     - state_error
   * - as derived
     - 19
     - 0.0041
   * - Cs1 2 percent too large
     - 20
     - 0.019
   * - OTA gain of 300
     - 34
     - 0.021
   * - OTA of 0.3 MHz and 0.06 V/us
     - 76
     - 0.026
   * - comparator offset of 5 mV
     - 38
     - 0.0015, parted at period 7
   * - ideal loop
     - 22
     - 0.0029

The ideal loop passes too. At tt the OTA's own terms move the states by less
than the circuit's departures from the loop equations, so these rows catch a
model that is wrong by a few percent of a capacitor, an order of magnitude of
gain or bandwidth, or a millivolt-sized offset, and not the finer terms.

The transistor loop's own steps against the loop equations show where the
two runs part. Over the 256 periods of the same tt run a least-squares fit
of each step's error gives, in units of the reference,

.. list-table::
   :header-rows: 1

   * - step error
     - constant
     - on x1[n-1]
     - on x2[n-1]
     - on d[n]
   * - x1, transistors
     - -0.44e-4 (-1.7e-4 u)
     - -2.2e-4
     - 1.6e-4
     - 1.4e-4
   * - x1, model
     - -0.26e-4 (-1.05e-4 u)
     - -1.0e-4
     - 0.2e-4
     - 1.05e-4
   * - x2, transistors
     - 1.0e-4
     - -0.9e-4
     - -1.7e-4
     - 1.0e-4
   * - x2, model
     - 0
     - -0.5e-4
     - -1.0e-4
     - 0.5e-4

The first integrator's in-loop errors are 1.3 to 8 times the model's
finite-gain terms, and the second integrator gains about 1e-4 of the reference
a period that the model does not hold. A 24-cycle run of the same deck at tt
with the schematic OTA in place of the extracted one (the netlist of a
``--schematic`` model bench run, run by hand in ngspice) gave the same
coefficients within about 15 percent, so the layout is not their cause. They
are far inside the loop_filter row and move no SNDR figure, but at this input
they drift x1 of the two runs apart by about 4e-5 of the reference a period,
x2 follows, and after 143 periods a decision near zero parts. Neither a lower
gain for both phases nor for the first integrator alone keeps the runs in step
longer (the first slip comes at period 55 to 71 instead), so the mend is a
closed-loop measure of each phase's step error, which this model does not yet
take.

Runs at slow and fast of commit 9b35a4f, whose benches are those of 3c86bc1
(``--corner slow`` and ``--corner fast``, 22 minutes each, two side by
side), miss one row each.

.. list-table::
   :header-rows: 1

   * - corner
     - bits_differ
     - state_error
     - first differing bit
   * - tt
     - 19
     - 0.0041
     - 143
   * - slow
     - 10
     - 0.021, missed
     - 63
   * - fast
     - 36, missed
     - 0.0050
     - 55

At slow the transistors' x1 leaves reset 0.0034 of the reference away from the
model's cleared x1 (0.0007 at tt), and x2 takes a2 times that each period,
0.021 after 40 periods. The model clears both integrators exactly, so the
charge that the reset switches leave at release is the cause, and it lies in
the circuit. At fast the transistor loop's step errors are about three times
those at tt (on u -4.6e-4, on x1 -5.6e-4, on d 2.9e-4 for the first
integrator), the runs drift apart by about 1.3e-4 of the reference a period,
and they part first at period 55 and 18 times in all. Both rows stay open
until the model takes the reset charge and the closed-loop step errors from
block runs.

Error budget and plots
----------------------

The error budget of the datasheet comes from ``make error-budget``, which runs
the model with each term alone on top of the ideal loop. The flicker term
reads low there because the record's 1.5 Hz bins leave out the band's first
octave and a half. ``make model-plots`` and ``make error-budget`` take the
parameters from the log of one model bench run (``MODEL_RUN``, by default
``build/sim_model_tt/spec/model/tt``), and name it by the commit that its log
records and the signoff command that its folder implies. The pictures need
gnuplot. Both below come from the tt run named above.

.. image:: model_spectrum.png

.. image:: model_sndr_level.png
