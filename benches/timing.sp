* Serapha clock timing, clock generator, DAC logic and comparator at 1 mV

.param period=10u
.param t_clock=1u
.param t_release=3.5u
.param periods=6
.param t_stop={t_clock + periods*period}
.csparam stop_v={t_stop}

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

* comparator input
* +-1 mV that changes sign in the middle of every phase 2, from an OTA with
* its phase 1 capacitors as at the strobe, clocked like the modulator's, so
* each strobe must flip the latch. The first decision is a 1, so the first
* register load after reset flips DOUT too.
.param vcm=0.6 half0=0.5m
Vhalf half 0 pwl(0 0.5m
+ {t_clock + 0*period + 7.5u} 0.5m {t_clock + 0*period + 7.5u + 10n} -0.5m
+ {t_clock + 1*period + 7.5u} -0.5m {t_clock + 1*period + 7.5u + 10n} 0.5m
+ {t_clock + 2*period + 7.5u} 0.5m {t_clock + 2*period + 7.5u + 10n} -0.5m
+ {t_clock + 3*period + 7.5u} -0.5m {t_clock + 3*period + 7.5u + 10n} 0.5m
+ {t_clock + 4*period + 7.5u} 0.5m {t_clock + 4*period + 7.5u + 10n} -0.5m
+ {t_clock + 5*period + 7.5u} -0.5m {t_clock + 5*period + 7.5u + 10n} 0.5m)
Vdrive_p1 p1 drive_p1 0
Vdrive_p1b p1b drive_p1b 0
Vdrive_p2 p2 drive_p2 0
Vdrive_p2b p2b drive_p2b 0
.include $ROOT/benches/strobe_drive.inc

* time grid around each decision
* Breakpoints every 25 ps for 15 ns from each falling CLK edge. With the
* default step control the solver can stride across the latch's metastable
* point and decide a 1 mV input wrongly, so the step is held short there.
Vgrid0 grid0 0 pulse(0 1 {t_clock + 0*period + 5u} 24.5p 24.5p 1p 50p 300)
Vgrid1 grid1 0 pulse(0 1 {t_clock + 1*period + 5u} 24.5p 24.5p 1p 50p 300)
Vgrid2 grid2 0 pulse(0 1 {t_clock + 2*period + 5u} 24.5p 24.5p 1p 50p 300)
Vgrid3 grid3 0 pulse(0 1 {t_clock + 3*period + 5u} 24.5p 24.5p 1p 50p 300)
Vgrid4 grid4 0 pulse(0 1 {t_clock + 4*period + 5u} 24.5p 24.5p 1p 50p 300)
Vgrid5 grid5 0 pulse(0 1 {t_clock + 5*period + 5u} 24.5p 24.5p 1p 50p 300)

* solver pace on the clock edges
.include $ROOT/benches/clock_pace.inc

* blocks under test
Xclock clk rst_n p1 p1b p2 p2b p1e p1eb p2e p2eb strobe rst rstb vddd 0 clockgen
Xdac y p1 p2 rst_n dout d1p d1pb d1n d1nb d2p d2pb d2n d2nb vddd 0 dac_logic
Xcomp vdda 0 drive_outp drive_outn strobe y yb comparator

* next stages as loads
* The switches and the OTA load the clock lines as in the modulator, running
* on their own, while the comparator sees the bench input.
Xnet inp inn vrefp vrefn vrefn sump sumn outp outn p1 p1b p2 p2b p1e p1eb p2e p2eb
+ d1p d1pb d1n d1nb d2p d2pb d2n d2nb rst rstb vddd 0 sc_network
Xota vdda 0 sump sumn outp outn ibias vrefp vrefn p1 p1b p2 p2b ota
Cdout dout 0 100f

.options method=gear reltol=1e-4 maxord=2
.save v(p1) v(p2) v(p1e) v(p2e) v(dout) v(y) v(drive_outp) v(drive_outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let t_stop = stop_v

* Every figure is read on an edge, where the clock pace holds the step short.
tran 0.1n $&t_stop 0 500n
let p1 = v(p1)
let p2 = v(p2)
let p1e = v(p1e)
let p2e = v(p2e)
let dout = v(dout)
let q = v(y)
let cmp = v(drive_outp) - v(drive_outn)
wrdata timing_waves.txt p1 p2 p1e p2e dout q cmp
.endc
.end
