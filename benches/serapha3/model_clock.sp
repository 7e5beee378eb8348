* Serapha3 phase and gap lengths of the clock generator in the modulator, for the model

* period is the CLK period, as clock_pace.inc takes it
.param period={1/300k}
.param sample={3*period}
.param t_clock=1u
.param t_release=0.5u
.param t_stop={t_clock + 5*period + sample + 200n}
.csparam stop_v={t_stop}
.csparam period_v={period}
.csparam sample_v={sample}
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

* the whole modulator, so that every phase line carries its own load
.include $ROOT/circuits/serapha3.spice
Xdut vdda vddd 0 inp inn vrefp vrefn ibias clk rst_n dout sclk serapha3
Cdout dout 0 100f
Csclk sclk 0 100f

.options method=gear reltol=1e-4 maxord=2
.save v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p1e) v(xdut.p2e) v(xdut.p3e)

.control
set num_threads=1
tran 0.1n $&stop_v 0 500n
let level = vddd_v/2

* The ring holds one bit within two clocks of any power-up state, so the
* period measured starts at the first rise of late phase 1 after that.
let t_from = clock_v + 2*period_v - 100n
let p1_first = -1
meas tran p1_first when v(xdut.p1)=$&level rise=1 td=$&t_from
let t_from = p1_first - 100n
let t_next = p1_first + sample_v - 100n

* A phase closes its loop once both its late and early lines are high, and
* opens it as the early line falls ahead of the late one.
foreach name p1_up p1e_up p1e_down p2_up p2e_up p2e_down p3_up p3e_up p3e_down p1_next p1e_next
  let $name = -1
end
meas tran p1_up when v(xdut.p1)=$&level rise=1 td=$&t_from
meas tran p1e_up when v(xdut.p1e)=$&level rise=1 td=$&t_from
meas tran p1e_down when v(xdut.p1e)=$&level fall=1 td=$&t_from
* Each later phase is looked for from the end of the one before, because
* late phase 3 of the period before falls just after the measured period's
* first CLK edge.
meas tran p2_up when v(xdut.p2)=$&level rise=1 td=$&p1e_down
meas tran p2e_up when v(xdut.p2e)=$&level rise=1 td=$&p1e_down
meas tran p2e_down when v(xdut.p2e)=$&level fall=1 td=$&p1e_down
meas tran p3_up when v(xdut.p3)=$&level rise=1 td=$&p2e_down
meas tran p3e_up when v(xdut.p3e)=$&level rise=1 td=$&p2e_down
meas tran p3e_down when v(xdut.p3e)=$&level fall=1 td=$&p2e_down
meas tran p1_next when v(xdut.p1)=$&level rise=1 td=$&t_next
meas tran p1e_next when v(xdut.p1e)=$&level rise=1 td=$&t_next
let start1 = p1_up
if p1e_up > start1
  let start1 = p1e_up
end
let start2 = p2_up
if p2e_up > start2
  let start2 = p2e_up
end
let start3 = p3_up
if p3e_up > start3
  let start3 = p3e_up
end
let start1_next = p1_next
if p1e_next > start1_next
  let start1_next = p1e_next
end
let t_phase1 = p1e_down - start1
let t_gap2 = start2 - p1e_down
let t_phase2 = p2e_down - start2
let t_gap3 = start3 - p2e_down
let t_phase3 = p3e_down - start3
let t_gap1 = start1_next - p3e_down
if (p1_first > 0) & (t_phase1 > 0) & (t_gap2 > 0) & (t_phase2 > 0) & (t_gap3 > 0) & (t_phase3 > 0) & (t_gap1 > 0)
  echo "t_phase1 = $&t_phase1"
  echo "t_gap2 = $&t_gap2"
  echo "t_phase2 = $&t_phase2"
  echo "t_gap3 = $&t_gap3"
  echo "t_phase3 = $&t_phase3"
  echo "t_gap1 = $&t_gap1"
else
  echo "clock: phase edges out of order"
end
.endc
.end
