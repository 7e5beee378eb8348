* Serapha3 phase and gap lengths of the clock generator in the modulator, for the model

* period is the CLK period, as clock_pace.inc takes it
.param period={1/300k}
.param sample={3*period}
.param t_clock=1u
.param t_release=0.5u
.param t_stop={t_clock + 3*period + sample + 200n}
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
.include $ROOT/benches/serapha3/clock_pace.inc

* clock generator with the modulator's loads on its lines
* The blocks are placed one by one, as in Serapha's clock deck, because the
* operating point of the whole serapha3 cell, with its VCMI wire and
* decoupling, failed at slow (timestep too small at vrefp).
Xclock clk rst_n p1 p1b p2 p2b p3 p3b p1e p2e p3e strobe load sclk rst vddd 0 clockgen3
Xdac y load p1 p2 p3 rst_n dout d1p d1pb d1n d1nb d2p d2pb d2n d2nb d3p d3pb d3n d3nb vddd 0 dac_logic3
Xcomp vdda 0 outp outn strobe y yb comparator
Xnet inp inn vrefp vrefn vrefn sump sumn outp outn p1 p1b p2 p2b p3 p3b p1e p2e p3e
+ d1p d1pb d1n d1nb d2p d2pb d2n d2nb d3p d3pb d3n d3nb rst vddd 0 sc_network3
Xota vdda 0 sump sumn outp outn ibias vrefp vrefn p3 p3b p2 p2b ota
Cdout dout 0 100f
Csclk sclk 0 100f

* ring state 001 at power-up, one clock ahead of phase 1
* The operating point at slow fails (timestep too small at clk, and at vrefp
* with this state set), so the run starts from these nodes with uic. The OTA
* and the network are only loads on the phase lines here, and their start
* from 0 V moves the lines' gate load a little.
.ic v(xclock.xflop1.net5)=0 v(xclock.xflop2.net5)=0 v(xclock.xflop3.net5)={vddd}

.options method=gear reltol=1e-4 maxord=2
.save v(p1) v(p2) v(p3) v(p1e) v(p2e) v(p3e)

.control
set num_threads=1
tran 0.1n $&stop_v 0 500n uic
let level = vddd_v/2

* The period measured starts at the second rise of late phase 1, a whole
* sample after the first CLK edge.
let t_from = clock_v + period_v - 100n
let p1_first = -1
meas tran p1_first when v(p1)=$&level rise=1 td=$&t_from
let t_from = p1_first - 100n
let t_next = p1_first + sample_v - 100n

* A phase closes its loop once both its late and early lines are high, and
* opens it as the early line falls ahead of the late one.
foreach name p1_up p1e_up p1e_down p2_up p2e_up p2e_down p3_up p3e_up p3e_down p1_next p1e_next
  let $name = -1
end
meas tran p1_up when v(p1)=$&level rise=1 td=$&t_from
meas tran p1e_up when v(p1e)=$&level rise=1 td=$&t_from
meas tran p1e_down when v(p1e)=$&level fall=1 td=$&t_from
* Each later phase is looked for from the end of the one before, because
* late phase 3 of the period before falls just after the measured period's
* first CLK edge.
meas tran p2_up when v(p2)=$&level rise=1 td=$&p1e_down
meas tran p2e_up when v(p2e)=$&level rise=1 td=$&p1e_down
meas tran p2e_down when v(p2e)=$&level fall=1 td=$&p1e_down
meas tran p3_up when v(p3)=$&level rise=1 td=$&p2e_down
meas tran p3e_up when v(p3e)=$&level rise=1 td=$&p2e_down
meas tran p3e_down when v(p3e)=$&level fall=1 td=$&p2e_down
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
