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

This release is the whole modulator on transistors at the schematic level.
The OTA is not drawn yet, and the real-number model and the sinc3 decimator
are not built yet. Everything that is not met or not built is listed in
`signoff/pending`.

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

The results table is filled from the sign-off run below.

## Ports

| port | direction | description |
|---|---|---|
| VDDA | supply | 1.08 to 1.32 V for the OTA, bias and comparator |
| VDDD | supply | the same voltage for the clock generator, switch drivers and DAC register |
| VSS | ground | one substrate ground |
| INP, INN | input | differential input at a 0.6 V common mode (0.5 to 0.7 V accepted), full scale +-0.6 V differential |
| VREFP, VREFN | input | 0.9 V and 0.3 V from the bench. VREFN is also VCMI, the summing-node common mode, on its own line |
| IBIAS | input | 500 nA fed from VDDA into a diode-connected NMOS |
| CLK | input | 100 kHz, 50 percent. CLK high is phase 1 |
| RST_N | input | low clears both integrators and sets DOUT = 0, with the clock running |
| DOUT | output | the bitstream, 1 for x2 > 0. It changes as late phase 2 falls, shortly after each rising CLK edge |

## Blocks

| file | block |
|---|---|
| `circuits/ota.spice` | two-stage Miller OTA, PMOS input pair (18/2 um), self-cascoded NMOS mirrors, nulling resistors, SC CMFB to the reference mid-point, bias mirror from IBIAS |
| `circuits/sc_network.spice` | Cs1, Cf1, Cs2 and Cf2 of both sides from one 125 fF cap_cmim unit (58 units), transmission-gate switches, both DAC switch sets and the reset switches |
| `circuits/comparator.spice` | StrongARM latch with an NMOS input pair and an SR latch |
| `circuits/clockgen.spice` | non-overlapping two-phase generator with RC delays, early phases, complements, strobe and reset buffers |
| `circuits/dac_logic.spice` | DAC register on the falling edge of late phase 2 and the DAC switch gating, from kit standard cells |
| `circuits/serapha.spice` | the top level, with reference decoupling and estimated wire loads |

The design review of the plan and its findings are in `doc/design_review.rst`,
and the failures met while building the blocks are in
`doc/design_failures.rst`.

## Running it

The project needs `signoff`, the sign-off command of this workplace, which
runs every bench at every corner and judges each figure against the
specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`. It also needs ngspice with the IHP SG13G2 kit under
`$PDK_ROOT`, Tcl 8.6 and GNU make.

The loop at typical, printing the bitstream mean and the power:

    make loop

The tests of the project's own measurements (the test command):

    make test

One bench at one corner while designing, for example `make sim BENCH=ota CORNER=slow`.
`make signoff` runs `signoff run` on every configuration in `signoff/` and
prints the open items, and `.ci/run` installs what it needs, runs the tests
and then `make signoff`.


