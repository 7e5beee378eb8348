* Phase and gap lengths of the clock generator with its loads, for the model

.param period=10u
.param t_clock=1u
.param t_release=0.5u
.param t_stop={t_clock + period + 200n}
.csparam stop_v={t_stop}
.csparam period_v={period}
.csparam clock_v={t_clock}
.csparam vddd_v={vddd}

* supplies, references and bias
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

* clock and reset
Vclk clk_src 0 pulse(0 {vddd} {t_clock} 5n 5n {period/2 - 5n} {period})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release + 5n} {vddd})
Rrst rst_src rst_n 50

* solver pace on the clock edges
.include $ROOT/benches/clock_pace.inc

* clock generator with the modulator's loads on its lines
Xclock clk rst_n p1 p1b p2 p2b p1e p1eb p2e p2eb strobe rst rstb vddd 0 clockgen
Xdac y p1 p2 rst_n dout d1p d1pb d1n d1nb d2p d2pb d2n d2nb vddd 0 dac_logic
Xcomp vdda 0 outp outn strobe y yb comparator
Xnet inp inn vrefp vrefn vrefn sump sumn outp outn p1 p1b p2 p2b p1e p1eb p2e p2eb
+ d1p d1pb d1n d1nb d2p d2pb d2n d2nb rst rstb vddd 0 sc_network
Xota vdda 0 sump sumn outp outn ibias vrefp vrefn p1 p1b p2 p2b ota
Cdout dout 0 100f

.options method=gear reltol=1e-4 maxord=2
.save v(p1) v(p2) v(p1e) v(p2e)

.control
set num_threads=1

* Every edge lies where the clock pace holds the step short.
tran 0.1n $&stop_v 0 500n
let level = vddd_v/2
let t_from = clock_v - 100n
let t_middle = clock_v + period_v/2 - 100n
let t_next = clock_v + period_v - 100n

* A phase closes its loop once both its late and early lines are high, and
* opens it as the early line falls ahead of the late one.
foreach name p1_up p1e_up p1e_down p2_up p2e_up p2e_down p1_next p1e_next
  let $name = -1
end
meas tran p1_up when v(p1)=$&level rise=1 td=$&t_from
meas tran p1e_up when v(p1e)=$&level rise=1 td=$&t_from
meas tran p1e_down when v(p1e)=$&level fall=1 td=$&t_from
meas tran p2_up when v(p2)=$&level rise=1 td=$&t_middle
meas tran p2e_up when v(p2e)=$&level rise=1 td=$&t_middle
meas tran p2e_down when v(p2e)=$&level fall=1 td=$&t_middle
meas tran p1_next when v(p1)=$&level rise=1 td=$&t_next
meas tran p1e_next when v(p1e)=$&level rise=1 td=$&t_next
let start1 = p1_up
if p1e_up > start1
  let start1 = p1e_up
end
let start2 = p2_up
if p2e_up > start2
  let start2 = p2e_up
end
let start1_next = p1_next
if p1e_next > start1_next
  let start1_next = p1e_next
end
let t_phase1 = p1e_down - start1
let t_gap2 = start2 - p1e_down
let t_phase2 = p2e_down - start2
let t_gap1 = start1_next - p2e_down
if (t_phase1 > 0) & (t_gap2 > 0) & (t_phase2 > 0) & (t_gap1 > 0) & (start2 > p1e_down) & (start1_next > p2e_down)
  echo "t_phase1 = $&t_phase1"
  echo "t_gap2 = $&t_gap2"
  echo "t_phase2 = $&t_phase2"
  echo "t_gap1 = $&t_gap1"
else
  echo "clock: phase edges out of order"
end
.endc
.end
