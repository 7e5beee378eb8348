* Quantiser threshold as the loop decides, by bisection, one decision a run

* The comparator decides on the OTA output as early phase 1 falls. At that
* moment the summing nodes are let go, the strobe turns the comparator's tail
* on, and the open-loop OTA output moves by a millivolt or so before the
* latch has resolved. The comparator's own offset run cannot see this. This
* deck holds the modulator's blocks in reset during phase 1, releases them
* with both integrators empty, lets CLK fall once, and finds the difference
* added between the OTA outputs and the comparator inputs at which the
* decision turns positive. The threshold on x2 is the OTA output difference
* before the edge plus that added difference, and the model's comparator
* takes it in place of the comparator's own offset.

* The comparator's own offset from benches/model_comparator.sp comes in
* ahead of this deck as center, where the search starts.

.param t_release=0.2u
.param t_fall=2.7u
.csparam fall_v={t_fall}
.csparam vddd_v={vddd}
.csparam center_v={center}

* supplies, references, bias and input, as in the loop bench, at a zero input
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrefp_src vrefp_src 0 0.9
Vrefn_src vrefn_src 0 0.3
Rrefp vrefp_src vrefp 100
Rrefn vrefn_src vrefn 100
Ibias vdda ibias 500n
Vin_src in_src 0 0.6
Rinp in_src inp 1k
Rinn in_src inn 1k

* CLK high (phase 1) from the start with one falling edge; reset released
* 2.5 us ahead of it, which the slow corner's 2.15 us of settling covers
Vclk clk_src 0 pwl(0 {vddd} {t_fall} {vddd} {t_fall + 5n} 0)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release + 5n} {vddd})
Rrst rst_src rst_n 50

* The blocks as circuits/serapha.spice connects them, with its wire loads on
* the nets that move at the edge, and the added difference between the OTA
* outputs and the comparator inputs, half on each side
Xclock clk rst_n p1 p1b p2 p2b p1e p1eb p2e p2eb strobe rst rstb vddd 0 clockgen
Xdac y p1 p2 rst_n dout d1p d1pb d1n d1nb d2p d2pb d2n d2nb vddd 0 dac_logic
Xnet inp inn vrefp vrefn vcmi sump sumn outp outn p1 p1b p2 p2b p1e p1eb p2e p2eb
+ d1p d1pb d1n d1nb d2p d2pb d2n d2nb rst rstb vddd 0 sc_network
Xota vdda 0 sump sumn outp outn ibias vrefp vrefn p1 p1b p2 p2b ota
Vaddp compp outp dc 0
Vaddn outn compn dc 0
Xcomp vdda 0 compp compn strobe y yb comparator
Xvcmi_wire vrefn vcmi Rparasitic r=2
Xdecap_vcmi vcmi 0 cap_cmim w=25.8u l=25.8u
Xdecap_refp vrefp 0 cap_cmim w=25.8u l=25.8u
Xdecap_refn vrefn 0 cap_cmim w=25.8u l=25.8u
Xw_sump sump 0 cparasitic c=5f
Xw_sumn sumn 0 cparasitic c=5f
Xw_outp outp 0 cparasitic c=10f
Xw_outn outn 0 cparasitic c=10f
Xw_vcmi vcmi 0 cparasitic c=10f
Xw_p1 p1 0 cparasitic c=10f
Xw_p1b p1b 0 cparasitic c=10f
Xw_p1e p1e 0 cparasitic c=10f
Xw_strobe strobe 0 cparasitic c=5f
Xw_y y 0 cparasitic c=2f
Xw_yb yb 0 cparasitic c=2f
Cdout dout 0 100f

* The CMFB's control node has no DC path in reset. A servo holds it at the
* switched-capacitor steady state in the operating point, through an
* inductor that stays open over the run, so that no start-up is simulated.
Bservo servo 0 v=max(0, min({vdd}, (v(outp)+v(outn)-v(vrefp)-v(vrefn))/2+v(ibias)))
Lservo servo xota.vcmc 1k

* Breakpoints every 100 ps from 1 to 9 ns after the falling edge, over the
* strobe's rise and the decision at every corner, because longer steps
* stride across the latch's metastable point: without them the fast corner
* read one 60 uV step lower, and 50 ps breakpoints over 30 ns read the same
* as these at slow, tt and fast.
Vgrid grid 0 pulse(0 1 {t_fall + 1n} 49.5p 49.5p 1p 100p 80)
Rgrid grid 0 1k

.control
set num_threads=1
option method=gear reltol=1e-4
save v(outp) v(outn) v(y) v(yb)
let t_x2 = fall_v - 100n
let t_read = fall_v + 25n
let t_stop = fall_v + 30n
* The added difference at which the decision turns positive is searched
* within 4 mV either side of the comparator's own offset, three times the
* move at the edge, and halved 7 times to about 60 uV, as the offset run.
let low = center_v - 4m
let high = center_v + 4m
let missing = 0
let x2_sum = 0
let k = 0
while k < 7
  let middle = (low + high) / 2
  let half_in = middle / 2
  alter vaddp dc = $&half_in
  alter vaddn dc = $&half_in
  tran 1n $&t_stop 0 20n
  let half_vdd = vddd_v / 2
  let level_y = -1
  let level_yb = -1
  let x2p = 0
  let x2n = 0
  meas tran level_y find v(y) at=$&t_read
  meas tran level_yb find v(yb) at=$&t_read
  meas tran x2p find v(outp) at=$&t_x2
  meas tran x2n find v(outn) at=$&t_x2
  let x2_sum = x2_sum + x2p - x2n
  if (level_y < -0.5) | (level_yb < -0.5) | ((level_y > half_vdd) = (level_yb > half_vdd))
    let missing = missing + 1
  end
  if level_y > half_vdd
    let high = middle
  else
    let low = middle
  end
  let k = k + 1
end
* x2 before the edge is the same in every run, because the added difference
* comes after the OTA; its mean over the runs stands for it.
let x2_before = x2_sum / k
if (missing = 0) & (low > center_v - 3.9m) & (high < center_v + 3.9m)
  let threshold_v = x2_before + (low + high) / 2
  echo "x2_before_v = $&x2_before"
  echo "threshold_v = $&threshold_v"
else
  echo "quantiser threshold: $&missing decisions missing or no sign change within 4 mV of the comparator's offset"
end
.endc
.end
