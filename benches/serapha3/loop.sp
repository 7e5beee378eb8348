* Serapha3 loop, 256 sample periods after reset at a DC input of 0.25 of the reference

.include $ROOT/circuits/serapha3.spice

* period is the CLK period, a third of a sample. The ring runs from power-up
* and reset is released in the middle of a CLK period, so the first full
* sample period starts with the first rising SCLK edge after release, which
* the deck measures.
.param sample=10u
.param period={sample/3}
.param t_clock=1u
.param t_release={t_clock + 24*period + period/2}
.param cycles=256
.param t_stop={t_release + (cycles + 1)*sample + 0.5u}
.csparam stop_v={t_stop}
.csparam release_v={t_release}
.param vin_diff={0.25*0.6}
.param vin_cm=0.6
.param vrefp_v=0.9
.param vrefn_v=0.3
.csparam vrefp_cs={vrefp_v}
.csparam vrefn_cs={vrefn_v}
.csparam vdd_v={vdd}
.csparam vddd_v={vddd}
.csparam sample_v={sample}
.csparam period_v={period}
.csparam cycles_v={cycles}

* supplies, references and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrefp_src vrefp_src 0 {vrefp_v}
Vrefn_src vrefn_src 0 {vrefn_v}
Rrefp vrefp_src vrefp 100
Rrefn vrefn_src vrefn 100
Ibias vdda ibias 500n

* input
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

Xdut vdda vddd 0 inp inn vrefp vrefn ibias clk rst_n dout sclk serapha3

* power-up state
* The ring starts in state 001, so that phase 1 comes with the first rising
* CLK edge. Cs1 has both plates open in phase 3, so its plates are set for
* the operating point, which otherwise fails at slow.
.ic v(xdut.xclock.xflop1.net5)=0 v(xdut.xclock.xflop2.net5)=0 v(xdut.xclock.xflop3.net5)={vddd}
.ic v(xdut.xnet.c1tp)=0.3 v(xdut.xnet.c1tn)=0.3 v(xdut.xnet.c1bp)={vin_cm} v(xdut.xnet.c1bn)={vin_cm}
Cdout dout 0 100f
Csclk sclk 0 100f

.options method=gear reltol=1e-4 maxord=2
.save v(dout) v(sclk) v(inp) v(inn) v(vrefp) v(vrefn) v(xdut.outp) v(xdut.outn)
+ i(vdda) i(vddd) i(vrefp_src) i(vrefn_src)

.control
set num_threads=1
let t_stop = stop_v
tran 50n $&t_stop 0 500n

* solver cost, in the log only
rusage traniter tranpoints accept rejected trantime

let sample = sample_v
let period = period_v
let cycles = cycles_v
let t_release = release_v
let vlogic = vddd_v/2
let uin_v = v(inp) - v(inn)
let vref_v = v(vrefp) - v(vrefn)

* first full sample period after release
meas tran t_first when v(sclk)=$&vlogic rise=1 from=$&t_release
echo "t_first = $&t_first"

* bits and states of every period
* d in the middle of phase 1, then x3, x1 and x2 100 ns before the end of
* phases 1, 2 and 3, with the input and the reference at the x3 instant
echo "n d x1 x2 x3 u vref" > loop_states.txt
let ones = 0
let n = 0
while n < cycles
  let t_start = t_first + n*sample
  let t_bit = t_start + period/2
  let t_x3 = t_start + period - 100n
  let t_x1 = t_start + 2*period - 100n
  let t_x2 = t_start + 3*period - 100n
  unlet bit
  meas tran bit find v(dout) at=$&t_bit
  unlet x3p
  meas tran x3p find v(xdut.outp) at=$&t_x3
  unlet x3n
  meas tran x3n find v(xdut.outn) at=$&t_x3
  unlet x1p
  meas tran x1p find v(xdut.outp) at=$&t_x1
  unlet x1n
  meas tran x1n find v(xdut.outn) at=$&t_x1
  unlet x2p
  meas tran x2p find v(xdut.outp) at=$&t_x2
  unlet x2n
  meas tran x2n find v(xdut.outn) at=$&t_x2
  unlet uin
  meas tran uin find uin_v at=$&t_x3
  unlet vref
  meas tran vref find vref_v at=$&t_x3
  let d = 2*(bit gt vlogic) - 1
  let ones = ones + (bit gt vlogic)
  let x1 = x1p - x1n
  let x2 = x2p - x2n
  let x3 = x3p - x3n
  echo "$&n $&d $&x1 $&x2 $&x3 $&uin $&vref" >> loop_states.txt
  let n = n + 1
end
let mean = (2*ones - cycles)/cycles
echo "mean = $&mean"
echo "periods = $&n"

* power from every supply, reference and bias pin
let t_end = t_first + cycles*sample
unlet i_vdda
meas tran i_vdda avg i(vdda) from=$&t_first to=$&t_end
unlet i_vddd
meas tran i_vddd avg i(vddd) from=$&t_first to=$&t_end
unlet i_refp
meas tran i_refp avg i(vrefp_src) from=$&t_first to=$&t_end
unlet i_refn
meas tran i_refn avg i(vrefn_src) from=$&t_first to=$&t_end
let power_uw = -1e6*(vdd_v*i_vdda + vddd_v*i_vddd + vrefp_cs*i_refp + vrefn_cs*i_refn)
echo "power_uw = $&power_uw"
.endc
.end
