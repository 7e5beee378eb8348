* Quantiser threshold as the loop decides, by bisection, one decision a run
.include $ROOT/circuits/serapha.spice

* The comparator decides on the OTA output as early phase 1 falls. At that
* moment the summing nodes are let go, the strobe turns the comparator's tail
* on, and the open-loop OTA output moves by a millivolt or so before the
* latch has resolved. The comparator's own offset run cannot see this. This
* deck holds the modulator in reset during phase 1, releases it with both
* integrators empty, puts a chosen charge into the second integrator, lets
* CLK fall once, and finds the x2 at which the decision turns positive. It
* is run by hand and by its test: the model's comparator does not take it
* yet, because a faulted OTA that cannot move x2 leaves it with no turn.
*
* The deck holds the modulator as the loop bench does, one serapha instance
* and no other device that draws mismatch, so that in a mismatch sample the
* comparator and the OTA are the loop's own.

.param t_release=0.2u
.param t_charge=0.5u
.param t_fall=2.7u
.csparam fall_v={t_fall}
.csparam vddd_v={vddd}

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

Xdut vdda vddd 0 inp inn vrefp vrefn ibias clk rst_n dout serapha
Cdout dout 0 100f

* Charge into the second integrator
* A current from SUMN into SUMP for 100 ns, 2.2 us ahead of the edge, which
* the OTA moves onto Cf2: 100 nA gives about -20 mV of x2. Node amp sets it
* for each run. The source is an open circuit before and after, so the
* summing nodes carry nothing of it as the comparator decides.
Vamp amp 0 dc 0
Vshape shape 0 pwl(0 0 {t_charge} 0 {t_charge + 1n} 1 {t_charge + 100n} 1 {t_charge + 101n} 0)
Bcharge xdut.sumn xdut.sump i=v(amp)*v(shape)

* The CMFB's control node has no DC path in reset. A servo holds it at the
* switched-capacitor steady state in the operating point, through an
* inductor that stays open over the run, so that no start-up is simulated.
Bservo servo 0 v=max(0, min({vdd}, (v(xdut.outp)+v(xdut.outn)-v(vrefp)-v(vrefn))/2+v(ibias)))
Lservo servo xdut.xota.vcmc 1k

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
save v(xdut.outp) v(xdut.outn) v(xdut.y) v(xdut.yb)
let t_x2 = fall_v - 100n
let t_read = fall_v + 25n
let t_stop = fall_v + 30n
* The charge is searched over +-120 nA, about +-24 mV of x2, which holds a
* mismatch sample's comparator offset, and halved 10 times to about 50 uV.
* The threshold lies between the x2 of the last run that decided -1 and
* that of the last that decided +1.
let low = -120n
let high = 120n
let missing = 0
let x2_low = 1
let x2_high = -1
let k = 0
while k < 10
  let middle = (low + high) / 2
  alter vamp dc = $&middle
  tran 1n $&t_stop 0 20n
  let half_vdd = vddd_v / 2
  let level_y = -1
  let level_yb = -1
  let x2p = 0
  let x2n = 0
  meas tran level_y find v(xdut.y) at=$&t_read
  meas tran level_yb find v(xdut.yb) at=$&t_read
  meas tran x2p find v(xdut.outp) at=$&t_x2
  meas tran x2n find v(xdut.outn) at=$&t_x2
  if (level_y < -0.5) | (level_yb < -0.5) | ((level_y > half_vdd) = (level_yb > half_vdd))
    let missing = missing + 1
  end
  * More current into SUMP lowers x2.
  if level_y > half_vdd
    let low = middle
    let x2_high = x2p - x2n
  else
    let high = middle
    let x2_low = x2p - x2n
  end
  let k = k + 1
end
if (missing = 0) & (low > -119n) & (high < 119n) & (x2_low < x2_high)
  let threshold_v = (x2_low + x2_high) / 2
  let bracket_v = x2_high - x2_low
  echo "threshold_v = $&threshold_v"
  echo "bracket_v = $&bracket_v"
else
  echo "quantiser threshold: $&missing decisions missing, or no sign change within +-120 nA"
end
.endc
.end
