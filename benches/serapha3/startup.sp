* Serapha3 start-up from a 10 us supply ramp, with RST_N low and with the clock running and no reset

.include $ROOT/circuits/serapha3.spice

* Two runs, as Serapha's start-up bench. With free = 0 the clock starts at
* the end of the ramp and RST_N is released 250 us later. With free = 1 the
* clock runs from 2 us, through the ramp, and RST_N follows VDDD from the
* start. period is the CLK period, a third of the sample period.
.param free=0
.param sample=10u
.param period={sample/3}
.param t_ramp=10u
.param t_clock={free > 0.5 ? 2u : t_ramp}
.param t_release={t_ramp + 25*sample + 2.5u}
.param t_stop={free > 0.5 ? t_ramp + 24*sample : t_release + 6*sample}
.csparam stop_v={t_stop}

* power-up order
* The references and the input common mode come from circuits on the same
* supply, so they start at half the ramp and settle 5 us after it.
Vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
Vddd vddd 0 pwl(0 0 {t_ramp} {vddd})
Ibias vdda ibias pwl(0 0 {t_ramp} 500n)
Vrefp_src vrefp_src 0 pwl(0 0 {t_ramp/2} 0 {1.5*t_ramp} 0.9)
Vrefn_src vrefn_src 0 pwl(0 0 {t_ramp/2} 0 {1.5*t_ramp} 0.3)
Rrefp vrefp_src vrefp 100
Rrefn vrefn_src vrefn 100
Vin_src in_src 0 pwl(0 0 {t_ramp/2} 0 {1.5*t_ramp} 0.6)
Rinp in_src inp 1k
Rinn in_src inn 1k

* clock and reset, both as high as VDDD
Vclk_unit clk_unit 0 pulse(0 1 {t_clock} 5n 5n {period/2 - 5n} {period})
Rclk_unit clk_unit 0 1k
Bclk clk_src 0 v=v(clk_unit)*v(vddd)
Rclk clk_src clk 50
Vrst_unit rst_unit 0 pwl(0 0 {t_release} 0 {t_release + 5n} 1)
Rrst_unit rst_unit 0 1k
Brst rst_src 0 v=max({free}, v(rst_unit))*v(vddd)
Rrst rst_src rst_n 50

* solver pace on the clock edges
.include $ROOT/benches/serapha3/clock_pace.inc

* solver pace through the supply ramp
* The ring's flip-flops have no reset, so their latches snap to a state
* somewhere in the ramp. At slow one such edge, taken in a long step, ran
* the Newton iterates away at 5.7 us. A 25 MHz burst on a spare capacitor
* holds the step near 2 ns until 2 us after the ramp.
Bramp_pace ramp_pace 0 V = 0.01 * (time < t_ramp + 2u ? sin(2*pi*25meg*time) : 0)
Cramp_pace ramp_pace 0 1n

* finer pace while the next phase rises
* In reset at slow a run stopped 33 ns after a rising CLK edge, as the next
* late phase rose, with the clock pace's 0.35 ns steps there. A 250 MHz
* burst from 20 to 50 ns after each rising edge carried the same run past it.
Bphase_pace phase_pace 0 V = 0.01 * (
+ (time - t_clock - floor((time - t_clock)/period)*period) > 20n &&
+ (time - t_clock - floor((time - t_clock)/period)*period) < 50n ?
+ sin(2*pi*250meg*(time - t_clock - 20n - floor((time - t_clock)/period)*period)) : 0)
Cphase_pace phase_pace 0 1n

Xdut vdda vddd 0 inp inn vrefp vrefn ibias clk rst_n dout sclk serapha3
Cdout dout 0 100f
Csclk sclk 0 100f

.options method=gear reltol=1e-4 maxord=2
.save v(xdut.outp) v(xdut.outn) v(xdut.sump) v(xdut.sumn) v(xdut.p1e) v(xdut.p2e) v(xdut.p3e) v(rst_n) v(vdda)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* clock from the end of the ramp, reset held
let t_stop = stop_v
tran 20n $&t_stop 0 100n
let cm = (v(xdut.outp) + v(xdut.outn))/2
let sum_cm = (v(xdut.sump) + v(xdut.sumn))/2
let rst_n = v(rst_n)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
let p3e = v(xdut.p3e)
let vdda = v(vdda)
wrdata startup_waves.txt cm sum_cm rst_n p1e p2e p3e vdda

* clock through the ramp, no reset
alterparam free=1
reset
let t_stop = stop_v
tran 20n $&t_stop 0 100n
let cm = (v(xdut.outp) + v(xdut.outn))/2
let sum_cm = (v(xdut.sump) + v(xdut.sumn))/2
let rst_n = v(rst_n)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
let p3e = v(xdut.p3e)
let vdda = v(vdda)
wrdata startup_free_waves.txt cm sum_cm rst_n p1e p2e p3e vdda
.endc
.end
