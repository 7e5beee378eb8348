* Serapha start-up, 10 us supply ramp with RST_N low and the clock running

.include $ROOT/circuits/serapha.spice

.param period=10u
.param t_ramp=10u
.param t_clock={t_ramp}
.param t_release={t_ramp + 25*period + 7.5u}
.param t_stop={t_release + 6*period}
.csparam stop_v={t_stop}

* supplies ramp together, bias with them
Vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
Vddd vddd 0 pwl(0 0 {t_ramp} {vddd})
Vrefp_src vrefp_src 0 0.9
Vrefn_src vrefn_src 0 0.3
Rrefp vrefp_src vrefp 100
Rrefn vrefn_src vrefn 100
Ibias vdda ibias pwl(0 0 {t_ramp} 500n)

* input at mid-scale common mode
Vin_src in_src 0 0.6
Rinp in_src inp 1k
Rinn in_src inn 1k

* clock from the end of the ramp, reset released 250 us later
Vclk clk_src 0 pulse(0 {vddd} {t_ramp} 5n 5n {period/2 - 5n} {period})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release + 5n} {vddd})
Rrst rst_src rst_n 50

* solver pace on the clock edges
.include $ROOT/benches/clock_pace.inc

Xdut vdda vddd 0 inp inn vrefp vrefn ibias clk rst_n dout serapha
Cdout dout 0 100f

.options method=gear reltol=1e-4 maxord=2
.save v(xdut.outp) v(xdut.outn) v(xdut.sump) v(xdut.sumn) v(xdut.p1e) v(xdut.p2e) v(rst_n) v(vdda)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let t_stop = stop_v
tran 20n $&t_stop 0 20n
let cm = (v(xdut.outp) + v(xdut.outn))/2
let sum_cm = (v(xdut.sump) + v(xdut.sumn))/2
let rst_n = v(rst_n)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
let vdda = v(vdda)
wrdata startup_waves.txt cm sum_cm rst_n p1e p2e vdda
.endc
.end
