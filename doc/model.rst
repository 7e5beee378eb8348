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
The result is the value that the OTA would reach with infinite time. Each
phase then settles toward it for t_phase at the phase's own feedback factor,
beta = Cf / (Cf + Cs + Cp), with a time constant of 1 / (2 pi beta f_u) and,
where the step needs a steeper slope than the slew rate, a slewing stretch
first. The whole residue is kept in the state, which overstates it by about
1 / (1 - beta), and it stays far below the quantisation noise at every
corner.

Noise enters at the input of the first integrator as white OTA noise, 1/f
noise and the sampled kT/C of Cs1 (4kT/Cs1 differential, sampling and
transfer). The kT/C of Cs2 enters at x1. The 1/f generator adds sixteen
one-pole sections, three to a decade from 0.5 Hz, which follow K/f within
0.3 dB and stay flat below the band. Every generator is ``$dist_normal``
from one seed parameter.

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
     - summing-node capacitance of the noise deck (``benches/noise.sp``)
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
     - 4.97 us
     - half a period less both non-overlap gaps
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
   * - seed
     - 1
     - the run's seed

The noise terms are those of the noise bench's estimate, taken at the
corner's own temperature and not at 70 C. The comparator's offset at the
three corners is below the bisection's resolution, so the bench prints the
middle of its last interval (31 uV).

Bench and figures
-----------------

The ``model`` bench (``benches/model.tcl``) runs the four block decks through
the corner's header and netlist, prints every parameter, checks the loop
filter, and prints ``sndr_db`` for a 100 Hz sine at 0.30 of the reference
over 65536 samples. The SNDR comes from a four-term Blackman-Harris window
and tcllib's FFT, with the tone's main lobe as signal and every other bin
from 0.5 to 390 Hz as noise. A whole corner takes about a minute.

``benches/model_params.tcl`` and ``benches/model_run.tcl`` hold the same steps
as procedures for other benches: ``model_params::derive`` returns the
parameters of a corner, and ``model_run::bits`` runs the model with them from
reset, as the transistor loop bench does, and returns the bitstream. The
netlist must hold ota, comparator, sc_network and dac_logic.

The error budget of the datasheet comes from ``make error-budget``, which runs
the model with each term alone on top of the ideal loop. The flicker term
reads low there because the record's 1.5 Hz bins leave out the band's first
octave and a half. ``make model-plots`` and ``make error-budget`` take the parameters from the
log of one model bench run (``MODEL_RUN``, by default
``build/sim_model_tt/spec/model/tt``) and need gnuplot for the pictures.

.. image:: model_spectrum.png

.. image:: model_sndr_level.png
