Charge that the OTA input takes as its output moves, for the model document

.options method=gear reltol=1e-4

.param vcmi=0.3 vrefp_level=0.9 vrefn_level=0.3 ibias_level=500n
.param lshort=1u

* The integrator capacitors (w_cs1, l_cs1 and so on, each a rectangle of
* the netlist's area and perimeter) and the measured summing-node
* capacitance cp come in as parameters ahead of this deck.

* The phase 2 copy of benches/model/ota.sp, with the loop break driving the
* summing nodes so that the output difference follows the source target.
* The output steps by step_v and back, and the charge through each break
* inductor is what the OTA's input pins take for that step while the
* summing nodes move by the step over the gain. The model holds only
* cp times that move. The AC stimulus capacitors are left out, because
* their 1 uF would take a charge of its own.

vdd2 vdda2 0 {vdd}
ibias2 vdda2 bias2 {ibias_level}
vrefp2 refp_src2 0 {vrefp_level}
rrefp2 refp_src2 vrefp2 100
vrefn2 refn_src2 0 {vrefn_level}
rrefn2 refn_src2 vrefn2 100
vcmi2 vcmi_src2 0 {vcmi}
rcmi2 vcmi_src2 vcmi2 100

* clocks held in phase 2
vph1_2 ph1_src2 0 0
rph1_2 ph1_src2 ph1_2 50
vph1b_2 ph1b_src2 0 {vddd}
rph1b_2 ph1b_src2 ph1b_2 50
vph2_2 ph2_src2 0 {vddd}
rph2_2 ph2_src2 ph2_2 50
vph2b_2 ph2b_src2 0 0
rph2b_2 ph2b_src2 ph2b_2 50

xph2 vdda2 0 sump2 sumn2 outp2 outn2 bias2 vrefp2 vrefn2 ph1_2 ph1b_2 ph2_2 ph2b_2 ota

* loop break
bshiftp2 shiftp2 0 v={vcmi}+(v(outp2)-v(outn2)-v(target))/2
lbreakp2 shiftp2 sump2 {lshort}
bshiftn2 shiftn2 0 v={vcmi}-(v(outp2)-v(outn2)-v(target))/2
lbreakn2 shiftn2 sumn2 {lshort}

* feedback network: Cf1, Cs1 to the DAC reference, Cp
xcfp2 outp2 retp2 cap_cmim w={w_cf1} l={l_cf1}
xcsp2 retp2 vrefn2 cap_cmim w={w_cs1} l={l_cs1}
cpp2 retp2 0 {cp}
lbleedp2 retp2 vcmi2 {lshort}
xcfn2 outn2 retn2 cap_cmim w={w_cf1} l={l_cf1}
xcsn2 retn2 vrefn2 cap_cmim w={w_cs1} l={l_cs1}
cpn2 retn2 0 {cp}
lbleedn2 retn2 vcmi2 {lshort}

* Cs2 sampling the output, and the comparator input
xcs2p2 outp2 vcmi2 cap_cmim w={w_cs2} l={l_cs2}
xcs2n2 outn2 vcmi2 cap_cmim w={w_cs2} l={l_cs2}
xcompp2 outp2 0 cparasitic c=20f
xcompn2 outn2 0 cparasitic c=20f

* CMFB held at its switched-capacitor steady state by a DC-only servo
bservo2 servo2 0 v=max(0, min({vdd}, (v(outp2)+v(outn2)-v(vrefp2)-v(vrefn2))/2+v(bias2)))
lservo2 servo2 xph2.vcmc {lshort}

* output target
vtarget target 0 pwl(0 0 2u 0 3u {step_v} 8u {step_v} 9u 0 14u 0)

.control
set num_threads=1
tran 5n 14u
let charge_p = integ(i(lbreakp2))
let charge_n = integ(i(lbreakn2))
let output = v(outp2) - v(outn2)
meas tran before_p find charge_p at=1.9u
meas tran before_n find charge_n at=1.9u
meas tran after_p find charge_p at=7.9u
meas tran after_n find charge_n at=7.9u
meas tran stepped find output at=7.9u
let carry_c = ((after_p - before_p) - (after_n - before_n)) / 2
echo "carry_c = $&carry_c"
echo "stepped_v = $&stepped"
.endc

.end
