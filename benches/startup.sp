* Serapha start-up, 10 us supply ramp with RST_N low and the clock running

.include $ROOT/circuits/serapha.spice

.param period=10u
.param t_ramp=10u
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

* time grid on the CLK edges
* Breakpoints every 0.25 ns for 8 ns around each CLK edge. Without them the
* solver steps into the falling edge in one stride and, some tens of periods
* in, stops with a time step too small.
Vgrid_rise0 grid_rise0 0 pulse(0 1 {t_ramp - 1n + 0*1n} 0.25n 0.25n 0.25n {period})
Vgrid_rise1 grid_rise1 0 pulse(0 1 {t_ramp - 1n + 1*1n} 0.25n 0.25n 0.25n {period})
Vgrid_rise2 grid_rise2 0 pulse(0 1 {t_ramp - 1n + 2*1n} 0.25n 0.25n 0.25n {period})
Vgrid_rise3 grid_rise3 0 pulse(0 1 {t_ramp - 1n + 3*1n} 0.25n 0.25n 0.25n {period})
Vgrid_rise4 grid_rise4 0 pulse(0 1 {t_ramp - 1n + 4*1n} 0.25n 0.25n 0.25n {period})
Vgrid_rise5 grid_rise5 0 pulse(0 1 {t_ramp - 1n + 5*1n} 0.25n 0.25n 0.25n {period})
Vgrid_rise6 grid_rise6 0 pulse(0 1 {t_ramp - 1n + 6*1n} 0.25n 0.25n 0.25n {period})
Vgrid_rise7 grid_rise7 0 pulse(0 1 {t_ramp - 1n + 7*1n} 0.25n 0.25n 0.25n {period})
Vgrid_fall0 grid_fall0 0 pulse(0 1 {t_ramp + period/2 - 1n + 0*1n} 0.25n 0.25n 0.25n {period})
Vgrid_fall1 grid_fall1 0 pulse(0 1 {t_ramp + period/2 - 1n + 1*1n} 0.25n 0.25n 0.25n {period})
Vgrid_fall2 grid_fall2 0 pulse(0 1 {t_ramp + period/2 - 1n + 2*1n} 0.25n 0.25n 0.25n {period})
Vgrid_fall3 grid_fall3 0 pulse(0 1 {t_ramp + period/2 - 1n + 3*1n} 0.25n 0.25n 0.25n {period})
Vgrid_fall4 grid_fall4 0 pulse(0 1 {t_ramp + period/2 - 1n + 4*1n} 0.25n 0.25n 0.25n {period})
Vgrid_fall5 grid_fall5 0 pulse(0 1 {t_ramp + period/2 - 1n + 5*1n} 0.25n 0.25n 0.25n {period})
Vgrid_fall6 grid_fall6 0 pulse(0 1 {t_ramp + period/2 - 1n + 6*1n} 0.25n 0.25n 0.25n {period})
Vgrid_fall7 grid_fall7 0 pulse(0 1 {t_ramp + period/2 - 1n + 7*1n} 0.25n 0.25n 0.25n {period})

Xdut vdda vddd 0 inp inn vrefp vrefn ibias clk rst_n dout serapha
Cdout dout 0 100f

.options method=gear reltol=1e-4 maxord=2
.save v(xdut.outp) v(xdut.outn) v(xdut.sump) v(xdut.sumn) v(xdut.p1e) v(xdut.p2e) v(rst_n)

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
wrdata startup_waves.txt cm sum_cm rst_n p1e p2e
.endc
.end
