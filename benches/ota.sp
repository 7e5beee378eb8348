OTA open-loop gain, phase margins and supply current

.options method=gear reltol=1e-4

.param vcmi=0.3 vrefp_level=0.9 vrefn_level=0.3 ibias_level=500n
.param rbreak=1e10 cbreak=1u lshort=1u
.csparam ibias_dc={ibias_level}
.csparam vdd_dc={vdd}

* unit widths of cap_cmim for the integrator capacitors
.param w_cu=9.075u w_cf2=25.77u w_cs1=22.23u w_cf1=44.46u

* Summing-node capacitance of the network alone. The noise bench measures
* 185 to 191 fF on the whole summing node with the extracted OTA, and the OTA's
* own input, measured the same way on the extracted OTA alone, is 159 to 166
* fF of it. The OTA instance below brings its own part.
.param cp_network=25f

* Small-signal copies. Each closes its differential loop at DC only, through
* an inductor from a source at VCMI plus half the output difference, so the
* summing nodes sit at VCMI and the output common mode is left to the CMFB.
* The return nodes carry the phase's feedback network and go to VCMI through
* an inductor. The CMFB control node sees only capacitors and gates at DC, so
* a DC-only servo holds it at the switched-capacitor steady state (output
* common mode - reference mid-point + bias gate voltage). The servo is
* clamped to the supply range, which keeps the operating point off a false
* solution with the control node below ground. The inductors are near
* shorts during the transient and 1e15 H for the AC runs.

* ---------------- phase 1 (second integrator) ----------------
vdd1 vdda1 0 {vdd}
ibias1 vdda1 bias1 {ibias_level}
vrefp1 refp_src1 0 {vrefp_level}
rrefp1 refp_src1 vrefp1 100
vrefn1 refn_src1 0 {vrefn_level}
rrefn1 refn_src1 vrefn1 100
vcmi1 vcmi_src1 0 {vcmi}
rcmi1 vcmi_src1 vcmi1 100

* clocks held in phase 1
vph1_1 ph1_src1 0 {vddd}
rph1_1 ph1_src1 ph1_1 50
vph1b_1 ph1b_src1 0 0
rph1b_1 ph1b_src1 ph1b_1 50
vph2_1 ph2_src1 0 0
rph2_1 ph2_src1 ph2_1 50
vph2b_1 ph2b_src1 0 {vddd}
rph2b_1 ph2b_src1 ph2b_1 50

xph1 vdda1 0 sump1 sumn1 outp1 outn1 bias1 vrefp1 vrefn1 ph1_1 ph1b_1 ph2_1 ph2b_1 ota

* loop break
* The stimulus sources have a 50 Ohm output like every other source here.
* Ideal sources would close a loss-free loop through the 1 uF break
* capacitors and the break inductors, which rang during the supply-current
* transient and stopped it under mismatch.
bshiftp1 shiftp1 0 v={vcmi}+(v(outp1)-v(outn1))/2
lbreakp1 shiftp1 sump1 {lshort}
bshiftn1 shiftn1 0 v={vcmi}-(v(outp1)-v(outn1))/2
lbreakn1 shiftn1 sumn1 {lshort}
vstimp1 stimp1 0 dc 0 ac 0.5
rstimp1 stimp1 stimoutp1 50
cstimp1 stimoutp1 sump1 {cbreak}
vstimn1 stimn1 0 dc 0 ac 0.5 180
rstimn1 stimn1 stimoutn1 50
cstimn1 stimoutn1 sumn1 {cbreak}

* feedback network: Cf2, Cs2 to the DAC reference, Cp
xcfp1 outp1 retp1 cap_cmim w={w_cf2} l={w_cf2}
xcsp1 retp1 vrefn1 cap_cmim w={w_cu} l={w_cu}
xcpp1 retp1 0 cparasitic c={cp_network}
lbleedp1 retp1 vcmi1 {lshort}
xcfn1 outn1 retn1 cap_cmim w={w_cf2} l={w_cf2}
xcsn1 retn1 vrefn1 cap_cmim w={w_cu} l={w_cu}
xcpn1 retn1 0 cparasitic c={cp_network}
lbleedn1 retn1 vcmi1 {lshort}

* comparator input
xcompp1 outp1 0 cparasitic c=20f
xcompn1 outn1 0 cparasitic c=20f

* CMFB held at its switched-capacitor steady state by a DC-only servo
bservo1 servo1 0 v=max(0, min({vdd}, (v(outp1)+v(outn1)-v(vrefp1)-v(vrefn1))/2+v(bias1)))
lservo1 servo1 xph1.vcmc {lshort}

* CMFB loop probes: injection and forward-path kill
iinj1 0 xph1.vcmc dc 0 ac 0
ckill1 xph1.tailgate vdda1 1e-18

* ---------------- phase 2 (first integrator) ----------------
vdd2 vdda2 0 {vdd}
ibias2 vdda2 bias2 {ibias_level}
vrefp2 refp_src2 0 {vrefp_level}
rrefp2 refp_src2 vrefp2 100
vrefn2 refn_src2 0 {vrefn_level}
rrefn2 refn_src2 vrefn2 100
vcmi2 vcmi_src2 0 {vcmi}
rcmi2 vcmi_src2 vcmi2 100

* clocks held in phase 2
vph1_2 ph1_src2 0 0
rph1_2 ph1_src2 ph1_2 50
vph1b_2 ph1b_src2 0 {vddd}
rph1b_2 ph1b_src2 ph1b_2 50
vph2_2 ph2_src2 0 {vddd}
rph2_2 ph2_src2 ph2_2 50
vph2b_2 ph2b_src2 0 0
rph2b_2 ph2b_src2 ph2b_2 50

xph2 vdda2 0 sump2 sumn2 outp2 outn2 bias2 vrefp2 vrefn2 ph1_2 ph1b_2 ph2_2 ph2b_2 ota

* loop break
bshiftp2 shiftp2 0 v={vcmi}+(v(outp2)-v(outn2))/2
lbreakp2 shiftp2 sump2 {lshort}
bshiftn2 shiftn2 0 v={vcmi}-(v(outp2)-v(outn2))/2
lbreakn2 shiftn2 sumn2 {lshort}
vstimp2 stimp2 0 dc 0 ac 0.5
rstimp2 stimp2 stimoutp2 50
cstimp2 stimoutp2 sump2 {cbreak}
vstimn2 stimn2 0 dc 0 ac 0.5 180
rstimn2 stimn2 stimoutn2 50
cstimn2 stimoutn2 sumn2 {cbreak}

* feedback network: Cf1, Cs1 to the DAC reference, Cp
xcfp2 outp2 retp2 cap_cmim w={w_cf1} l={w_cf1}
xcsp2 retp2 vrefn2 cap_cmim w={w_cs1} l={w_cs1}
xcpp2 retp2 0 cparasitic c={cp_network}
lbleedp2 retp2 vcmi2 {lshort}
xcfn2 outn2 retn2 cap_cmim w={w_cf1} l={w_cf1}
xcsn2 retn2 vrefn2 cap_cmim w={w_cs1} l={w_cs1}
xcpn2 retn2 0 cparasitic c={cp_network}
lbleedn2 retn2 vcmi2 {lshort}

* Cs2 sampling the output, and the comparator input
xcs2p2 outp2 vcmi2 cap_cmim w={w_cu} l={w_cu}
xcs2n2 outn2 vcmi2 cap_cmim w={w_cu} l={w_cu}
xcompp2 outp2 0 cparasitic c=20f
xcompn2 outn2 0 cparasitic c=20f

* CMFB held at its switched-capacitor steady state by a DC-only servo
bservo2 servo2 0 v=max(0, min({vdd}, (v(outp2)+v(outn2)-v(vrefp2)-v(vrefn2))/2+v(bias2)))
lservo2 servo2 xph2.vcmc {lshort}

* CMFB loop probes: injection and forward-path kill
iinj2 0 xph2.vcmc dc 0 ac 0
ckill2 xph2.tailgate vdda2 1e-18

* ---------------- clocked copy for the supply current ----------------
vdd0 vdda0 0 {vdd}
ibias0 vdda0 bias0 {ibias_level}
vrefp0 refp_src0 0 {vrefp_level}
rrefp0 refp_src0 vrefp0 100
vrefn0 refn_src0 0 {vrefn_level}
rrefn0 refn_src0 vrefn0 100
vcmi0 vcmi_src0 0 {vcmi}
rcmi0 vcmi_src0 vcmi0 100

* 100 kHz, non-overlapping by 15 to 20 ns, phase 1 first so that no CMFB
* node floats at the operating point
vph1_0 ph1_src0 0 pulse({vddd} 0 4.98u 5n 5n 5.01u 10u)
rph1_0 ph1_src0 ph1_0 50
vph1b_0 ph1b_src0 0 pulse(0 {vddd} 4.98u 5n 5n 5.01u 10u)
rph1b_0 ph1b_src0 ph1b_0 50
vph2_0 ph2_src0 0 pulse(0 {vddd} 5u 5n 5n 4.965u 10u)
rph2_0 ph2_src0 ph2_0 50
vph2b_0 ph2b_src0 0 pulse({vddd} 0 5u 5n 5n 4.965u 10u)
rph2b_0 ph2b_src0 ph2b_0 50

xrun vdda0 0 sump0 sumn0 outp0 outn0 bias0 vrefp0 vrefn0 ph1_0 ph1b_0 ph2_0 ph2b_0 ota

* Same DC paths as above, but through 1e10 Ohm, so the running CMFB
* takes over within a few periods. Loaded as in phase 2.
bshiftp0 shiftp0 0 v={vcmi}+(v(outp0)-v(outn0))/2
rbreakp0 shiftp0 sump0 {rbreak}
bshiftn0 shiftn0 0 v={vcmi}-(v(outp0)-v(outn0))/2
rbreakn0 shiftn0 sumn0 {rbreak}
choldp0 sump0 0 {cbreak}
choldn0 sumn0 0 {cbreak}
xcs2p0 outp0 vcmi0 cap_cmim w={w_cu} l={w_cu}
xcs2n0 outn0 vcmi0 cap_cmim w={w_cu} l={w_cu}
xcompp0 outp0 0 cparasitic c=20f
xcompn0 outn0 0 cparasitic c=20f
bservo0 servo0 0 v=max(0, min({vdd}, (v(outp0)+v(outn0)-v(vrefp0)-v(vrefn0))/2+v(bias0)))
rservo0 servo0 xrun.vcmc {rbreak}

.control
set num_threads=1

* supply current, clocks running
* The small-signal copies are switched off here, since their DC loops are
* not meant for a transient.
alter ibias1 dc = 0
alter ibias2 dc = 0
alter vdd1 dc = 0
alter vdd2 dc = 0
save i(vdd0) outp0
tran 20n 120u
let tend = time[length(time) - 1]
if tend > 119.9u
  linearize i(vdd0) v(outp0)
  let npts = length(time)
  let first = npts - 1001
  let supply_ua = -mean(i(vdd0)[first, npts - 1]) * 1e6
  let outp_mean = mean(v(outp0)[first, npts - 1])
  echo "supply_ua = $&supply_ua"
  echo "OUTP mean over the last 20 us: $&outp_mean V"
else
  echo "supply current: transient stopped early"
end

* small-signal copies
alter ibias1 dc = ibias_dc
alter ibias2 dc = ibias_dc
alter vdd1 dc = vdd_dc
alter vdd2 dc = vdd_dc
foreach name lbreakp1 lbreakn1 lbleedp1 lbleedn1 lservo1 lbreakp2 lbreakn2 lbleedp2 lbleedn2 lservo2
  alter $name = 1e15
end

* differential loop
save sump1 sumn1 outp1 outn1 retp1 retn1 sump2 sumn2 outp2 outn2 retp2 retn2
ac dec 40 1 1g
set diffplot = $curplot
let gain1 = mag((v(outp1)-v(outn1))/(v(sump1)-v(sumn1)))
let gain2 = mag((v(outp2)-v(outn2))/(v(sump2)-v(sumn2)))
let gainmin = real(gain1[0])
if gain2[0] < gainmin
  let gainmin = real(gain2[0])
end
let dc_gain_db = 20 * log10(gainmin)
echo "dc_gain_db = $&dc_gain_db"
let loop1 = -(v(retp1)-v(retn1))/(v(sump1)-v(sumn1))
let loop2 = -(v(retp2)-v(retn2))/(v(sump2)-v(sumn2))

* CMFB loop by Blackman's formula at the control node, T = Zopen/Zclosed - 1.
* Zopen is taken with the tail mirror gate shorted to VDDA for AC, which
* removes the only forward path of the common-mode loop.
alter vstimp1 acmag = 0
alter vstimn1 acmag = 0
alter vstimp2 acmag = 0
alter vstimn2 acmag = 0
alter iinj1 acmag = 1
alter iinj2 acmag = 1
save xph1.vcmc xph2.vcmc
ac dec 40 1 1g
set closedplot = $curplot
let zclosed1 = v(xph1.vcmc)
let zclosed2 = v(xph2.vcmc)
alter ckill1 capacitance = 1
alter ckill2 capacitance = 1
ac dec 40 1 1g
let cmloop1 = v(xph1.vcmc) / {$closedplot}.zclosed1 - 1
let cmloop2 = v(xph2.vcmc) / {$closedplot}.zclosed2 - 1
let loop1 = {$diffplot}.loop1
let loop2 = {$diffplot}.loop2

* phase margins
* The crossing is found by scanning from 10 kHz up, so a missing or repeated
* unity crossing leaves the figure unprinted instead of failing a measure.
* Below about 1 kHz the held CMFB node and the DC paths of the bench shape
* the loops, which the running circuit does not see. The phase at 10 kHz
* must sit near the dominant pole's -90 deg, which rules out a wrap, and a
* phase at the crossing above the low-frequency one (180 + phase over 180)
* means a right-half-plane pole, for which no margin is printed.
let npts = length(frequency)
let ilow = 160
let margins = vector(4) * 0 - 1e30
let index = 0
foreach name loop1 loop2 cmloop1 cmloop2
  let lmag = mag($name)
  let lph = cph($name) * 180 / pi
  let k = ilow + 1
  let ncross = 0
  let pm = 1e30
  let fcross = 0
  while k < npts
    if (lmag[k-1] >= 1) & (lmag[k] < 1)
      let x = ln(lmag[k-1]) / (ln(lmag[k-1]) - ln(lmag[k]))
      let pm = 180 + lph[k-1] + x * (lph[k] - lph[k-1])
      let fcross = real(frequency[k-1]) * exp(x * ln(real(frequency[k]) / real(frequency[k-1])))
      let ncross = ncross + 1
    end
    if (lmag[k-1] < 1) & (lmag[k] >= 1)
      let ncross = ncross + 1
    end
    let k = k + 1
  end
  let phlow = lph[ilow]
  if (ncross = 1) & (phlow > -135) & (phlow < 45) & (pm < 180)
    let margins[index] = pm
    let fcross = fcross / 1e6
    echo "$name: unity crossing at $&fcross MHz"
  else
    echo "$name: no margin, $&ncross unity crossings, phase at 10 kHz $&phlow deg, 180 + phase at the crossing $&pm deg"
  end
  let index = index + 1
end

if margins[0] > -1e29
  let pm_phase1_deg = margins[0]
  echo "pm_phase1_deg = $&pm_phase1_deg"
end
if margins[1] > -1e29
  let pm_phase2_deg = margins[1]
  echo "pm_phase2_deg = $&pm_phase2_deg"
end
if (margins[2] > -1e29) & (margins[3] > -1e29)
  let pm_cm_deg = margins[2]
  if margins[3] < pm_cm_deg
    let pm_cm_deg = margins[3]
  end
  echo "pm_cm_deg = $&pm_cm_deg"
end

.endc

.end
