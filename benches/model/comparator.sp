* Comparator input offset by bisection, one decision a run

.param vcm=0.6

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* strobe rises at 0.3 us, 3 ns and 4 ns edges through 50 Ohm
VSTROBE strobe_source 0 PULSE(0 {vddd} 0.3u 3n 4n 2u 10u)
RSTROBE strobe_source strobe 50

* differential input around the common mode, set by each run
VHALF half 0 0
VCM cm 0 {vcm}
EINP inp_source cm half 0 1
EINN inn_source cm half 0 -1

* OTA output, 1 kOhm with its phase 1 load of about 0.5 pF
RINP inp_source inp 1k
RINN inn_source inn 1k
XLOADP inp 0 cap_cmim w=18u l=18u
XLOADN inn 0 cap_cmim w=18u l=18u

XDUT vdda 0 inp inn strobe q qb comparator
.ic v(q)=0

* DAC register inputs and wire
XREGQ regq regqn 0 q vddd vddd 0 sg13g2_dfrbp_1
XREGQB regqb regqbn 0 qb vddd vddd 0 sg13g2_dfrbp_1
XWIREQ q 0 cparasitic c=15f
XWIREQB qb 0 cparasitic c=15f

* Breakpoints every 25 ps for 12 ns after the strobe, as on the comparator
* bench, because longer steps stride across the latch's metastable point.
VGRID grid 0 PULSE(0 1 0.299u 24.5p 24.5p 1p 50p 240)

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdda) v(q) v(qb)

* The offset is the input at which the decision turns positive, within
* 64 mV either side, halved 11 times to about 60 uV. The range covers the
* untrimmed offset of a mismatch sample, which passed 8 mV in one of four.
let low = -64m
let high = 64m
let missing = 0
let k = 0
while k < 11
  let middle = (low + high) / 2
  let half_in = middle / 2
  alter vhalf dc = $&half_in
  tran 0.1n 0.9u 0 20n
  let half_vdd = v(vdda)[0] / 2
  let level_q = -1
  let level_qb = -1
  meas tran level_q find v(q) at=0.8u
  meas tran level_qb find v(qb) at=0.8u
  if (level_q < -0.5) | (level_qb < -0.5) | ((level_q > half_vdd) = (level_qb > half_vdd))
    let missing = missing + 1
  end
  if level_q > half_vdd
    let high = middle
  else
    let low = middle
  end
  let k = k + 1
end
if (missing = 0) & (low > -63.9m) & (high < 63.9m)
  let offset_v = (low + high) / 2
  echo "offset_v = $&offset_v"
else
  echo "comparator offset: $&missing decisions missing or no sign change within 64 mV"
end
.endc
.end
