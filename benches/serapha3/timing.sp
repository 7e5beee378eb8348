* Serapha3 clock timing, clock generator from every ring state, DAC logic and comparator at 1 mV

* period is the CLK period, as clock_pace.inc takes it
.param period={1/300k}
.param sample={3*period}
.param t_clock=1u
.param t_release=2u
.param periods=2
.param t_stop={t_clock + periods*sample + 0.2u}
.csparam stop_v={t_stop}

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* clock and reset
Vclk clk_src 0 pulse(0 {vddd} {t_clock} 5n 5n {period/2 - 5n} {period})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release + 5n} {vddd})
Rrst rst_src rst_n 50

* comparator input
* +-1 mV that changes sign in the middle of every phase 2, so each strobe
* must flip the latch, which starts at 0. The first decision is a 1, so the
* first register load after reset flips DOUT too.
.param vcm=0.6 half0=0.5m
Vhalf half 0 pwl(0 0.5m
+ {t_clock + 0*sample + 1.5*period} 0.5m {t_clock + 0*sample + 1.5*period + 10n} -0.5m
+ {t_clock + 1*sample + 1.5*period} -0.5m {t_clock + 1*sample + 1.5*period + 10n} 0.5m
+ {t_clock + 2*sample + 1.5*period} 0.5m {t_clock + 2*sample + 1.5*period + 10n} -0.5m)
Vdrive_p1 p3 drive_p1 0
Vdrive_p1b p3b drive_p1b 0
Vdrive_p2 p2 drive_p2 0
Vdrive_p2b p2b drive_p2b 0
.include $ROOT/benches/strobe_drive.inc

* solver pace around each decision
* A 10 mV, 500 MHz burst from 1 to 17 ns after the CLK edge that ends each
* phase 1 holds the step near 30 ps while the latch decides, so that the
* solver cannot stride across its metastable point. The burst, not a grid of
* breakpoints, sets the step: breakpoints 1 ps apart, as a 25 ps pulse grid
* gives, cut the step to a tenth of a picosecond, and such a grid took most
* of the run's points. Its quadrature partner keeps the step short at every
* phase of the burst, and the breakpoints at its end take the kink.
Bdecide decide 0 V = 0.01 * ((time - t_clock - period - floor((time - t_clock - period)/sample)*sample) > 1n &&
+ (time - t_clock - period - floor((time - t_clock - period)/sample)*sample) < 17n ?
+ sin(2*pi*500meg*(time - t_clock - period - 1n - floor((time - t_clock - period)/sample)*sample)) : 0)
Cdecide decide 0 1n
Bdecide2 decide2 0 V = 0.01 * ((time - t_clock - period - floor((time - t_clock - period)/sample)*sample) > 1n &&
+ (time - t_clock - period - floor((time - t_clock - period)/sample)*sample) < 17n ?
+ 1 - cos(2*pi*500meg*(time - t_clock - period - 1n - floor((time - t_clock - period)/sample)*sample)) : 0)
Cdecide2 decide2 0 1n
Vdecide_end decide_end 0 pwl(0 0 0.5n 1 1n 0 {sample} 0) td={t_clock + period + 16n} r=0
Rdecide_end decide_end 0 1k

* solver pace on the clock edges
.include $ROOT/benches/serapha3/clock_pace.inc

* blocks under test
* The generator starts in ring state 001, one clock ahead of phase 1.
Xclock clk rst_n p1 p1b p2 p2b p3 p3b p1e p2e p3e strobe load sclk rst vddd 0 clockgen3
Xdac y load p1 p2 p3 rst_n dout d1p d1pb d1n d1nb d2p d2pb d2n d2nb d3p d3pb d3n d3nb vddd 0 dac_logic3
Xcomp vdda 0 drive_outp drive_outn strobe y yb comparator
.ic v(y)=0

* switch gates of the sampling network and wire loads
* Lumped from the switch count of each line, at about 12 fF/um2 of gate with
* 10 fF of wire. The OTA's switches on P2 and P3 are the drive OTA's own.
Cp1 p1 0 32f
Cp1b p1b 0 53f
Cp2 p2 0 39f
Cp2b p2b 0 68f
Cp3 p3 0 32f
Cp3b p3b 0 53f
Cp1e p1e 0 32f
Cp2e p2e 0 32f
Cp3e p3e 0 32f
Crst rst 0 60f
Csclk sclk 0 100f
Cdout dout 0 100f

* the generator from each other power-up state of the ring, lightly loaded
.subckt ring_load P1 P1B P2 P2B P3 P3B P1E P2E P3E
Cp1 P1 0 32f
Cp1b P1B 0 53f
Cp2 P2 0 39f
Cp2b P2B 0 68f
Cp3 P3 0 32f
Cp3b P3B 0 53f
Cp1e P1E 0 32f
Cp2e P2E 0 32f
Cp3e P3E 0 32f
.ends ring_load

Xring000 clk rst_n p1_000 p1b_000 p2_000 p2b_000 p3_000 p3b_000 p1e_000 p2e_000 p3e_000
+ strobe_000 load_000 sclk_000 rst_000 vddd 0 clockgen3
Xring100 clk rst_n p1_100 p1b_100 p2_100 p2b_100 p3_100 p3b_100 p1e_100 p2e_100 p3e_100
+ strobe_100 load_100 sclk_100 rst_100 vddd 0 clockgen3
Xring010 clk rst_n p1_010 p1b_010 p2_010 p2b_010 p3_010 p3b_010 p1e_010 p2e_010 p3e_010
+ strobe_010 load_010 sclk_010 rst_010 vddd 0 clockgen3
Xring110 clk rst_n p1_110 p1b_110 p2_110 p2b_110 p3_110 p3b_110 p1e_110 p2e_110 p3e_110
+ strobe_110 load_110 sclk_110 rst_110 vddd 0 clockgen3
Xring101 clk rst_n p1_101 p1b_101 p2_101 p2b_101 p3_101 p3b_101 p1e_101 p2e_101 p3e_101
+ strobe_101 load_101 sclk_101 rst_101 vddd 0 clockgen3
Xring011 clk rst_n p1_011 p1b_011 p2_011 p2b_011 p3_011 p3b_011 p1e_011 p2e_011 p3e_011
+ strobe_011 load_011 sclk_011 rst_011 vddd 0 clockgen3
Xring111 clk rst_n p1_111 p1b_111 p2_111 p2b_111 p3_111 p3b_111 p1e_111 p2e_111 p3e_111
+ strobe_111 load_111 sclk_111 rst_111 vddd 0 clockgen3
Xload000 p1_000 p1b_000 p2_000 p2b_000 p3_000 p3b_000 p1e_000 p2e_000 p3e_000 ring_load
Xload100 p1_100 p1b_100 p2_100 p2b_100 p3_100 p3b_100 p1e_100 p2e_100 p3e_100 ring_load
Xload010 p1_010 p1b_010 p2_010 p2b_010 p3_010 p3b_010 p1e_010 p2e_010 p3e_010 ring_load
Xload110 p1_110 p1b_110 p2_110 p2b_110 p3_110 p3b_110 p1e_110 p2e_110 p3e_110 ring_load
Xload101 p1_101 p1b_101 p2_101 p2b_101 p3_101 p3b_101 p1e_101 p2e_101 p3e_101 ring_load
Xload011 p1_011 p1b_011 p2_011 p2b_011 p3_011 p3b_011 p1e_011 p2e_011 p3e_011 ring_load
Xload111 p1_111 p1b_111 p2_111 p2b_111 p3_111 p3b_111 p1e_111 p2e_111 p3e_111 ring_load

* ring states at power-up
* Each flip-flop's state is its slave latch node, which CLK, low at the start,
* holds. Bits are named Q1 Q2 Q3.
.ic v(xclock.xflop1.net5)=0 v(xclock.xflop2.net5)=0 v(xclock.xflop3.net5)={vddd}
.ic v(xring000.xflop1.net5)=0 v(xring000.xflop2.net5)=0 v(xring000.xflop3.net5)=0
.ic v(xring100.xflop1.net5)={vddd} v(xring100.xflop2.net5)=0 v(xring100.xflop3.net5)=0
.ic v(xring010.xflop1.net5)=0 v(xring010.xflop2.net5)={vddd} v(xring010.xflop3.net5)=0
.ic v(xring110.xflop1.net5)={vddd} v(xring110.xflop2.net5)={vddd} v(xring110.xflop3.net5)=0
.ic v(xring101.xflop1.net5)={vddd} v(xring101.xflop2.net5)=0 v(xring101.xflop3.net5)={vddd}
.ic v(xring011.xflop1.net5)=0 v(xring011.xflop2.net5)={vddd} v(xring011.xflop3.net5)={vddd}
.ic v(xring111.xflop1.net5)={vddd} v(xring111.xflop2.net5)={vddd} v(xring111.xflop3.net5)={vddd}

.options method=gear reltol=1e-4 maxord=2
.save v(clk) v(p1) v(p2) v(p3) v(p1e) v(p2e) v(p3e) v(load) v(sclk) v(dout) v(y)
+ v(drive_outp) v(drive_outn)
+ v(p1_000) v(p2_000) v(p3_000) v(p1_100) v(p2_100) v(p3_100)
+ v(p1_010) v(p2_010) v(p3_010) v(p1_110) v(p2_110) v(p3_110)
+ v(p1_101) v(p2_101) v(p3_101) v(p1_011) v(p2_011) v(p3_011)
+ v(p1_111) v(p2_111) v(p3_111)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let t_stop = stop_v

* Every figure is read on an edge, where the clock pace holds the step short.
tran 0.1n $&t_stop 0 500n
let clk = v(clk)
let p1 = v(p1)
let p2 = v(p2)
let p3 = v(p3)
let p1e = v(p1e)
let p2e = v(p2e)
let p3e = v(p3e)
let load = v(load)
let sclk = v(sclk)
let dout = v(dout)
let q = v(y)
let cmp = v(drive_outp) - v(drive_outn)
wrdata timing_waves.txt clk p1 p2 p3 p1e p2e p3e load sclk dout q cmp
let p1_001 = v(p1)
let p2_001 = v(p2)
let p3_001 = v(p3)
wrdata timing_ring.txt clk p1_000 p2_000 p3_000 p1_100 p2_100 p3_100 p1_010 p2_010 p3_010
+ p1_110 p2_110 p3_110 p1_001 p2_001 p3_001 p1_101 p2_101 p3_101
+ p1_011 p2_011 p3_011 p1_111 p2_111 p3_111
.endc
.end
