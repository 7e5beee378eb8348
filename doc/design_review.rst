Design review
=============

The plan was reviewed before any circuit existed, from the specification and
the plan alone. Each reviewer worked concrete cases by hand or with short runs
of the loop equations and charge balances, and reported only faults that it
could show with a failing case. A second review of the plan later added DR8
to DR10, a review of the first landing added DR11 to DR15, and a review of
the resized capacitors, OTA and noise method added DR16. A review of the
second and third landings, which reran CI, profiled the loop deck and ran the
model against a separate floating-point copy of the loop equations, added
DR17 to DR25. A review of the third-order plan added DR26 to DR31, and a
review of the fourth landing, which reran the loop deck and the leaner
circuit with other tolerances and paces, added DR32 to DR36. The table keeps
every finding with the test or run that covers it and its state in this
release. "Open" means that the covering run exists but does
not pass yet, or does not exist yet, and the item is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - DR1
     - The DAC register loads on the CLK rising edge while late phase 2 is
       still closed, so the bottom plate of Cs1 steps under a closed switch
       and x1 takes most of the new bit. The loop drifts toward the reference
       paper's L(z) and loses about 4 dB of SQNR.
     - serious
     - The register loads on the falling edge of late phase 2, from its own
       inverter, inside the gap. Clock-to-output plus gating must fit before
       late phase 1 rises.
     - ``timing`` bench, the ``dac_margin`` row of zero or more at every
       corner; the ``loop_filter`` row (DR9); the ``model_agreement`` row on
       ``loop.model_gap``
     - met at every corner in the sign-off run with the extracted OTA: ``dac_margin`` reads 8.1 ns at fast, ``loop_filter`` at most 0.00054 of the reference over tt, slow and fast, and ``model_gap`` 0.0078 at tt (one step of the 256-cycle mean) and 0 at slow and fast
   * - DR2
     - Reset switches that short Cf1 and Cf2 wipe their common-mode charge,
       so the summing nodes leave reset at 0.6 V and the PMOS tail starves
       for up to 18 periods at 1.08 V.
     - serious
     - In reset both summing nodes go to VCMI, OUTP is shorted to OUTN and
       both feedback capacitors stay connected, with the clocks running.
     - ``startup`` bench, the ``reset_summing_low`` and
       ``reset_summing_high`` rows of 0.25 to 0.35 V at every corner; loop
       rows
     - met at every corner: the summing nodes leave reset at 0.289 to 0.313 V
   * - DR3
     - The comparator input holds x2 only from the strobe until early phase 2
       connects Cf1 (at least 8 ns at the fast corner). A slow comparator
       decides on x1 and changes L(z).
     - serious
     - The StrongARM must resolve 1 mV within the early lead plus the gap of
       the clock generator at the same corner.
     - ``timing`` bench, the ``decide_margin`` row of zero or more at every
       corner, and the ``comparator`` bench's ``comparator_errors`` row
     - met at every corner: ``decide_margin`` reads 16.7 ns at fast, and the comparator makes no wrong decision
   * - DR4
     - VCMI taken from a diode-connected device moves with threshold, and the
       summing nodes also move with the input common mode, which leaves the
       PMOS tail without headroom at 1.08 V, slow and cold.
     - serious
     - VCMI is VREFN (0.3 V at every corner). The headroom budget includes
       the input common-mode shift of up to 0.085 V.
     - crossing runs of the settling and loop benches at the slow corner with
       input common modes of 0.5 and 0.7 V (outside CI, recorded)
     - met at the crossings (``make crossings``, recorded in ``doc/crossings.rst``): at slow with input common modes of 0.5 and 0.7 V, settling takes 1.78 us and the loop mean is 0.242
   * - DR5
     - A planted fault of the input pair at a tenth of its gate area still
       passes the 64 dB SNDR row, so as a fault entry it would fail CI.
     - serious
     - The fault is an input pair width typed 100 times too small, expected
       near 56 dB on the model, which also fails the noise row.
     - a ``[[fault]]`` entry with ``fails = "spec:model_sndr"``, recorded with
       and without the fault
     - caught in the clean-clone CI run of commit ff63f8f: with the fault
       the model bench reads 55.3 dB at tt (257 uVrms of in-band flicker)
       and 54.5 dB at fast, against 70.9 and 70.2 dB without it. At slow the
       narrow pair leaves the OTA with no gain, the bitstream sticks at one
       level, and the SNDR reads at its -200 dB floor. The noise row was not
       run with the fault
   * - DR6
     - A weak-inversion input pair ties slew rate to bandwidth, so a slow time
       constant gives 0.12 V/us per side and a 0.45 V step takes 6 us.
     - minor
     - Slew of at least 0.25 V/us per side, a time constant near 0.2 us and a
       nulling resistor in the second stage.
     - ``settling`` row at every corner, ``ota`` rows
     - met at every corner: settling takes at most 1.78 us (slow) against 4 us
   * - DR7
     - Integrating .noise over 0.5 to 390 Hz alone gives about 1.6 uV of OTA
       thermal noise where the sampled value is near 20 uV.
     - minor
     - The noise bench samples the closed-loop white noise, integrates
       flicker in band and adds kT/C from the netlist.
     - ``noise`` bench, with tests of its post-processing against
       hand-computed cases (``tests/noise_budget.test``)
     - fixed: the noise bench samples the white noise from fs/2 up, integrates flicker in band and adds kT/C and the leakage term, with 14 tests of its post-processing
   * - DR8
     - The plan's noise formula multiplies the integrated closed-loop
       summing-node noise by beta again, although that integral already
       holds beta. With 33 uV of true thermal noise the total reads 38.4 uV
       instead of 42.2 uV, and a failing design passes.
     - serious
     - The estimate uses (1 + Cp/Cs1)^2 P2 + (Cp/Cs1)^2 P1 over OSR, with no
       beta factor. The bench reads the first term directly as the noise
       across Cf1, and Cp for the second from the same balance on Cf2.
     - ``tests/noise_budget.test`` holds the 33 uV case and reads 42.3 uV
     - fixed: ``tests/noise_budget.test`` holds the 33 uV case and reads 42.3 uV
   * - DR9
     - No transistor run tells the specified L(z) from the reference paper's
       loop. With the register clocked from CLK the 256-cycle mean still
       lands within 0.02 of 0.25, and the DAC margin even grows.
     - serious
     - The loop bench records x1 and x2 at the end of each phase and checks
       32 periods, step by step, against the loop equations driven by the
       recorded DOUT.
     - the ``loop_filter`` row (``loop.filter_error``) of at most 0.02 of the
       reference at every corner; ``tests/loop_filter.test`` shows the
       paper's timing as 0.5
     - met at every corner: ``loop_filter`` reads 0.00019 to 0.00054 of the reference
   * - DR10
     - Timing goals of zero or more pass a lead of 0.1 ns, which loses
       bottom-plate sampling, and a 300 ns gap, which lets the open-loop OTA
       drift 75 mV.
     - serious
     - Rows hold the gap between 5 and 100 ns and the lead at 3 ns or more
       at every corner. Only the two margins keep zero as their bound. They
       are rows and not goals, because signoff's goals see only the figures
       of rows.
     - the ``clock_gap``, ``clock_lead``, ``dac_margin`` and
       ``decide_margin`` rows of the project's configuration, from the
       ``timing`` bench
     - met at every corner: the gap reads 8.5 to 14.5 ns and the lead 8.5 to 14.4 ns
   * - DR11
     - The 256-cycle loop at slow stops with "timestep too small" at VREFP,
       12 to 27 ns after a CLK edge, so the loop rows have no slow figure.
       Looser tolerances, backward Euler, KLU and other grids move the stop.
     - serious
     - The kit's MOS models are compiled Verilog-A with no voltage limiting,
       and a long step into a switching edge sends a Newton iterate to
       hundreds of volts or NaN. One shared include keeps the step short from
       1 ns before to 37 ns after each CLK edge (see the design failures).
     - the loop rows at tt, slow, fast and in four mismatch samples
     - fixed: the loop runs to the end at every corner and in every sample
   * - DR12
     - A loop run costs 20 to 45 minutes on one thread, and CI took 30 to 53
       minutes on 8 cores.
     - serious
     - Breakpoint grid replaced by the shared solver pace, largest step
       500 ns.
     - the loop's wall time and the CI wall time recorded in the README
     - open on both counts. With the model, the decimator and its flow added,
       the clean-clone ``.ci/run`` of commit ff63f8f took 35.6 minutes
       (2133 s), most of it in the seven loop runs side by side, each about
       30 minutes on the fully loaded machine. A loop run at tt alone took
       21.3 minutes on an idle machine, against 15. Both stay in
       ``signoff/pending`` as ``loop_runtime``, with four recorded attempts
   * - DR13
     - The noise estimate reads 46.1 uVrms at fast and 70 C against 40.
     - serious
     - Cs1 6 Cu and Cf1 24 Cu, 1 pF Miller capacitors, 640 nA first stage,
       1.2 uA output stages, and the white noise integrated from fs/2.
     - the ``noise`` row at every corner on the extracted OTA
     - met on the extracted OTA: 31.4 uVrms at fast, 30.2 at tt, 29.5 at slow
   * - DR14
     - Cp read from a ratio of noise integrals gives Cp/Cs1 of 0.14, 0.24
       and 0.54 at slow, tt and fast.
     - serious
     - Cp is measured on the summing node with every switch open, the
       outputs held and the summing nodes driven at 10 MHz.
     - the noise bench's printed ``cp_ff``, against the input pair's gate
       capacitance of 105 fF from the operating point at fast plus switch
       junctions and wire
     - fixed: ``cp_ff`` reads 160 to 162 fF on the schematic and 185 to 191
       fF on the extracted OTA, whose wiring adds to the node
   * - DR15
     - The State column of DR6, DR7, DR9 and DR10 held other findings'
       states, and two pending rows about signoff and ngspice were wrong or
       lacked 'tool:'.
     - minor
     - Each state is the finding's own. The signoff row starts with
       'tool:', and the ngspice row was dropped, since nothing depends on it
       (the benches use vecmin and vecmax).
     - reading this table and ``signoff/pending``
     - fixed
   * - DR16
     - Integrating the noise across Cf1 from fs/2 drops the gate-leakage
       shot noise of the summing-node switches and the input pair, which is
       real charge on Cf1 in every phase 2.
     - minor
     - The bench takes the leakage current density from the spot noise
       across Cf1 at 1 kHz and counts it as Si (Tw/Cs1)^2 over the band.
     - ``tests/noise_budget.test`` (leakage cases); 1 GOhm from each summing
       node to VREFN in a copy of the fast deck raised the term by 0.816
       uV^2 against 0.808 uV^2 from 2 (4kT/R) (Tw/Cs1)^2 over 389.5 Hz
     - fixed: the term reads 3.0 uVrms at fast

   * - DR17
     - A 256-cycle loop run costs 21 minutes on one thread and CI 245
       minutes of CPU, about two hours on a 2-core machine. 88 percent of the
       time is PSP evaluation, at 760 accepted points a period with 28
       percent of the steps rejected, and solver settings alone give at most
       1.6 times and move bits.
     - serious
     - Fewer devices and fewer points: lone switches at 0.3 and 0.9 V,
       leaner clock and DAC logic, a strobe only in the decision window,
       breakpoints at the pace's kinks (see the design failures). The
       ``loop_filter`` row is tightened to 0.005 of the reference.
     - the loop and CI times recorded in the README; the ``loop_filter`` row
       at every corner and in every sample
     - open: the leaner circuit (223 MOS in place of 290) is in, with a
       finer pace on rising CLK edges, and ran all 256 cycles at every corner
       and in every sample of the clean-clone CI run of commit 6d13f37. Its tt
       run costs 0.70 of the landed deck in MOS devices times Newton
       iterations and spent 17.7 minutes in its transient beside the other
       loop runs. CI took 27.6 minutes of wall time and 187 minutes of CPU.
       ``loop_filter`` reads at most 0.00045 at every corner and 0.00051 in
       the samples (limit 0.005). ``loop_runtime`` stays in
       ``signoff/pending``
   * - DR18
     - The model starts each phase's settling from that integrator's own old
       value, while the shared OTA's output holds the other integrator's
       state. With 0.3 MHz and 0.06 V/us the model reads 74.1 dB, so it
       cannot flag a slow OTA.
     - serious
     - The model carries the OTA's output and slope across phases, with the
       drift over the gap.
     - ``tests/model_run.test``: the slow OTA loses more than 10 dB against
       the ideal model, the error budget's OTA less than 0.5 dB, and a copy
       that starts from the own integrator loses less than 10 dB
     - fixed: the slow OTA reads 48.7 dB against 73.8 dB, and the budget's
       OTA loses nothing measurable
   * - DR19
     - For a stable loop the 256-cycle sum is 64 - 4 x1[255] in units of the
       bit, so both means can read only 0.2422 or 0.25, and
       ``model_agreement`` cannot fail.
     - serious
     - The row stays, and the loop bench adds the number of differing
       decisions and the largest state difference, compared one period at a
       time since DR32.
     - the ``bits_differ`` and ``state_error`` rows of the loop bench;
       ``tests/loop.test``
     - open: see DR32
   * - DR20
     - The sinc3 bench never makes a word of 2^21 or more, and its kernel
       check aligns to whichever strobe it sees. Registers cut to 21 bits,
       and the word loaded at phase 126, both passed with 0 failures.
     - serious
     - 512 ones then 512 zeros after the sine, so that one word is exactly
       2^21, and the first strobe checked at 127 clocks after release.
     - the ``sinc3`` bench; ``tests/cases/sinc3_width21.patch`` and
       ``tests/cases/sinc3_phase126.patch``, which ``make test`` must see
       fail
     - fixed: 0 failures in 330 words compared, and each slip fails the bench
       (one comparison each); the dropped-bit fault fails 169 of 330
   * - DR21
     - The model's phase length (4.97 us), a 0.3 pF summing-node capacitance
       and the capacitor widths of its decks are typed, so a changed
       netlist leaves the model inconsistent with no error.
     - minor
     - The phase and gap lengths come from a clock generator run at the
       corner (``benches/model/clock.sp``), the capacitors from the netlist
       that signoff hands over, and the summing-node capacitance from the
       noise bench's measurement.
     - ``tests/model_params.test``: a netlist with two more Cs1 units
       changes only Cs1's parameters, and no deck types a capacitor size
     - fixed
   * - DR22
     - The noise across Cf1 with real switches already holds the phase 2
       kT/C, and 4kT/(Cs1 OSR) adds it again. About 80 percent of the
       leakage term is the switches' own noise.
     - minor
     - Only the phase 1 kT/C is added, in the noise estimate and in the
       model, and the leakage is fitted from the 1/f^2 slope at 250 Hz and
       1 kHz. The switches' part of the leakage is gate-current shot noise
       on the floating summing node, which is leakage, and stays.
     - the ``noise`` bench's printed terms, checked at tt and 70 C against a
       run with noiseless 3 kOhm resistors in place of the 16 phase 2
       switch devices of the first integrator; ``tests/noise_budget.test``
     - fixed: at 70 C the estimate reads 30.3 uVrms at fast (thermal 23.3,
       flicker 16.0, kT/C 10.5, leakage 3.0), 29.2 at tt and 28.7 at slow,
       1.5 to 1.8 uVrms under the old split on the same runs
   * - DR23
     - The start-up row judges the output common mode only against its own
       last reading, on a 5 us grid, and only with RST_N low, and the
       references come up before the supplies.
     - minor
     - Every 20 ns point of the last 2 us of each phase is judged against
       that phase's final range and against 50 mV around the CMFB's target.
       The references follow the supply, and a second run has the clock
       running through the ramp with no reset.
     - the ``startup`` bench with the ``startup``, ``startup_offset``,
       ``startup_free`` and ``startup_free_offset`` rows;
       ``tests/startup.test``
     - fixed: 64.9 us at every corner with the reset held (the CMFB moves the
       common mode once a period, so every corner needs the same number of
       periods) and at most 66.9 us with no reset; the offsets from the
       CMFB's target are at most 31.5 and 32.6 mV (limit 50 mV)
   * - DR24
     - The drawn OTA's load row has no end dummies, its gate tracks give one
       summing node 18.2 fF to the tail and the other 6.2 fF, and at ff and
       70 C the loads sit 18 mV from triode, with the top of the bias stack
       in triode.
     - minor
     - Dummies at both ends of the load row, the summing-node tracks
       swapped at the centre, 0.9/1.5 um output drivers with 135 kOhm
       nulling resistors, and the OTA's gain and margins under eight
       mismatch samples at fast and at slow.
     - LVS and DRC of ``signoff/ota.toml``; the ``ota_*_mismatch`` rows
     - mostly fixed: LVS match and no DRC error; the summing nodes see 12.16
       and 12.24 fF to the tail; the loads have 43 mV to triode at ff and
       70 C; under the 16 mismatch samples the gain is at least 70.9 dB, the
       phase margins 83.7 and 70.5 deg and the CMFB margin 59.9 deg. The
       top of the bias stack is still 22 mV inside triode at ff and 70 C and
       stands in ``signoff/pending`` as ``ota_bias_triode``
   * - DR25
     - The ota bench puts 0.3 pF at the summing node against about 0.19 pF
       measured, the comparator's decision bench is driven by an ideal
       source, and sc_network's inner nets have no wire loads.
     - minor
     - The ota bench adds only the network's 25 fF to the extracted OTA's
       own input, the comparator and timing benches are driven by an OTA
       with its phase 1 capacitors (``benches/strobe_drive.inc``), and the
       16 plate nets of the array get 11 to 25 fF.
     - the ``ota``, ``timing`` and ``comparator`` benches
     - fixed: phase 2 margin 70.4 deg at fast with the measured summing-node
       capacitance; decision margin 16.6 ns at fast driven by the OTA, with
       no wrong decision; the array's plate nets carry 11 to 25 fF
   * - DR26
     - A three-phase loop run of the third-order variant costs far more than
       1.5 of Serapha's (six clock edges a sample, about 470 MOS), an
       estimated 50 to 100 minutes a run on the landed deck.
     - serious
     - The variant's loop at tt in at most 15 minutes on one thread, timed on
       20 periods first, with only the edges that switch something paced,
       and no transistor mismatch run of the variant.
     - the variant's loop bench and the README's recorded loop and CI times
     - open: the variant's 256-cycle loop at tt took 57 minutes of CPU in a
       ``signoff sim`` run beside other runs (1634352 Newton iterations on
       385 MOS, 2.4 times the cost of Serapha's landed deck of 4bda174),
       against 15 minutes; only rising CLK edges carry the whole pace, and
       the attempts with leaner paces are in the design failures
       (``serapha3_loop_runtime`` in ``signoff/pending``); in the
       clean-clone CI run of 87df219 the three loop runs spent 5274 to
       5678 s in their transients side by side, and CI took 112 minutes of
       wall time on 8 cores (``ci_time`` in ``signoff/pending``)
   * - DR27
     - A plain ring of three flip-flops does not start itself, and holding it
       in reset stops the clocks and the CMFB refresh.
     - serious
     - A self-correcting ring (D1 = NOR(Q1, Q2)), free-running and never
       held by RST_N.
     - the variant's timing bench from each power-up state, and its planted
       plain-ring fault
     - fixed: ``clock_ring`` reads 1 clock at tt, slow and fast (limit 2).
       Each phase request also needs the previous ring bit clear, so a
       plain ring with two bits set still runs one phase at a time; the
       planted plain ring is caught from 000 and 111, where no phase runs
   * - DR28
     - DC inputs of 0.68 to 0.74 from reset drive the variant's x3 beyond the
       OTA's range, and at 0.80 the unclipped loop diverges.
     - minor
     - The stable range is stated, and the model clips at the OTA's range
       and prints the overload recovery.
     - the variant model's DC-step and overload runs
     - fixed: the model bench prints the stable DC range from reset (0.71 at
       tt and fast, 0.67 at slow) and the recovery from an overload of 0.9
       back to 0.3 (300, 390 and 640 us), with every state clipped at the
       OTA's output range from the slew deck
   * - DR29
     - With Serapha's OTA noise the variant reads 72.0 dB at 0.30, so a 74 dB
       stretch could not be met.
     - minor
     - The variant's stretch row is 72 dB.
     - the variant's ``model_sndr_stretch`` row
     - fixed: the stretch row is 72 dB and reads 74.0 dB at tt, 74.4 at slow
       and 73.1 at fast on the model (``signoff sim`` runs of the model
       bench)
   * - DR30
     - The planned slips of the variant move no model figure.
     - minor
     - The variant's planted slip is a ring without its self-correction,
       caught by the timing bench.
     - the variant's ``[[fault]]`` entry
     - fixed: the plain ring is ``tests/faults/serapha3_plain_ring.patch``,
       aimed at the timing bench's ``clock_ring`` row; it read 7 clocks at
       tt, slow and fast (limit 2) in the clean-clone CI run of 87df219,
       after the timing deck took the variant's pace (the design failures)
   * - DR31
     - The variant's "exactly 0.25" was the mean of the decisions, while
       DOUT counted from reset gives 0.2422.
     - minor
     - Model and bench count the same DOUT bits, as Serapha's loop bench
       does.
     - the variant's loop bench and its ``model_gap``
     - fixed: the variant's loop bench counts DOUT over the first 256 full
       periods after release, as Serapha's does, and the model's free run
       starts from the transistors' first period and counts the same bits
   * - DR32
     - bits_differ and state_error compared two free-running loops from a
       start assumed equal. The ideal model started 0.0034 of the reference
       off zero in x1 parts from itself at period 63 with 31 differing bits,
       so the rows measured the start and the drift after the first slip.
     - serious
     - The model is stepped one period at a time from the transistors'
       recorded states, bit and input, and only its decisions on those states
       count. The free run behind model_gap starts from the transistors'
       period 0. The limits (3e-4 of the reference, and no differing
       decision outside a tie) are argued in the model document from the
       terms that the model leaves out.
     - the ``bits_differ`` and ``state_error`` rows; ``tests/loop.test``
       with Cs1 2 percent large, a gain of 300 and a 0.3 MHz OTA on 40
       periods of a tt loop run
     - open: in the clean-clone CI run of commit 6d13f37 state_error reads
       0.00012 at tt, 0.00011 at slow and 0.00035 at fast, and each wrong
       model misses it by a factor of 3 or more on the tt record. bits_differ
       reads 0 at tt and fast and 2 at slow, where the quantiser decides at
       about -1.1 mV of x2 because the open-loop OTA output moves as the
       strobe rises. ``benches/model/quantiser.sp`` measures that threshold,
       and with it bits_differ read 0 at every corner in the CI run of
       6f502b3, but it left the input-pair fault uncaught at slow, so the
       model takes the comparator's own offset again. state_error at fast
       grows with the summing-node switches' gate area; shorter switches
       stopped the slow start-up run. Both misses stand in
       ``signoff/pending`` with their attempts in the design failures
   * - DR33
     - The stated full scale of +-0.6 V differential is not carried by the
       OTA's swing at 1.08 V. At slow and a DC input of 0.70 OUTP spans
       0.329 to 0.940 V, and no bench drives the modulator above 0.70.
     - serious
     - State the usable input range at every corner, with a row of the OTA's
       linear swing against the model's peak states at the top of that range
       and a short transistor run at slow there.
     - a row of the OTA's swing at every corner; the datasheet's input range
     - open: the port tables give inputs run up to 0.70 of the reference,
       and say that 0.70 at a 0.7 V common mode and fast fails the
       loop-filter row. No row covers the OTA's swing
   * - DR34
     - With the 135 kOhm nulling resistor the Miller zero sits under the
       phase 1 crossing at slow, which moves from 1.65 MHz at tt to 5.45 MHz
       at slow, and the ota bench's feedback networks have no switch
       resistance.
     - minor
     - Size the nulling resistor for the slow corner or show the crossing as
       designed, with the switches' resistance in the ota bench.
     - the ota bench's phase 1 margin and crossing at every corner
     - open: not built in this release. The phase 1 margin reads 88.8 deg at
       fast and more elsewhere, without the switch resistance
   * - DR35
     - The pending row ``kit_rhigh_vmax`` read as voltage stress on the
       nulling resistors, but the warning marks Newton iterates.
     - minor
     - Rewrite the row with what was seen.
     - ``signoff/pending``
     - fixed: the row now says that every warning of a tt loop run stands
       before the transient starts, in the operating-point search
   * - DR36
     - The loop's cost cannot fall to a third by tolerances. Every looser
       setting changed decisions that were not ties or stopped a run, and
       the leaner circuit stopped in two of four mismatch samples at the
       CLK input inverter's crossing. In one loosened run the SR latch
       flipped as the strobe fell.
     - serious
     - The leaner circuit with a finer pace from 1 to 4 ns after each rising
       CLK edge, then fewer devices and switching events. The other benches
       take a short step only where they switch or measure. The comparator
       bench prints its hold margin at precharge. The loop's cost is recorded
       as MOS devices times Newton iterations against the landed deck.
     - the loop rows at three corners and in four samples; the README's
       recorded cost and CI times; the ``comparator_hold`` row
     - mostly fixed: the leaner circuit with the finer pace ran all 256
       cycles at tt, slow, fast and in the four samples of the clean-clone CI
       run of commit 6d13f37, at 0.69 to 0.72 of the landed deck's cost, and
       the README records the cost beside the times. Further cuts reached 0.58
       on a 16-cycle deck, but the leaner register and the NAND2 strobe that
       gave most of it broke other benches and were taken back. The phase 2
       NOR on the CLK pin and a second pace burst were kept (see the design
       failures).
       The timing, start-up, comparator, settling and clock benches take a
       short step only where they switch or measure. ``comparator_hold``
       reads 572 mV at slow, 656 mV at tt and 750 mV at fast (limit 55 mV).
       A third of the loop's cost is not reached, and ``loop_runtime`` stays
       in ``signoff/pending``

Review of Serapha3's third-integration capacitors
-------------------------------------------------

Serapha3 takes Cs3 = 2 Cu and Cf3 = 4 Cu in place of the plan's 1 and 2
units, because the third integration settled in 2.70 us at slow against
2.6 us (see the design failures). One fresh reviewer read the change against
the specification and the plan alone, with hand work and short runs of the
loop equations and no circuit run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix asked
     - State
   * - R1
     - The margin was measured at the slow corner only (0 C). With the
       bias current fixed, the input pair's gm falls by 16 to 21 percent
       from 0 to 70 C, and a fit of the two measured settling times
       estimates 2.69 to 2.79 us at 1.08 V and 70 C.
     - serious
     - Measure at 1.08 V and 70 C. The reviewer prefers Cs3 = 1 Cu with
       Cf3 = 8 Cu, which gives the third integration the other two's
       feedback factor and scales a3 and b3 to 0.125.
     - checked: ``signoff sim signoff/serapha3.toml settling --corner slow
       --at temp=70`` (schematic network, extracted OTA) read 2.41 us, with
       the third integration still the slowest, against 2.45 us at the slow
       corner's 0 C, so the estimate's gm loss did not show
   * - R2
     - The feedback factor of the change was given as 0.61; with the
       summing node's 0.185 pF it is 0.535.
     - minor
     - Correct the figure.
     - fixed in the network's comment and the design failures
   * - R3
     - The plan says that Cf3 typed as one unit leaves the bitstream
       unchanged. That holds only without clipping: with the model's clip at
       the OTA's range such a slip gives a3 = b3 = 2 and 46 dB of SQNR.
     - minor
     - Correct the text, and consider the slip as a planted fault.
     - noted here; the planted fault stays the ring without its
       self-correction, which the timing bench catches

The reviewer found sound: L3(z) and the NTF, the state ranges (a3 = b3 only
scales x3), the OTA's loads in each phase (phase 2 remains the heaviest),
the Cf3 switch's series resistance below about 70 kOhm, slewing, the kT/C
of Cs3 (about 0.2 uV input-referred), power (about 20 nW more), charge
injection and matching.
