* Serapha loop, 256 cycles after reset at a DC input of 0.25 of the reference

.include $ROOT/circuits/serapha.spice

.param period=10u
.param t_clock=1u
.param t_release={t_clock + 8*period + 7.5u}
.param t_first={t_clock + 9*period}
.param cycles=256
.param t_stop={t_first + cycles*period}
.csparam stop_v={t_stop}
.param vin_diff={0.25*0.6}
.param vin_cm=0.6
.param vrefp_v=0.9
.param vrefn_v=0.3
.csparam vrefp_cs={vrefp_v}
.csparam vrefn_cs={vrefn_v}
.csparam vdd_v={vdd}
.csparam vddd_v={vddd}
.csparam period_v={period}
.csparam first_v={t_first}
.csparam cycles_v={cycles}

* supplies, references and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrefp_src vrefp_src 0 {vrefp_v}
Vrefn_src vrefn_src 0 {vrefn_v}
Rrefp vrefp_src vrefp 100
Rrefn vrefn_src vrefn 100
Ibias vdda ibias 500n

* input, 0.15 V differential at a 0.6 V common mode unless the run sets vin_cm
Vinp_src inp_src 0 {vin_cm + vin_diff/2}
Vinn_src inn_src 0 {vin_cm - vin_diff/2}
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* clock and reset
* Reset is released in the middle of phase 2, so the first full period after
* release starts with the next rising CLK edge.
Vclk clk_src 0 pulse(0 {vddd} {t_clock} 5n 5n {period/2 - 5n} {period})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release + 5n} {vddd})
Rrst rst_src rst_n 50

* solver pace on the clock edges
.include $ROOT/benches/clock_pace.inc

Xdut vdda vddd 0 inp inn vrefp vrefn ibias clk rst_n dout serapha
Cdout dout 0 100f

.options method=gear reltol=1e-4 maxord=2
.save v(dout) v(inp) v(inn) v(vrefp) v(vrefn) v(xdut.outp) v(xdut.outn)
+ i(vdda) i(vddd) i(vrefp_src) i(vrefn_src)

.control
set num_threads=1
let t_stop = stop_v
tran 50n $&t_stop 0 500n

* solver cost, in the log only
rusage traniter tranpoints accept rejected trantime

let period = period_v
let t_first = first_v
let cycles = cycles_v
let vlogic = vddd_v/2
let uin_v = v(inp) - v(inn)
let vref_v = v(vrefp) - v(vrefn)

* bits and states of every period
* d in mid phase 1, x2 100 ns before phase 1 ends, x1 100 ns before phase 2
* ends, with the input and the reference at the x2 instant
echo "n d x1 x2 u vref" > loop_states.txt
let ones = 0
let n = 0
while n < cycles
  let t_start = t_first + n*period
  let t_bit = t_start + period/4
  let t_x2 = t_start + period/2 - 100n
  let t_x1 = t_start + period - 100n
  unlet bit
  meas tran bit find v(dout) at=$&t_bit
  unlet x2p
  meas tran x2p find v(xdut.outp) at=$&t_x2
  unlet x2n
  meas tran x2n find v(xdut.outn) at=$&t_x2
  unlet x1p
  meas tran x1p find v(xdut.outp) at=$&t_x1
  unlet x1n
  meas tran x1n find v(xdut.outn) at=$&t_x1
  unlet uin
  meas tran uin find uin_v at=$&t_x2
  unlet vref
  meas tran vref find vref_v at=$&t_x2
  let d = 2*(bit gt vlogic) - 1
  let ones = ones + (bit gt vlogic)
  let x1 = x1p - x1n
  let x2 = x2p - x2n
  echo "$&n $&d $&x1 $&x2 $&uin $&vref" >> loop_states.txt
  let n = n + 1
end
let mean = (2*ones - cycles)/cycles
echo "mean = $&mean"
echo "periods = $&n"

* power from every supply, reference and bias pin
let t_end = t_first + cycles*period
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
