comparator decision time and errors with 1 mV inputs of alternating sign

.param vcm=0.6

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* strobe, high 5 us from 5 us on, 3 ns and 4 ns edges through 50 Ohm
VSTROBE strobe_source 0 PULSE(0 {vddd} 5u 3n 4n 4.997u 10u)
RSTROBE strobe_source strobe 50

* half the differential input, changed 2.5 us ahead of each strobe
* decisions: +1 -1 +1 -1 +200 -1 +1 -200 +1 -1 mV
VHALF half 0 PWL(0 0.5m
+ 12.5u 0.5m 12.51u -0.5m
+ 22.5u -0.5m 22.51u 0.5m
+ 32.5u 0.5m 32.51u -0.5m
+ 42.5u -0.5m 42.51u 100m
+ 52.5u 100m 52.51u -0.5m
+ 62.5u -0.5m 62.51u 0.5m
+ 72.5u 0.5m 72.51u -100m
+ 82.5u -100m 82.51u 0.5m
+ 92.5u 0.5m 92.51u -0.5m)
.param half0=0.5m

* OTA held in phase 1 as the source, through 50 Ohm like every clock
VDRIVE_P1 drive_p1_src 0 {vddd}
RDRIVE_P1 drive_p1_src drive_p1 50
VDRIVE_P1B drive_p1b_src 0 0
RDRIVE_P1B drive_p1b_src drive_p1b 50
VDRIVE_P2 drive_p2_src 0 0
RDRIVE_P2 drive_p2_src drive_p2 50
VDRIVE_P2B drive_p2b_src 0 {vddd}
RDRIVE_P2B drive_p2b_src drive_p2b 50
.include $ROOT/benches/strobe_drive.inc

XDUT vdda 0 drive_outp drive_outn strobe q qb comparator
.ic v(q)=0

* output buffer trip point
* Both StrongARM outputs are forced together for a DC sweep after the
* transients. The resistors are set to 1 Ohm only for that sweep and leak
* under 1.5 pA in the transients.
Vtrip trip 0 0
Rtrip_p trip xdut.outp 1e12
Rtrip_n trip xdut.outn 1e12

* DAC register inputs and wire
XREGQ regq regqn 0 q vddd vddd 0 sg13g2_dfrbp_1
XREGQB regqb regqbn 0 qb vddd vddd 0 sg13g2_dfrbp_1
XWIREQ q 0 cparasitic c=15f
XWIREQB qb 0 cparasitic c=15f

* time grid around each decision
* Breakpoints every 25 ps for 12 ns after each strobe edge. With the default
* step control the solver strides across the latch's metastable point and the
* 1 mV decisions come out wrong, so the step is held short there.
VGRID0 grid0 0 PULSE(0 1 4.999u 24.5p 24.5p 1p 50p 240)
VGRID1 grid1 0 PULSE(0 1 14.999u 24.5p 24.5p 1p 50p 240)
VGRID2 grid2 0 PULSE(0 1 24.999u 24.5p 24.5p 1p 50p 240)
VGRID3 grid3 0 PULSE(0 1 34.999u 24.5p 24.5p 1p 50p 240)
VGRID4 grid4 0 PULSE(0 1 44.999u 24.5p 24.5p 1p 50p 240)
VGRID5 grid5 0 PULSE(0 1 54.999u 24.5p 24.5p 1p 50p 240)
VGRID6 grid6 0 PULSE(0 1 64.999u 24.5p 24.5p 1p 50p 240)
VGRID7 grid7 0 PULSE(0 1 74.999u 24.5p 24.5p 1p 50p 240)
VGRID8 grid8 0 PULSE(0 1 84.999u 24.5p 24.5p 1p 50p 240)
VGRID9 grid9 0 PULSE(0 1 94.999u 24.5p 24.5p 1p 50p 240)

* solver pace on each falling strobe edge
* With only a 100 ns maximum step, a run stopped with "timestep too small"
* 1.2 ns into the precharge. A 250 MHz burst on a capacitor of its own holds
* the step near 0.13 ns from 1 ns before each falling edge to 11 ns after it,
* through the truncation error control, and a pulse 2 ns ahead brings the
* step down before the burst starts.
Vpace_fall pace_fall 0 pwl(0 0 0.5n 1 1n 0 13n 0 10u 0) td={10u - 2n} r=0
Rpace_fall pace_fall 0 1k
Bpace pace 0 V = 0.01 * (time > 10u - 1n &&
+ (time - 10u + 1n - floor((time - 10u + 1n)/10u)*10u) < 12n ?
+ sin(2*pi*250meg*(time - 10u + 1n - floor((time - 10u + 1n)/10u)*10u)) : 0)
Cpace pace 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(vdda) v(drive_outp) v(drive_outn) v(strobe) v(q) v(qb) i(vdda)
save v(xdut.outp) v(xdut.outn) v(xdut.setn) v(xdut.resetn)

* signed inputs, as in VHALF
let inputs = vector(10)
let inputs[0] = 1m
let inputs[1] = 0 - 1m
let inputs[2] = 1m
let inputs[3] = 0 - 1m
let inputs[4] = 200m
let inputs[5] = 0 - 1m
let inputs[6] = 1m
let inputs[7] = 0 - 200m
let inputs[8] = 1m
let inputs[9] = 0 - 1m
let decisions = length(inputs)

let worst = 0
let errors = 0
let missing = 0
let kick_worst = 0
let idle_worst = 0
let energy_worst = 0
let drive_worst = 0
let index = 0

foreach common 0.6 0.45 0.75
  alterparam vcm = $common
  reset
  tran 0.1n 104u 0 100n

  let half_vdd = v(vdda)[0] / 2
  if time[length(time) - 1] lt 103.9u
    let missing = missing + 1
  end

  * held side through each precharge, for the hold margin
  let index = index + 1
  set run = "$&index"
  let strobe = v(strobe)
  let outp = v(xdut.outp)
  let outn = v(xdut.outn)
  wrdata comparator_hold_{$run}.txt strobe outp outn

  let difference = v(drive_outp) - v(drive_outn)
  let k = 0
  while k lt decisions
    let t_strobe = 5u + k * 10u
    let t_search = t_strobe - 100n
    let t_check = t_strobe + 7u
    let t_kick = t_strobe + 50n
    let t_idle = t_strobe + 2u
    let t_idle_end = t_strobe + 4.5u

    * The OTA must hold the input within 0.25 mV, and 1 percent of the
    * large steps, as the strobe rises.
    let t_input = t_strobe - 2n
    let driven = 10
    meas tran driven find difference at=$&t_input > /dev/null
    let drive_error = abs(driven - inputs[k])
    if drive_error gt drive_worst
      let drive_worst = drive_error
    end
    if drive_error gt 0.25m + 0.01 * abs(inputs[k])
      echo "comparator: input $&driven V at the strobe against $&inputs[k] V"
      let missing = missing + 1
    end

    * delay to Q and QB
    let delay_q = -1
    let delay_qb = -1
    meas tran delay_q trig v(strobe) val=$&half_vdd td=$&t_search rise=1 targ v(q) val=$&half_vdd td=$&t_search cross=1 > /dev/null
    meas tran delay_qb trig v(strobe) val=$&half_vdd td=$&t_search rise=1 targ v(qb) val=$&half_vdd td=$&t_search cross=1 > /dev/null
    let slowest = delay_q
    if delay_qb gt delay_q
      let slowest = delay_qb
    end
    if delay_q lt -10n or delay_qb lt -10n or slowest gt 1u
      let missing = missing + 1
    else
      if slowest gt worst
        let worst = slowest
      end
    end

    * decision held through precharge
    let level_q = -1
    let level_qb = -1
    meas tran level_q find v(q) at=$&t_check > /dev/null
    meas tran level_qb find v(qb) at=$&t_check > /dev/null
    if level_q lt -0.5 or level_qb lt -0.5
      let missing = missing + 1
    else
      let q_high = level_q gt half_vdd
      let qb_high = level_qb gt half_vdd
      let expected = inputs[k] gt 0
      if q_high ne expected or qb_high eq q_high
        let errors = errors + 1
      end
    end

    * differential kickback on the OTA output
    let kick_high = 10
    let kick_low = 10
    meas tran kick_high max difference from=$&t_strobe to=$&t_kick > /dev/null
    meas tran kick_low min difference from=$&t_strobe to=$&t_kick > /dev/null
    if kick_high eq 10 or kick_low eq 10
      let missing = missing + 1
    end
    let kick = abs(kick_high - inputs[k])
    if abs(kick_low - inputs[k]) gt kick
      let kick = abs(kick_low - inputs[k])
    end
    if kick gt kick_worst
      let kick_worst = kick
    end

    * supply current once decided
    let idle = 1
    meas tran idle avg i(vdda) from=$&t_idle to=$&t_idle_end > /dev/null
    if idle eq 1
      let missing = missing + 1
    end
    if abs(idle) gt idle_worst
      let idle_worst = abs(idle)
    end

    let k = k + 1
  end

  * energy per decision over nine whole periods, first decision left out
  let energy = 1
  let t_first = 10u
  let t_last = 100u
  meas tran energy integ i(vdda) from=$&t_first to=$&t_last > /dev/null
  if energy eq 1
    let missing = missing + 1
  end
  let energy = -energy * 2 * half_vdd / (decisions - 1)
  if energy gt energy_worst
    let energy_worst = energy
  end
end

* trip point of both output buffers, with the strobe low as in precharge
let supply = 2 * half_vdd
alter rtrip_p = 1
alter rtrip_n = 1
dc vtrip 0 $&supply 2m
let forced = v(xdut.outp)
let setn = v(xdut.setn)
let resetn = v(xdut.resetn)
wrdata comparator_trip.txt forced setn resetn

if missing eq 0
  let decide_ns = worst * 1e9
  let kickback_mv = kick_worst * 1e3
  let idle_na = idle_worst * 1e9
  let energy_fj = energy_worst * 1e15
  let drive_error_uv = drive_worst * 1e6
  echo "decide_ns = $&decide_ns"
  echo "errors = $&errors"
  echo "kickback_mv = $&kickback_mv"
  echo "idle_na = $&idle_na"
  echo "energy_fj = $&energy_fj"
  echo "drive_error_uv = $&drive_error_uv"
else
  echo "comparator: $&missing measurements missing or out of range"
  quit 1
end
.endc

.end
