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

In reset both integrators are cleared and the OTA's outputs are shorted, and
the comparator decides on x2 = 0. That decision is a tie, which the
comparator's own offset figure (31 uV, the middle of its last bisection
interval) cannot settle, so the model takes it as the parameter
``reset_decision``. The DAC register loads it at the first clock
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
     - DC gain of ``benches/model/ota.sp``, the ota bench's AC set-up
   * - ota_ugbw
     - 1e300 Hz
     - loop crossing of each phase over its feedback factor, the slower phase
   * - ota_slew
     - 1e300 V/s
     - differential slew of ``benches/model/slew.sp``, the slower edge
   * - t_phase1, t_phase2
     - 4.985 us
     - from the later of a phase's late and early lines rising to its early line falling, ``benches/model/clock.sp``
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
     - bisection of ``benches/model/comparator.sp`` to about 60 uV
   * - reset_decision
     - 0
     - the comparator's decision in reset, 1 for +1
   * - seed
     - 1
     - the run's seed

The noise terms are those of the noise bench's estimate, taken at the
corner's own temperature and not at 70 C. The comparator's own offset at
the three corners is below the bisection's resolution, so its run prints the
middle of its last interval (31 uV). In the loop the quantiser decides at
about minus 1.1 to minus 1.4 mV of x2 instead, for the reason given under
"The quantiser's threshold in the loop" below, which the model does not yet
take.

Bench and figures
-----------------

The ``model`` bench (``model/bench.tcl``) runs five block decks through the
corner's header and netlist, prints every parameter, checks the loop filter,
and prints ``sndr_db`` for a 100 Hz sine at 0.30 of the reference over 65536
samples. The SNDR comes from a four-term Blackman-Harris window and tcllib's
FFT, with the tone's main lobe as signal and every other bin from 0.5 to
390 Hz as noise. The first line of its log names the commit that it ran. A
whole corner takes about 75 s.

The decks take nothing that the netlist already says. ``benches/model/clock.sp`` runs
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

``model/params.tcl`` and ``model/run.tcl`` hold the same steps
as procedures for other benches: ``model_params::derive`` returns the
parameters of a corner (``model_params::from_blocks`` reads them again from
the logs of a finished run), and ``model_run::bits`` runs the model with them
from reset and returns the bitstream. Each run also leaves its states, x2 as
phase 1 ends and x1 as phase 2 ends, in ``states.txt``. ``model_run::steps``
runs the model over a transistor record, as described in the next section.
The netlist must hold ota, comparator, sc_network, dac_logic and clockgen.

Model against transistors
-------------------------

The loop bench runs the 256-cycle transistor loop at 0.25 of the reference and
then the model over the same record, with the model's parameters from the
corner's own block runs and its noise terms off (devices make no noise in an
ngspice transient). The transistor deck writes one row a period to
``loop_states.txt``: the bit d[n] read in mid phase 1, x2[n] 100 ns before
phase 1 ends, x1[n] 100 ns before phase 2 ends, and the input and the
reference at the x2 instant. The bench divides the states and the input by
that reference.

Two free-running loops of one bit cannot be compared state by state for long.
A tie at a decision, or a few millivolts of difference at the start, parts
them for good, and from then on the states tell of the slip and not of the
model. So we compare one period at a time. ``model/step_tb.sv`` runs
``serapha_model`` over the record and sets its state before each phase:

* in the gap before phase 1 of period n, x1 and x2 of the filter take the
  transistors' x1[n-1] and x2[n-1], the OTA's output takes x1[n-1] (where
  the transistors' phase 2 left it), and the comparator's output takes the
  transistors' d[n], so the DAC register loads their bit at the rising edge;
* phase 1 then runs the model's own charge balance and settling, after the
  drift over the gap at the slope that the model's previous phase ended
  with, and the model's comparator decides on its x2[n];
* after that decision, x2 and the OTA's output take the transistors' x2[n],
  where their phase 1 left the shared OTA, and phase 2 runs on u[n].

Each model state is thus one phase of the model's own equations away from the
transistors' states, so an error shows in the period where it is made and does
not pile up. Period 0 has no previous row. The testbench loads its states at
the end, with the OTA's output at rest, and the bench compares from period 1
on.

The free-running comparison of the two means stays, and starts from the
transistors' period 0. Its bit is the register's load of a decision that the
comparator took in reset on a tie (x2 held at zero), which the model cannot
settle. The model therefore takes that bit and both states at the end of
period 0 from the record, and runs on with its own decisions.

.. list-table::
   :header-rows: 1

   * - figure
     - what it counts
     - limit
   * - model_gap
     - the two 256-cycle means apart, the model running free from the
       transistors' period 0
     - at most 0.01
   * - state_error
     - largest difference of x1[n] and of x2[n], periods 1 to 255, in units
       of the reference
     - at most 3e-4
   * - bits_differ
     - decisions of the model on its x2[n] that differ from the transistors'
       d[n+1], where the transistors' x2[n] lies more than the state_error
       limit from zero
     - 0
   * - ties
     - decisions where the transistors' x2[n] lies within the state_error
       limit of zero, printed only
     -

The mean cannot tell the two apart. The first integrator's charge balance over
the run makes the sum of the bits 64 - 4 x1 at its end, so for any stable loop
the mean is 0.2422 or 0.25, and model_gap can read only 0 or one step of
0.0078.

The limit of state_error
~~~~~~~~~~~~~~~~~~~~~~~~

A model that is right differs from the transistors by the terms that it leaves
out, and the limit is their sum at the worst corner. The largest step that the
shared OTA's output makes at this input is 0.44 of the reference in phase 1
(from x1[n-1] to x2[n]) and 0.38 in phase 2, both in the ideal loop and in the
tt record.

.. list-table::
   :header-rows: 1

   * - term left out
     - in x2
     - in x1
   * - charge that the OTA's input takes as its output moves, beyond Cp x / A
     - 1.5e-4
     - 0.5e-4
   * - charge of the early switches that differs between the two sides
     - 0.8e-4
     - 0.3e-4
   * - ngspice's resolution of the recorded states
     - 0.7e-4
     - 0.7e-4
   * - the OTA's gain over the output swing
     - under 1e-5
     - under 1e-5
   * - settling, with the switches' resistance
     - under 1e-9
     - under 1e-9
   * - sum
     - 3.0e-4
     - 1.5e-4

The first term is the largest. The model carries charge from one phase to the
next only through Cp, as Cp x / A. The OTA's own input takes more, because its
input pair couples to its internal nodes, which move with the output.
``scripts/ota_memory.tcl`` measures it with ``benches/model/carry.sp``, the
phase 2 copy of the OTA deck with its loop break driving the summing nodes
while the output steps by 0.3 V (0.5 of the reference). On the headers,
netlists and noise runs of the three loop runs named below (``tclsh
scripts/ota_memory.tcl RUN_FOLDER OUT_FOLDER``), the input takes 42.7 aC a
side at tt, 42.6 aC at slow and 45.5 aC at fast. At fast, with Cf2 at the low
capacitor corner (0.90 pF), that moves x2 by 2 x 91 aC / (0.90 pF x 0.6 V) =
3.4e-4 for a step of one reference, or 1.5e-4 for a step of 0.44. Cf1 is three
times Cf2, so x1 takes a third of it.

Bottom-plate sampling leaves only the early switches' charge on the
integrators. Each is a 1/0.3 um NMOS with 2.24 nm of oxide, which holds about
2.1 fC in its channel at 0.45 V of overdrive and 0.5 fC in its overlap at a
1.2 V swing, and releases it onto the shared summing node as its phase ends.
The two sides cancel except where the DAC plate's switch differs (a PMOS to
VREFP on one side and an NMOS to VREFN on the other, swapped with d). We allow
1 percent of the channel charge, 21 aC a side, which is 0.8e-4 of the
reference on the 0.90 pF of Cf2 at fast.

Each recorded state is the difference of two outputs that ngspice solves to
its vntol of 10 uV, and each comparison reads two states (the start and the
end), so 40 uV or 0.7e-4 of the reference is lost in the record itself. With
the output held at 0 and at +-0.3 V, the OTA's gain reads 72.06, 71.91 and
71.75 dB at tt and 71.16, 70.86 and 70.78 dB at slow, and 72.22, 72.12 and
71.92 dB at fast, so the gain that the model takes from the mid-point is off
by at most 4.5 percent over the swing, which moves a state by (Cs + Cp) / Cf x
0.5 x 0.045 / A, about 2e-6. The OTA is slowest at fast (1.34 MHz and 0.52
V/us), where the largest step slews for 0.5 us and then has 28 time constants
of 0.16 us left. The switches in series with Cf1 and Cf2 add a few nanoseconds
to that time constant.

The sum in x2, 3.0e-4, sets the limit at 3e-4 of the reference (180 uV of
differential output). The loop_filter row's one-step errors against the ideal
loop equations (0.00016 at slow and 0.00018 at tt in the runs below) include
the finite gain that the model holds, and lie under it too.

The limit of bits_differ
~~~~~~~~~~~~~~~~~~~~~~~~

Where the state rows hold, the model's x2[n] lies within 3e-4 of the
transistors'. When the transistors' x2[n] is farther than that from zero, both
lie on the same side, and a model whose comparator decides on the sign of x2
(with its 31 uV offset) must take the transistors' decision. Such a decision
that differs is a model error, so the limit is 0. A decision where the
transistors' x2[n] lies within 3e-4 of zero is a tie, which either answer may
take. Ties are printed and not judged. The band comes from the state_error row
of ``signoff/serapha.toml``, which the bench reads, so the two cannot drift
apart.

Figures
~~~~~~~

The tt and slow records are the loop bench runs of commit 58aa93c (``signoff
sim signoff/serapha.toml loop --corner tt`` and ``--corner slow``, run folders
``/work/runs/landed_tt`` and ``/work/runs/landed_slow``, extracted OTA), and
the comparison of commit 295579c was run on each record and its block runs
with ``tclsh benches/loop.tcl RUN_FOLDER OUT_FOLDER``. The fast record is the
loop bench run of commit 8307020, the leaner circuit of 0bf9f97 with this
comparison in the bench (``signoff sim signoff/serapha.toml loop --corner fast
--samples 0 -j 1 --out /work/runs/model_loop_fast``, extracted OTA), and its
wrong models were run on it in the same way with commit 0474cb8. A wrong model
takes its parameters after the folders (for example ``ota_gain 300``). The
ideal loop takes an infinite gain, bandwidth and slew, no Cp and no offset.

.. list-table:: state_error, at most 3e-4
   :header-rows: 1

   * - model
     - tt
     - slow
     - fast
   * - as derived
     - 0.00013
     - 0.00011
     - **0.00035, missed**
   * - Cs1 2 percent too large
     - **0.0063**
     - **0.0063**
     - **0.0066**
   * - OTA gain of 300
     - **0.0014**
     - **0.0014**
     - **0.0011**
   * - OTA of 0.3 MHz and 0.06 V/us
     - **0.012**
     - **0.011**
     - **0.012**
   * - ideal loop
     - 0.00018
     - 0.00016
     - **0.00047**

.. list-table:: bits_differ, 0 allowed
   :header-rows: 1

   * - model
     - tt
     - slow
     - fast
   * - as derived
     - **1, missed**
     - 0
     - 0
   * - Cs1 2 percent too large
     - **1**
     - 0
     - 0
   * - OTA gain of 300
     - **1**
     - 0
     - 0
   * - OTA of 0.3 MHz and 0.06 V/us
     - **1**
     - **1**
     - **1**
   * - ideal loop
     - **1**
     - 0
     - 0

Every wrong model misses state_error at every corner, by a factor of 3 or more
against the derived model. The derived model meets it at tt and slow with a
margin of 2.3 or more, and misses it at fast. The ideal loop meets it at tt
and slow too, because the OTA's finite gain moves a state by about 1e-4 at
most there, under the terms that the model leaves out. model_gap is 0.0078 at
tt and 0 at slow and fast. One tie was seen at tt (x2 at -0.12 mV in period
142) and one at fast. The tt and slow runs read 18 and 39 differing bits and
0.0030 and 0.0149 in the free-running comparison that this one replaces. At
slow the transistors' first integrator leaves reset a few millivolts from
zero, which parted the free runs, and the stepped model is as close to the
transistors there as at tt.

``tests/loop.test`` runs the same comparison on the first 40 periods of the tt
record (``tests/cases/loop_tt_record.txt``) with that run's parameters
(``tests/cases/loop_tt_params.txt``), both written by
``scripts/loop_case.tcl``. The derived model reads 0.000127 there and meets
both rows, and the three wrong models read 0.0063, 0.0014 and 0.010.

A least-squares fit of each period's difference (transistors less model, from
the stepped table that the comparison leaves in ``OUT_FOLDER/model_steps``) to
a constant, x1[n-1], x2[n-1] and d[n] leaves under 1e-5, so the difference is
almost wholly linear in the states. In x2 it is 2.3e-4 x1[n-1] less 2.5e-4 to
2.6e-4 x2[n-1] at tt and slow, about equal and opposite, which is the OTA's
carry over a step from x1 to x2. The measured 42.7 aC for 0.3 V gives 2.9e-4
for a step of one reference on 1 pF, against 0.5e-4 that the model holds
through Cp, so the carry accounts for it. The model could take the carry from
``benches/model/carry.sp`` as a parameter of its own. The bit term is 3e-5 to
4e-5, within the allowance for the early switches.

At fast the same fit gives 6.7e-4 x1[n-1] less 7.1e-4 x2[n-1] in x2, and
4.1e-4 x2[n-1] less 4.0e-4 x1[n-1], with 1.7e-4 d[n], in x1. With the 0.5e-4
that the model holds, the transistors carry about 7.4e-4 into x2 for a step of
one reference, twice the 3.4e-4 that the OTA's input takes at fast, and the
largest difference, 0.00035 in x1 at period 188, exceeds the budget. Settling
within the phase is not the cause. In the settling bench at fast (commit
0474cb8, ``signoff sim signoff/serapha.toml settling --corner fast``,
extracted OTA) the differential output moves by under 1 uV in the last
microsecond of every phase, against 60 uV for 1e-4 of the reference. An off
1/0.3 um switch leaks 4.1 pA at fast with its gate at 0 V, its source at 0.2 V
and its drain at 0.3 V (0.06 pA at tt, an operating point of the device alone
behind each run's header), which over the first microsecond of a phase is a
few aC against the 40 aC or so that the excess needs. The OTA's open-loop gain
at fast follows one pole from 100 Hz to 100 kHz within 1 percent
(``benches/model/ota.sp`` behind the fast header, with the gain read from 10
Hz to 1 MHz), so no slow doublet holds the output back, and a term in the
comparator's decision d[n+1], which would carry its kickback, reads under 1e-5
in the fit. Written against each phase's own step, the difference at fast is
7.6e-4 (x1[n-1] - x2[n]) in x2 and about 4e-4 (x2[n] - x1[n]) in x1, so each
phase ends pulled back toward where the OTA started, by two to three times the
charge that its input takes. The leakage is the likeliest lead. A 24-cycle
copy of the fast loop deck (``/work/runs/model_loop_fast``, run by hand in
ngspice with the summing nodes saved) shows both summing nodes dipping to
about 0.2 V as each phase starts, and one side to 0.08 V in some periods. With
the switch's current against its low terminal at fast (2.8 pA at 0.21 V, 71 pA
at 0.11 V), one off switch passes up to 14 aC more on one side than on the
other in such a period and under 1 aC in most. Three or four off switches on
each node could give the 40 aC in the worst periods, but not the carry of
every period.

Three 24-cycle copies of the fast loop deck of 6d13f37 (``/work/runs/c1``,
run by hand in ngspice, schematic, with the model stepped from each record
on the CI run's fast block runs) settle where it lies. The model's largest
one-period difference over those cycles reads 3.4e-4 of the reference with
the network as it was, and 0.48e-4 with the 18 NMOS switches on the summing
nodes and the top plates replaced by ideal voltage-controlled switches
(2.6 kOhm on, 1e14 Ohm off), with every bit the same. With those switches at
1/1 um it reads 8.9e-4, and at 1/0.13 um 1.1e-4. The fraction of the OTA's
step that each phase falls short by (the fit above, per record) follows the
same order: 1.2e-3 at 0.3 um, 3.3e-3 at 1 um, 0.38e-3 at 0.13 um and 0.14e-3
with ideal switches. So it is no leakage, which a longer device would cut,
but something that grows with the switches' gate area, such as the channel
charge that they hold while the summing node dips; which part of it is not
traced. With those switches at the minimum length the clean-clone CI run of
a9e2b7c stopped twice at slow: the start-up bench with "timestep too small"
at 5.07 us at node ibias, and the quantiser deck's first operating point, so
the network keeps its 1/0.3 um switches and state_error stays open at fast.

The quantiser's threshold in the loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone CI run of 6d13f37 the transistors at slow decided +1 in
periods 17 and 142 on an x2 of -0.958 and -0.299 mV, read 100 ns before CLK
falls, and bits_differ read 2 against a model that decided at the
comparator's own 31 uV. A 19-cycle copy of that slow loop deck, run by hand
in ngspice with the summing nodes, the strobe, early phase 1 and the
comparator's inner nodes saved (``/work/runs/q1``, schematic), gives the
same states and shows the cause in period 17:

- x2 holds -0.958 mV until CLK falls. As early phase 1 falls, the summing
  nodes' common mode drops by 43 mV and x2 moves by only +0.11 mV.
- The strobe then rises, the comparator's tail turns on and its precharged
  nodes fall, and within about 1 ns, while the latch is still resolving, the
  open-loop OTA output difference rises to +0.50 mV. The comparator decides
  +1. Some 10 ns later x2 is back at -0.85 mV and drifting down.

Over the 19 periods of that copy and of two more at inputs of 0 and -0.25
of the reference, the move 4 ns after the edge reads +0.8 to +2.0 mV near
x2 = 0, +1.1 to +1.7 mV in most periods, with either bit held in the DAC
and at any of the three inputs; it is smaller for a large positive x2 and
larger for a large negative one. Why a circuit drawn the same on both sides
moves one way is not traced. The architecture document expects such a move
in the strobe window and says that the loop shapes it like comparator
offset, so the model takes it as one.

``benches/model/quantiser.sp`` measures it as a block run at the corner. It
holds one instance of the modulator, as the loop bench does, in reset during
phase 1, releases it with both integrators empty, drives a chosen charge
from one summing node into the other for 100 ns, and lets CLK fall once,
2.2 us later. It bisects that charge until the decision turns, and the
threshold is the middle between the x2 of the last runs on either side, read
100 ns before the edge. The CMFB control node is held in the operating point
by a servo behind a 1 kH inductor, so no start-up is simulated, and each
decision takes about 8 s. Because the deck holds the modulator as the loop
bench does, with no other device that draws mismatch, a mismatch sample
gives it the loop's own comparator and OTA; the comparator's own offset run,
another deck, draws other values. ``tests/model_quantiser.test`` runs the
deck on stand-in blocks with known thresholds of +1.5 and -1.2 mV and with
one out of the charge's reach; a copy of the deck with the bisection's
direction swapped, tried by hand, failed the first two.

On the schematic of e1dec87 (run by hand on the headers of its CI run,
``/work/runs/q2``) the threshold reads -1.08 mV at slow, -1.17 mV at tt and
-1.37 mV at fast, and in the four mismatch samples -4.18, +6.44, +7.75 and
-3.04 mV. The loop runs' own decisions, if the threshold is one figure, put
it between -1.51 and -0.96 mV at slow, -3.80 and -0.17 mV at tt, -1.75 and
+0.57 mV at fast, and -3.71 and -3.38, -0.55 and +5.93, +6.84 and +7.26, and
-3.08 and -2.27 mV in the samples. The deck lies within about 0.5 mV of the
samples' brackets, while the comparator's own offset runs in those samples
read +2.6, -10.7, +6.7 and +6.3 mV. The first cut of
the deck, with the blocks instanced one by one and a difference added
between the OTA and the comparator, read -1.07, -1.16 and -1.32 mV at slow,
tt and fast, but under mismatch its search around the comparator's own
offset found no turn in three samples of four, which failed that CI run.

With those thresholds in place of the 31 uV, the comparison on the CI run's
own slow, tt and fast records (``tclsh benches/loop.tcl`` on copies of the
run folders with the quantiser logs added) reads bits_differ 0 at all three
corners, with 0, 2 and 0 ties, and model_gap, ties and state_error unchanged.
In samples 2 and 4 it reads 1 and 0 differing decisions, against 28 and 16
in the clean-clone CI run of 6d13f37; no row judges the samples.

With the model's comparator at this threshold, the clean-clone CI run of
6f502b3 read bits_differ 0 at tt, slow and fast, but the input-pair fault
went uncaught: at slow the faulted OTA has no gain, x2 does not move with
the deck's charge, the deck finds no turn and the model bench stops with an
error, so model_sndr gave no value at slow instead of failing, and signoff
counts a fault only where a row goes from pass to fail. The model's
comparator went back to the comparator's own offset, and bits_differ stays
open at slow. The deck and its test stay. What is left to do is to let the
model bench judge a quantiser that never turns within the OTA's reach as a
modulator that cannot convert, a failed SNDR rather than an error.
The tt runs of commit 58aa93c, on an earlier circuit, parted between -1.0
and -0.87 mV; that circuit's threshold was not measured.

The third-order variant
-----------------------

Serapha3 runs three integrators on the same OTA, one in each third of the
sample period, and its model is ``serapha3_model`` in ``model/serapha3.sv``.
It takes CLK at 300 kHz and keeps its own ring of three phases, so SCLK rises
at the CLK edge that starts phase 1 and DOUT changes 1 ns later, as the DAC
register loads on late phase 3 falling. In units of the reference, period n
runs

.. list-table::
   :header-rows: 1

   * - phase
     - integrator
     - ideal equation
   * - 1
     - third, Cf3
     - x3[n] = x3[n-1] + 0.5 x2[n-1] - 0.5 d[n]
   * - 2
     - first, Cf1
     - x1[n] = x1[n-1] + 0.25 u[n] - 0.25 d[n]
   * - 3
     - second, Cf2
     - x2[n] = x2[n-1] + 0.125 x1[n] - 0.125 d[n]

The comparator decides y[n] = sign(x3[n]) in the gap after phase 1, Cs1
holds u[n] at the same edge, and d[n+1] = y[n]. Each phase is the charge
balance of Serapha's model with its own Cs, Cf and the Cp term of the phase
before, and it settles from where that phase left the OTA's output, after
the drift over the gap. Phase 1 starts from x2 of the period before, phase 2
from x3 and phase 3 from x1. The noise terms are Serapha's, with the kT/C of
Cs3 (4kT/Cs3) added at x2 as Cs3 samples it.

Every phase ends with its output clipped at the parameter ``output_range``
(differential, in units of the reference). A clipped phase keeps no slope and
loses the charge that it could not move, and the testbenches count such
phases. The default range is unlimited, so that the ideal loop stays linear.

With the default parameters x3 follows

    L3(z) = z^-1 (0.5 - 0.921875 z^-1 + 0.4375 z^-2) / (1 - z^-1)^3

and the model bench checks it on every run as it checks L(z) for Serapha,
with ``model/serapha3_filter_tb.sv`` and ``model/filter3.tcl``
(``model.impulse_error``, at most 1e-9). The paper's own phase order, in
which x3 takes x2 of the same period, gives z^-1 (0.578125 - 1.0625 z^-1 +
0.5 z^-2) / (1 - z^-1)^3 instead. ``tests/serapha3_model_filter.test``
applies ``tests/cases/serapha3_paper_order.patch`` to a copy of the model
(the first integrator in phase 1, the second in phase 2, the third in phase
3) and that copy must miss L3(z) and follow the paper's filter within 1e-9.
It misses L3(z) by 318 of the reference.

The ideal loop gives 84.0 dB SQNR at 0.30 of the reference (model, default
parameters, 65536 samples after 1024 with the bench's window and band, test
``ideal-sqnr`` of ``tests/serapha3_model_run.test``). A floating-point run of
the same equations in numpy gives the same 84.0 dB, against the 88.0 dB that
the variant's architecture document quotes under "Loop equations". The mean
of DOUT over 256 periods from reset at 0.25 is 0.2422.

The new parameters against Serapha's model are these.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - taken from
   * - cs3, cf3
     - 0.25, 0.5 pF
     - cap_cmim units of sc_network3 in the netlist, at the corner's density
   * - ota_ugbw
     - 1e300 Hz
     - loop crossing of each of the three phases over its feedback factor, the slowest
   * - ota_slew
     - 1e300 V/s
     - differential slew of ``benches/serapha3/model_slew.sp``, the slowest of six edges
   * - output_range
     - 1e300
     - where an overdriven integrator stops in the same deck
   * - t_phase1 to t_phase3, t_gap1 to t_gap3
     - 3.318 us, 15 ns
     - ``benches/serapha3/model_clock.sp``, as Serapha's clock deck measures them

The bench
~~~~~~~~~

The variant's ``model`` bench (``model/bench3.tcl`` in
``signoff/serapha3.toml``) runs its block decks from ``benches/serapha3/``
behind the corner's header and netlist: the clock generator with the
modulator's blocks on its lines, the noise deck on sc_network3 (first
integrator in phase 2, the carry-over from phase 1), three small-signal
copies of the OTA deck with each phase's capacitors, the slew deck, and
Serapha's comparator deck. It prints every parameter, impulse_error, sndr_db
for the sine of Serapha's bench, and two figures that no row judges yet:

* ``stable_dc``, the largest DC input, on a grid of 0.01 from 0 to 0.9 of
  either sign, below which every level runs 1024 periods from reset with no
  clipped phase and a mean of its last 512 bits within 0.01 of the input
  (``model/serapha3_range_tb.sv``, one model a level);
* ``overload_recovery_us``, the time from a DC input of 0.9 returning to 0.3
  at period 1024 until each state stays within a tenth above the largest
  size that it takes over the second half of the record after the step. That
  half must hold no clipped phase and a mean within 0.01 of 0.3, or the run
  fails.

In both the states are clipped at the OTA's range. The deck reads that range
where the output of an integrator that asks for 1.8 V stops, which is wider
than the range in which the OTA keeps its gain, so stable_dc is an upper
figure. With a range of 1.2 of the reference the ideal loop holds to 0.56
and recovers in 36 periods, and without a range it does not recover from
0.9 at all. ``tests/serapha3_model_run.test`` holds these cases.

.. list-table:: model bench of the variant, schematic blocks and extracted OTA
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - sndr_db
     - 73.9
     - 74.3
     - 73.2
   * - impulse_error
     - 2.7e-11
     - 2.7e-11
     - 2.7e-11
   * - stable_dc
     - 0.71
     - 0.67
     - 0.71
   * - overload_recovery_us
     - 270
     - 390
     - 640
   * - OTA unity-gain bandwidth (MHz)
     - 1.47
     - 1.56
     - 1.34
   * - slew (V/us)
     - 0.52
     - 0.48
     - 0.52
   * - output range (V, differential)
     - 1.10
     - 0.87
     - 1.24
   * - phase 1 length (us) and gap before phase 2 (ns)
     - 3.311, 22
     - 3.304, 30
     - 3.316, 17

The figures come from ``signoff sim signoff/serapha3.toml model --corner tt
--samples 0 -j 1 --out /work/runs/model/uic_tt`` and the same command at
slow and fast (``uic_slow``, ``uic_fast``), run on the model and decks of
commit 17cb9f6 with the circuits of the variant's other leaves copied in.
Each corner takes about 1.8 minutes of CPU. The operating point of the
clock generator with its loads fails at slow (timestep too small at clk, or
at vrefp with the whole modulator), so ``benches/serapha3/model_clock.sp``
sets the ring to state 001 and starts with uic. The SNDR sits near 74 dB
because the in-band circuit noise at the corners' own temperatures is about
27 uVrms, under the 31 uVrms that the noise row takes at 70 C.

The sinc3 bench of the variant (``benches/serapha3/sinc3.tcl``, which
compiles Serapha's ``benches/sinc3_tb.sv`` with SERAPHA3 defined) runs
``rtl/sinc3.sv`` on SCLK around ``serapha3_model`` with the checks of
Serapha's bench. SCLK rises just ahead of DOUT's change, so
each edge takes the bit of the period before. It reads 0 failures, 330 words
compared and 0 unknown outputs (``signoff sim signoff/serapha3.toml sinc3
--corner tt --samples 0 -j 1 --out /work/runs/model/sinc3``), and the same
with the one testbench for both configurations (``signoff sim
signoff/serapha3.toml sinc3`` on 91c30fe with the two testbenches merged).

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

``make error-budget3`` does the same for Serapha3's model with the
parameters of one run of its model bench (``MODEL_RUN3``); its kT/C term
holds Cs3 too, and its settling term the third phase and gap. ``make
tones3`` runs the variant's model on sines of 0.30, 0.20 and 0.10 and
prints where the output power, in 1 kHz slices from 20 to 50 kHz, rises
most from one slice to the next: the start of the loop's pattern tones,
which lie at fs (1 - |u|) / 2 and above for an input that dwells at u. On
the tt run of the clean-clone CI run of 87df219 it read 35, 40 and 45 kHz,
as that formula gives. The datasheet gives both.

The variant's loop bench steps this model one period at a time from the
transistors' recorded x1, x2, x3, bit and input (``model/serapha3_step_tb.sv``,
which calls the filter's three phase tasks in the ring's order) and runs it
free from their first period, as Serapha's bench does, and prints
bits_differ, state_error and model_gap. Only model_gap has a row. The limit
argued above for state_error covers Serapha's two states, and x3, with the
smallest capacitors and the largest steps, has not been argued yet, so the
variant's comparison figures are printed and not judged. On the 256-cycle tt
loop run of ``signoff sim`` with the tt block runs of the model bench, no
decision differed and the largest difference was 0.0007 of the reference in
x3 and 6.7e-5 in x1 and x2.
