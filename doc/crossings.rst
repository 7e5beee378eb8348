Crossings
=========

The sign-off corners pair slow devices with a low supply, cold, and fast
devices with a high supply, hot, with the passives moving the same way. The
specification's ranges allow other pairings, so each block's shortest bench
was run once more, outside CI, where the ranges cross. ``make crossings``
runs every case from ``crossings/serapha_crossings.toml``, which adds the
crossing corners to the sign-off configuration, and leaves one log a case in
``build/crossings``. Each case is ``signoff sim
crossings/serapha_crossings.toml BENCH --corner CORNER --samples 0``, with
``--at vin_cm=LEVEL`` for the input common-mode cases.

Every figure below comes from the run of ``make crossings`` on the extracted
OTA (the layout of ``layout/ota.tcl``) with every other block as schematic.
The two start-up cases at slow were run again after the start-up bench was
mended (see the design failures), with the same command. These runs were made
on the circuits before the leaner switches, clock generator and DAC logic of
this release, and have not been repeated on them.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - fast_low_hot
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - slow_passive_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - fast_passive_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs

.. list-table:: Results
   :header-rows: 1

   * - Case
     - Bench and corner
     - Figures
     - Verdict
   * - OTA
     - ota at slow, fast_low_hot, slow_passive_bcs, fast_passive_wcs
     - gain 69.0 to 69.4 dB, phase 1 margin 80.7 to 102.6 deg, phase 2
       margin 68.0 to 89.5 deg, CMFB margin 58.4 to 72.3 deg (lowest at
       fast_low_hot), supply 3.70 to 4.09 uA
     - every row met, the 3 uA stretch row missed as at the sign-off corners
   * - Settling
     - settling at the four corners
     - 1.33 us (fast_low_hot), 1.32 us (slow_passive_bcs), 1.58 us
       (fast_passive_wcs), 1.78 us (slow)
     - met
   * - Start-up
     - startup at the four corners
     - 44.9 us at fast_low_hot, 54.9 us at the other three; summing nodes
       after release 0.288 to 0.310 V
     - met
   * - Clock timing
     - timing at the four corners
     - gap 8.79 to 14.48 ns, lead 9.00 to 14.40 ns, DAC margin 8.26 to
       13.58 ns, decision margin 17.28 to 27.93 ns
     - met
   * - Comparator
     - comparator at the four corners
     - no wrong decision, 0.80 to 1.96 ns to decide
     - met
   * - Noise at 70 C
     - noise at the four corners
     - 29.5 (slow), 31.4 (fast_low_hot), 32.0 (slow_passive_bcs), 28.8
       (fast_passive_wcs) uVrms; Cp 184 to 191 fF
     - met
   * - Input common mode 0.5 V (DR4)
     - settling and loop at slow, ``--at vin_cm=0.5``
     - settling 1.78 us; loop mean 0.242, loop-filter error 0.00016,
       power 4.16 uW
     - met
   * - Input common mode 0.7 V (DR4)
     - settling and loop at slow, ``--at vin_cm=0.7``
     - settling 1.78 us; loop mean 0.242, loop-filter error 0.00023,
       power 4.16 uW
     - met

The start-up bench at slow and at slow_passive_bcs first stopped in its
post-processing, because the output common mode starts near its final level
before the supply ramps. That case is now covered at the sign-off's slow
corner too. The loop runs also printed ``model_agreement`` as not measured,
because the model does not exist yet, which is listed in ``signoff/pending``.
No other block stopped working or missed a row at a crossing.
