* OTA slew rate in the first integrator, large steps of both signs

.param vcmi=0.3
.csparam carea_cs={cap_carea}

* supplies, references and bias
vdda vdda 0 {vdd}
ibias vdda bias 500n
vrefp refp_src 0 0.9
rrefp refp_src vrefp 100
vrefn refn_src 0 0.3
rrefn refn_src vrefn 100
vcmi vcmi_src 0 {vcmi}
rcmi vcmi_src vcmi 100

* clocks held in phase 2
vph1 ph1_src 0 0
rph1 ph1_src ph1 50
vph1b ph1b_src 0 {vddd}
rph1b ph1b_src ph1b 50
vph2 ph2_src 0 {vddd}
rph2 ph2_src ph2 50
vph2b ph2b_src 0 0
rph2b ph2b_src ph2b 50

xota vdda 0 sump sumn outp outn bias vrefp vrefn ph1 ph1b ph2 ph2b ota

* integrator with Cf1 and twice Cs1
* Twice Cs1 steps the output by 0.6 V differential for a 1.2 V bottom-plate
* step, so the needed slope is well above the slew rate and the 10 to 50
* percent part of the edge is pure slewing. The capacitors' w and l and the
* measured summing-node capacitance cp come in ahead of this deck.
xcfp outp sump cap_cmim w={w_cf1} l={l_cf1}
xcfn outn sumn cap_cmim w={w_cf1} l={l_cf1}
xcsp sump drivep cap_cmim w={w_cs1} l={l_cs1}
xcsp_twin sump drivep cap_cmim w={w_cs1} l={l_cs1}
xcsn sumn driven cap_cmim w={w_cs1} l={l_cs1}
xcsn_twin sumn driven cap_cmim w={w_cs1} l={l_cs1}
cpp sump 0 {cp}
cpn sumn 0 {cp}
xcs2p outp vcmi cap_cmim w={w_cs2} l={l_cs2}
xcs2n outn vcmi cap_cmim w={w_cs2} l={l_cs2}
xcompp outp 0 cparasitic c=20f
xcompn outn 0 cparasitic c=20f

* bottom-plate steps, down at 1 us and back at 6 us
vdrivep drivep_src 0 pulse(0.9 0.3 1u 5n 5n 5u 20u)
rdrivep drivep_src drivep 100
vdriven driven_src 0 pulse(0.3 0.9 1u 5n 5n 5u 20u)
rdriven driven_src driven 100

* DC paths for the operating point
* Bench switches hold the summing nodes and the CMFB control node at the
* ota bench's operating point and open at 0.5 us, ahead of the first step,
* so the integrator and the CMFB then run free. Inductors of 1e15 H in their
* place stop the first time step, and 1e10 Ohm lets the operating point
* settle with both outputs at ground.
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e14
vhold hold 0 pwl(0 1 0.5u 1 0.51u 0)
bshiftp shiftp 0 v={vcmi}+(v(outp)-v(outn))/2
sshiftp shiftp sump hold 0 hold_switch
bshiftn shiftn 0 v={vcmi}-(v(outp)-v(outn))/2
sshiftn shiftn sumn hold 0 hold_switch
bservo servo 0 v=max(0, min({vdd}, (v(outp)+v(outn)-v(vrefp)-v(vrefn))/2+v(bias)))
sservo servo xota.vcmc hold 0 hold_switch

.options method=gear reltol=1e-4
.save v(outp) v(outn)

.control
set num_threads=1
tran 2n 11u 0 5n
let out = v(outp) - v(outn)
let slowest = 1e30
let missing = 0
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
  * An OTA that falls short of the full 0.6 V step within the phase still
  * shows the slope of its edge, which the model then takes as its slew.
  if (t10 > t_from) & (t50 > t10) & (abs(step) > 0.01)
    let rate = 0.4 * abs(step) / (t50 - t10)
    echo "slew from $start: step $&step V, $&rate V/s"
    if rate < slowest
      let slowest = rate
    end
  else
    let missing = missing + 1
  end
end
if missing = 0
  echo "slew_v_per_s = $&slowest"
  echo "cap_carea = $&carea_cs"
else
  echo "slew: $&missing edges not measured"
end
.endc
.end
