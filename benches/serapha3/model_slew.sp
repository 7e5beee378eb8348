* Serapha3 OTA slew rate in each phase and its output range, large steps of both signs

.param vcmi=0.3
.csparam carea_cs={cap_carea}

* The integrator capacitors (w_cs1, l_cs1 and so on, each a rectangle of
* the netlist's area and perimeter) and the measured summing-node
* capacitance cp come in as parameters ahead of this deck.

* Each phase's integrator takes as many copies of its sampling capacitor
* as step the output by 0.6 V differential for a 1.2 V bottom-plate step
* (two of Cs1 on Cf1, four of Cs2 on Cf2, one of Cs3 on Cf3), so the 10 to
* 50 percent part of each edge is pure slewing, as in Serapha's slew deck.
* A fourth copy puts six of Cs1 on Cf1 and steps its bottom plates by 1.2 V
* and then by 2.4 V the other way, which asks for +1.8 V and then -1.8 V,
* and reads where the output stops as the OTA's output range. The phase 1
* copy keeps the OTA's PH2 set closed, as the model's OTA deck does.

* bottom-plate steps, down at 1 us and back at 6 us
vdrivep drivep_src 0 pulse(0.9 0.3 1u 5n 5n 5u 20u)
rdrivep drivep_src drivep 100
vdriven driven_src 0 pulse(0.3 0.9 1u 5n 5n 5u 20u)
rdriven driven_src driven 100
vrangep rangep_src 0 pwl(0 0.6 1u 0.6 1.005u 0 6u 0 6.005u 1.2)
rrangep rangep_src rangep 100
vrangen rangen_src 0 pwl(0 0.6 1u 0.6 1.005u 1.2 6u 1.2 6.005u 0)
rrangen rangen_src rangen 100

* bench switches
* They hold the summing nodes and the CMFB control node at the ota bench's
* operating point and open at 0.5 us, ahead of the first step.
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e14
vhold hold 0 pwl(0 1 0.5u 1 0.51u 0)

* ---------------- phase 1 (third integrator) ----------------
vdda1 vdda1 0 {vdd}
ibias1 vdda1 bias1 500n
vrefp1 refp_src1 0 0.9
rrefp1 refp_src1 vrefp1 100
vrefn1 refn_src1 0 0.3
rrefn1 refn_src1 vrefn1 100
vcmi1 vcmi_src1 0 {vcmi}
rcmi1 vcmi_src1 vcmi1 100
vph1_1 ph1_1 0 0
vph1b_1 ph1b_1 0 {vddd}
vph2_1 ph2_1 0 {vddd}
vph2b_1 ph2b_1 0 0
xota1 vdda1 0 sump1 sumn1 outp1 outn1 bias1 vrefp1 vrefn1 ph1_1 ph1b_1 ph2_1 ph2b_1 ota
xcfp1 outp1 sump1 cap_cmim w={w_cf3} l={l_cf3}
xcfn1 outn1 sumn1 cap_cmim w={w_cf3} l={l_cf3}
xcsp1_0 sump1 drivep cap_cmim w={w_cs3} l={l_cs3}
xcsn1_0 sumn1 driven cap_cmim w={w_cs3} l={l_cs3}
cpp1 sump1 0 {cp}
cpn1 sumn1 0 {cp}
xcompp1 outp1 0 cparasitic c=20f
xcompn1 outn1 0 cparasitic c=20f
bshiftp1 shiftp1 0 v={vcmi}+(v(outp1)-v(outn1))/2
sshiftp1 shiftp1 sump1 hold 0 hold_switch
bshiftn1 shiftn1 0 v={vcmi}-(v(outp1)-v(outn1))/2
sshiftn1 shiftn1 sumn1 hold 0 hold_switch
bservo1 servo1 0 v=max(0, min({vdd}, (v(outp1)+v(outn1)-v(vrefp1)-v(vrefn1))/2+v(bias1)))
sservo1 servo1 xota1.vcmc hold 0 hold_switch

* ---------------- phase 2 (first integrator) ----------------
vdda2 vdda2 0 {vdd}
ibias2 vdda2 bias2 500n
vrefp2 refp_src2 0 0.9
rrefp2 refp_src2 vrefp2 100
vrefn2 refn_src2 0 0.3
rrefn2 refn_src2 vrefn2 100
vcmi2 vcmi_src2 0 {vcmi}
rcmi2 vcmi_src2 vcmi2 100
vph1_2 ph1_2 0 0
vph1b_2 ph1b_2 0 {vddd}
vph2_2 ph2_2 0 {vddd}
vph2b_2 ph2b_2 0 0
xota2 vdda2 0 sump2 sumn2 outp2 outn2 bias2 vrefp2 vrefn2 ph1_2 ph1b_2 ph2_2 ph2b_2 ota
xcfp2 outp2 sump2 cap_cmim w={w_cf1} l={l_cf1}
xcfn2 outn2 sumn2 cap_cmim w={w_cf1} l={l_cf1}
xcsp2_0 sump2 drivep cap_cmim w={w_cs1} l={l_cs1}
xcsn2_0 sumn2 driven cap_cmim w={w_cs1} l={l_cs1}
xcsp2_1 sump2 drivep cap_cmim w={w_cs1} l={l_cs1}
xcsn2_1 sumn2 driven cap_cmim w={w_cs1} l={l_cs1}
cpp2 sump2 0 {cp}
cpn2 sumn2 0 {cp}
xloadp2 outp2 vcmi2 cap_cmim w={w_cs2} l={l_cs2}
xloadn2 outn2 vcmi2 cap_cmim w={w_cs2} l={l_cs2}
xcompp2 outp2 0 cparasitic c=20f
xcompn2 outn2 0 cparasitic c=20f
bshiftp2 shiftp2 0 v={vcmi}+(v(outp2)-v(outn2))/2
sshiftp2 shiftp2 sump2 hold 0 hold_switch
bshiftn2 shiftn2 0 v={vcmi}-(v(outp2)-v(outn2))/2
sshiftn2 shiftn2 sumn2 hold 0 hold_switch
bservo2 servo2 0 v=max(0, min({vdd}, (v(outp2)+v(outn2)-v(vrefp2)-v(vrefn2))/2+v(bias2)))
sservo2 servo2 xota2.vcmc hold 0 hold_switch

* ---------------- phase 3 (second integrator) ----------------
vdda3 vdda3 0 {vdd}
ibias3 vdda3 bias3 500n
vrefp3 refp_src3 0 0.9
rrefp3 refp_src3 vrefp3 100
vrefn3 refn_src3 0 0.3
rrefn3 refn_src3 vrefn3 100
vcmi3 vcmi_src3 0 {vcmi}
rcmi3 vcmi_src3 vcmi3 100
vph1_3 ph1_3 0 {vddd}
vph1b_3 ph1b_3 0 0
vph2_3 ph2_3 0 0
vph2b_3 ph2b_3 0 {vddd}
xota3 vdda3 0 sump3 sumn3 outp3 outn3 bias3 vrefp3 vrefn3 ph1_3 ph1b_3 ph2_3 ph2b_3 ota
xcfp3 outp3 sump3 cap_cmim w={w_cf2} l={l_cf2}
xcfn3 outn3 sumn3 cap_cmim w={w_cf2} l={l_cf2}
xcsp3_0 sump3 drivep cap_cmim w={w_cs2} l={l_cs2}
xcsn3_0 sumn3 driven cap_cmim w={w_cs2} l={l_cs2}
xcsp3_1 sump3 drivep cap_cmim w={w_cs2} l={l_cs2}
xcsn3_1 sumn3 driven cap_cmim w={w_cs2} l={l_cs2}
xcsp3_2 sump3 drivep cap_cmim w={w_cs2} l={l_cs2}
xcsn3_2 sumn3 driven cap_cmim w={w_cs2} l={l_cs2}
xcsp3_3 sump3 drivep cap_cmim w={w_cs2} l={l_cs2}
xcsn3_3 sumn3 driven cap_cmim w={w_cs2} l={l_cs2}
cpp3 sump3 0 {cp}
cpn3 sumn3 0 {cp}
xloadp3 outp3 vcmi3 cap_cmim w={w_cs3} l={l_cs3}
xloadn3 outn3 vcmi3 cap_cmim w={w_cs3} l={l_cs3}
xcompp3 outp3 0 cparasitic c=20f
xcompn3 outn3 0 cparasitic c=20f
bshiftp3 shiftp3 0 v={vcmi}+(v(outp3)-v(outn3))/2
sshiftp3 shiftp3 sump3 hold 0 hold_switch
bshiftn3 shiftn3 0 v={vcmi}-(v(outp3)-v(outn3))/2
sshiftn3 shiftn3 sumn3 hold 0 hold_switch
bservo3 servo3 0 v=max(0, min({vdd}, (v(outp3)+v(outn3)-v(vrefp3)-v(vrefn3))/2+v(bias3)))
sservo3 servo3 xota3.vcmc hold 0 hold_switch

* ---------------- output range, phase 2 with six of Cs1 ----------------
vdda4 vdda4 0 {vdd}
ibias4 vdda4 bias4 500n
vrefp4 refp_src4 0 0.9
rrefp4 refp_src4 vrefp4 100
vrefn4 refn_src4 0 0.3
rrefn4 refn_src4 vrefn4 100
vcmi4 vcmi_src4 0 {vcmi}
rcmi4 vcmi_src4 vcmi4 100
vph1_4 ph1_4 0 0
vph1b_4 ph1b_4 0 {vddd}
vph2_4 ph2_4 0 {vddd}
vph2b_4 ph2b_4 0 0
xota4 vdda4 0 sump4 sumn4 outp4 outn4 bias4 vrefp4 vrefn4 ph1_4 ph1b_4 ph2_4 ph2b_4 ota
xcfp4 outp4 sump4 cap_cmim w={w_cf1} l={l_cf1}
xcfn4 outn4 sumn4 cap_cmim w={w_cf1} l={l_cf1}
xcsp4_0 sump4 rangep cap_cmim w={w_cs1} l={l_cs1}
xcsn4_0 sumn4 rangen cap_cmim w={w_cs1} l={l_cs1}
xcsp4_1 sump4 rangep cap_cmim w={w_cs1} l={l_cs1}
xcsn4_1 sumn4 rangen cap_cmim w={w_cs1} l={l_cs1}
xcsp4_2 sump4 rangep cap_cmim w={w_cs1} l={l_cs1}
xcsn4_2 sumn4 rangen cap_cmim w={w_cs1} l={l_cs1}
xcsp4_3 sump4 rangep cap_cmim w={w_cs1} l={l_cs1}
xcsn4_3 sumn4 rangen cap_cmim w={w_cs1} l={l_cs1}
xcsp4_4 sump4 rangep cap_cmim w={w_cs1} l={l_cs1}
xcsn4_4 sumn4 rangen cap_cmim w={w_cs1} l={l_cs1}
xcsp4_5 sump4 rangep cap_cmim w={w_cs1} l={l_cs1}
xcsn4_5 sumn4 rangen cap_cmim w={w_cs1} l={l_cs1}
cpp4 sump4 0 {cp}
cpn4 sumn4 0 {cp}
xloadp4 outp4 vcmi4 cap_cmim w={w_cs2} l={l_cs2}
xloadn4 outn4 vcmi4 cap_cmim w={w_cs2} l={l_cs2}
xcompp4 outp4 0 cparasitic c=20f
xcompn4 outn4 0 cparasitic c=20f
bshiftp4 shiftp4 0 v={vcmi}+(v(outp4)-v(outn4))/2
sshiftp4 shiftp4 sump4 hold 0 hold_switch
bshiftn4 shiftn4 0 v={vcmi}-(v(outp4)-v(outn4))/2
sshiftn4 shiftn4 sumn4 hold 0 hold_switch
bservo4 servo4 0 v=max(0, min({vdd}, (v(outp4)+v(outn4)-v(vrefp4)-v(vrefn4))/2+v(bias4)))
sservo4 servo4 xota4.vcmc hold 0 hold_switch

.options method=gear reltol=1e-4
.save v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4)

.control
set num_threads=1
tran 2n 11u 0 5n
let slowest = 1e30
let missing = 0
foreach copy 1 2 3
  let out = v(outp$copy) - v(outn$copy)
  foreach start 1u 6u
    let t_from = $start
    let t_final = t_from + 4.5u
    let v_from = -1
    let v_final = -1
    meas tran v_from find out at=$&t_from
    meas tran v_final find out at=$&t_final
    let step = v_final - v_from
    let level10 = v_from + 0.1 * step
    let level50 = v_from + 0.5 * step
    let t10 = -1
    let t50 = -1
    if step > 0
      meas tran t10 when out=$&level10 rise=last td=$&t_from
      meas tran t50 when out=$&level50 rise=1 td=$&t_from
    else
      meas tran t10 when out=$&level10 fall=last td=$&t_from
      meas tran t50 when out=$&level50 fall=1 td=$&t_from
    end
    if (t10 > t_from) & (t50 > t10) & (abs(step) > 0.01)
      let rate = 0.4 * abs(step) / (t50 - t10)
      echo "slew of phase $copy from $start: step $&step V, $&rate V/s"
      if rate < slowest
        let slowest = rate
      end
    else
      let missing = missing + 1
    end
  end
end

* The overdriven copy must end each step still short of the 1.8 V that its
* charge asks for, or the figure is no limit of the OTA.
let out = v(outp4) - v(outn4)
let high = -1
let low = 1
meas tran high find out at=5.5u
meas tran low find out at=10.5u
let range_v = high
if -low < range_v
  let range_v = -low
end
if (missing = 0) & (range_v > 0.1) & (high < 1.7) & (low > -1.7)
  echo "slew_v_per_s = $&slowest"
  echo "output_range_v = $&range_v"
  echo "cap_carea = $&carea_cs"
else
  echo "slew: $&missing edges not measured, output range $&low to $&high V"
end
.endc
.end
