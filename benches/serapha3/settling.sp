* Serapha3 integrator settling, the modulator at a DC input of 0.60 of the reference

.include $ROOT/circuits/serapha3.spice

* period is the CLK period, as the pace takes it
.param period={1/300k}
.param sample={3*period}
.param t_clock=1u
.param t_release={t_clock + 8*sample + 1.5*period}
.param t_first={t_clock + 9*sample}
.param samples=10
.param t_stop={t_first + samples*sample}
.param vin_diff={0.60*0.6}
.param vin_cm=0.6
.csparam first_v={t_first}
.csparam stop_v={t_stop}

* supplies, references and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrefp_src vrefp_src 0 0.9
Vrefn_src vrefn_src 0 0.3
Rrefp vrefp_src vrefp 100
Rrefn vrefn_src vrefn 100
Ibias vdda ibias 500n

* input
* A DC input high in the stable range from reset (about 0.65) makes the
* largest steps between the three integrator states.
Vinp_src inp_src 0 {vin_cm + vin_diff/2}
Vinn_src inn_src 0 {vin_cm - vin_diff/2}
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* clock and reset
Vclk clk_src 0 pulse(0 {vddd} {t_clock} 5n 5n {period/2 - 5n} {period})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release + 5n} {vddd})
Rrst rst_src rst_n 50

* solver pace on the clock edges
.include $ROOT/benches/serapha3/clock_pace.inc

* solver pace over the judged periods
* The settling time is interpolated between points anywhere in a phase, so
* the step is held near 8 ns, and at most 10 ns, from t_first on, and may
* grow to 500 ns through reset. Two 7 MHz bursts in quadrature hold the step
* through the truncation error control, each on a DC offset, because a burst
* that crosses zero shrinks its own relative tolerance and the step with it.
Bpace_sin pace_sin 0 V = 0.01 * (2 + (time > t_first - 1n ? sin(2*pi*7meg*(time - t_first + 1n)) : 0))
Cpace_sin pace_sin 0 1n
Bpace_cos pace_cos 0 V = 0.01 * (2 + (time > t_first - 1n ? 1 - cos(2*pi*7meg*(time - t_first + 1n)) : 0))
Cpace_cos pace_cos 0 1n

Xdut vdda vddd 0 inp inn vrefp vrefn ibias clk rst_n dout sclk serapha3
Cdout dout 0 100f
Csclk sclk 0 100f

* DC paths for the sampling capacitors
* In every phase one sampling capacitor has both plates open, and at slow the
* operating point ran to NaN. Each of its plates goes to VREFN through 1 GOhm.
* A capacitor is open only in the phase before it samples again, so its lost
* charge is never used, and elsewhere the plates are driven.
Rhold_c1tp xdut.xnet.c1tp vrefn 1g
Rhold_c1bp xdut.xnet.c1bp vrefn 1g
Rhold_c2tp xdut.xnet.c2tp vrefn 1g
Rhold_c2bp xdut.xnet.c2bp vrefn 1g
Rhold_c3tp xdut.xnet.c3tp vrefn 1g
Rhold_c3bp xdut.xnet.c3bp vrefn 1g
Rhold_c1tn xdut.xnet.c1tn vrefn 1g
Rhold_c1bn xdut.xnet.c1bn vrefn 1g
Rhold_c2tn xdut.xnet.c2tn vrefn 1g
Rhold_c2bn xdut.xnet.c2bn vrefn 1g
Rhold_c3tn xdut.xnet.c3tn vrefn 1g
Rhold_c3bn xdut.xnet.c3bn vrefn 1g

* ring state at power-up
* The ring starts in state 001, so that phase 1 starts at the first rising CLK
* edge. Each flip-flop's state is its slave latch node, which CLK, low at the
* start, holds.
.ic v(xdut.xclock.xflop1.net5)=0 v(xdut.xclock.xflop2.net5)=0 v(xdut.xclock.xflop3.net5)={vddd}

.options method=gear reltol=1e-4 maxord=2
.save v(xdut.outp) v(xdut.outn) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p1e) v(xdut.p2e) v(xdut.p3e)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let t_stop = stop_v
let t_first = first_v
tran 5n $&t_stop $&t_first 500n
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p3 = v(xdut.p3)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
let p3e = v(xdut.p3e)
let out = v(xdut.outp) - v(xdut.outn)
wrdata settling_waves.txt p1 p2 p3 p1e p2e p3e out
.endc
.end
