Serapha3 OTA open-loop gain and the loop crossing of each phase, for the model

.options method=gear reltol=1e-4

.param vcmi=0.3 vrefp_level=0.9 vrefn_level=0.3 ibias_level=500n
.param cbreak=1u lshort=1u

* The integrator capacitors (w_cs1, l_cs1 and so on, each a rectangle of
* the netlist's area and perimeter) and the measured summing-node
* capacitance cp come in as parameters ahead of this deck.

* One small-signal copy for each phase, set up as in Serapha's deck of the
* model (benches/model/ota.sp): the loop is closed at DC only through the
* break inductors, a DC-only servo holds the CMFB control node, and the
* inductors are opened for the AC run. The OTA's PH1 is the variant's late
* phase 3 and its PH2 late phase 2. In phase 1 both CMFB switch sets are
* open, which leaves the CMFB capacitors with no DC path, so the phase 1
* copy keeps its PH2 set closed. Only the common-mode loop sees it.

* ---------------- phase 1 (third integrator) ----------------
vdd1 vdda1 0 {vdd}
ibias1 vdda1 bias1 {ibias_level}
vrefp1 refp_src1 0 {vrefp_level}
rrefp1 refp_src1 vrefp1 100
vrefn1 refn_src1 0 {vrefn_level}
rrefn1 refn_src1 vrefn1 100
vcmi1 vcmi_src1 0 {vcmi}
rcmi1 vcmi_src1 vcmi1 100

* CMFB clocks held in phase 1, PH2 closed as said above
vph1_1 ph1_src1 0 0
rph1_1 ph1_src1 ph1_1 50
vph1b_1 ph1b_src1 0 {vddd}
rph1b_1 ph1b_src1 ph1b_1 50
vph2_1 ph2_src1 0 {vddd}
rph2_1 ph2_src1 ph2_1 50
vph2b_1 ph2b_src1 0 0
rph2b_1 ph2b_src1 ph2b_1 50

xph1 vdda1 0 sump1 sumn1 outp1 outn1 bias1 vrefp1 vrefn1 ph1_1 ph1b_1 ph2_1 ph2b_1 ota

* loop break
bshiftp1 shiftp1 0 v={vcmi}+(v(outp1)-v(outn1))/2
lbreakp1 shiftp1 sump1 {lshort}
bshiftn1 shiftn1 0 v={vcmi}-(v(outp1)-v(outn1))/2
lbreakn1 shiftn1 sumn1 {lshort}
vstimp1 stimp1 0 dc 0 ac 0.5
cstimp1 stimp1 sump1 {cbreak}
vstimn1 stimn1 0 dc 0 ac 0.5 180
cstimn1 stimn1 sumn1 {cbreak}

* feedback network: Cf3, Cs3 to the DAC reference, Cp
xcfp1 outp1 retp1 cap_cmim w={w_cf3} l={l_cf3}
xcsp1 retp1 vrefn1 cap_cmim w={w_cs3} l={l_cs3}
cpp1 retp1 0 {cp}
lbleedp1 retp1 vcmi1 {lshort}
xcfn1 outn1 retn1 cap_cmim w={w_cf3} l={l_cf3}
xcsn1 retn1 vrefn1 cap_cmim w={w_cs3} l={l_cs3}
cpn1 retn1 0 {cp}
lbleedn1 retn1 vcmi1 {lshort}

* comparator input
xcompp1 outp1 0 cparasitic c=20f
xcompn1 outn1 0 cparasitic c=20f

* CMFB held at its switched-capacitor steady state by a DC-only servo
bservo1 servo1 0 v=max(0, min({vdd}, (v(outp1)+v(outn1)-v(vrefp1)-v(vrefn1))/2+v(bias1)))
lservo1 servo1 xph1.vcmc {lshort}

* ---------------- phase 2 (first integrator) ----------------
vdd2 vdda2 0 {vdd}
ibias2 vdda2 bias2 {ibias_level}
vrefp2 refp_src2 0 {vrefp_level}
rrefp2 refp_src2 vrefp2 100
vrefn2 refn_src2 0 {vrefn_level}
rrefn2 refn_src2 vrefn2 100
vcmi2 vcmi_src2 0 {vcmi}
rcmi2 vcmi_src2 vcmi2 100

* CMFB clocks held in phase 2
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
cstimp2 stimp2 sump2 {cbreak}
vstimn2 stimn2 0 dc 0 ac 0.5 180
cstimn2 stimn2 sumn2 {cbreak}

* feedback network: Cf1, Cs1 to the DAC reference, Cp
xcfp2 outp2 retp2 cap_cmim w={w_cf1} l={l_cf1}
xcsp2 retp2 vrefn2 cap_cmim w={w_cs1} l={l_cs1}
cpp2 retp2 0 {cp}
lbleedp2 retp2 vcmi2 {lshort}
xcfn2 outn2 retn2 cap_cmim w={w_cf1} l={l_cf1}
xcsn2 retn2 vrefn2 cap_cmim w={w_cs1} l={l_cs1}
cpn2 retn2 0 {cp}
lbleedn2 retn2 vcmi2 {lshort}

* Cs2 sampling the output, and the comparator input
xloadp2 outp2 vcmi2 cap_cmim w={w_cs2} l={l_cs2}
xloadn2 outn2 vcmi2 cap_cmim w={w_cs2} l={l_cs2}
xcompp2 outp2 0 cparasitic c=20f
xcompn2 outn2 0 cparasitic c=20f

* CMFB held at its switched-capacitor steady state by a DC-only servo
bservo2 servo2 0 v=max(0, min({vdd}, (v(outp2)+v(outn2)-v(vrefp2)-v(vrefn2))/2+v(bias2)))
lservo2 servo2 xph2.vcmc {lshort}

* ---------------- phase 3 (second integrator) ----------------
vdd3 vdda3 0 {vdd}
ibias3 vdda3 bias3 {ibias_level}
vrefp3 refp_src3 0 {vrefp_level}
rrefp3 refp_src3 vrefp3 100
vrefn3 refn_src3 0 {vrefn_level}
rrefn3 refn_src3 vrefn3 100
vcmi3 vcmi_src3 0 {vcmi}
rcmi3 vcmi_src3 vcmi3 100

* CMFB clocks held in phase 3
vph1_3 ph1_src3 0 {vddd}
rph1_3 ph1_src3 ph1_3 50
vph1b_3 ph1b_src3 0 0
rph1b_3 ph1b_src3 ph1b_3 50
vph2_3 ph2_src3 0 0
rph2_3 ph2_src3 ph2_3 50
vph2b_3 ph2b_src3 0 {vddd}
rph2b_3 ph2b_src3 ph2b_3 50

xph3 vdda3 0 sump3 sumn3 outp3 outn3 bias3 vrefp3 vrefn3 ph1_3 ph1b_3 ph2_3 ph2b_3 ota

* loop break
bshiftp3 shiftp3 0 v={vcmi}+(v(outp3)-v(outn3))/2
lbreakp3 shiftp3 sump3 {lshort}
bshiftn3 shiftn3 0 v={vcmi}-(v(outp3)-v(outn3))/2
lbreakn3 shiftn3 sumn3 {lshort}
vstimp3 stimp3 0 dc 0 ac 0.5
cstimp3 stimp3 sump3 {cbreak}
vstimn3 stimn3 0 dc 0 ac 0.5 180
cstimn3 stimn3 sumn3 {cbreak}

* feedback network: Cf2, Cs2 to the DAC reference, Cp
xcfp3 outp3 retp3 cap_cmim w={w_cf2} l={l_cf2}
xcsp3 retp3 vrefn3 cap_cmim w={w_cs2} l={l_cs2}
cpp3 retp3 0 {cp}
lbleedp3 retp3 vcmi3 {lshort}
xcfn3 outn3 retn3 cap_cmim w={w_cf2} l={l_cf2}
xcsn3 retn3 vrefn3 cap_cmim w={w_cs2} l={l_cs2}
cpn3 retn3 0 {cp}
lbleedn3 retn3 vcmi3 {lshort}

* Cs3 sampling the output, and the comparator input
xloadp3 outp3 vcmi3 cap_cmim w={w_cs3} l={l_cs3}
xloadn3 outn3 vcmi3 cap_cmim w={w_cs3} l={l_cs3}
xcompp3 outp3 0 cparasitic c=20f
xcompn3 outn3 0 cparasitic c=20f

* CMFB held at its switched-capacitor steady state by a DC-only servo
bservo3 servo3 0 v=max(0, min({vdd}, (v(outp3)+v(outn3)-v(vrefp3)-v(vrefn3))/2+v(bias3)))
lservo3 servo3 xph3.vcmc {lshort}

.control
set num_threads=1

* small-signal copies
foreach name lbreakp1 lbreakn1 lbleedp1 lbleedn1 lservo1 lbreakp2 lbreakn2 lbleedp2 lbleedn2 lservo2 lbreakp3 lbreakn3 lbleedp3 lbleedn3 lservo3
  alter $name = 1e15
end

* differential loop
save sump1 sumn1 outp1 outn1 retp1 retn1 sump2 sumn2 outp2 outn2 retp2 retn2 sump3 sumn3 outp3 outn3 retp3 retn3
ac dec 40 1 1g
let gain1 = mag((v(outp1)-v(outn1))/(v(sump1)-v(sumn1)))
let gain2 = mag((v(outp2)-v(outn2))/(v(sump2)-v(sumn2)))
let gain3 = mag((v(outp3)-v(outn3))/(v(sump3)-v(sumn3)))
let gainmin = real(gain1[0])
if gain2[0] < gainmin
  let gainmin = real(gain2[0])
end
if gain3[0] < gainmin
  let gainmin = real(gain3[0])
end
let dc_gain_db = 20 * log10(gainmin)
echo "dc_gain_db = $&dc_gain_db"
let loop1 = -(v(retp1)-v(retn1))/(v(sump1)-v(sumn1))
let loop2 = -(v(retp2)-v(retn2))/(v(sump2)-v(sumn2))
let loop3 = -(v(retp3)-v(retn3))/(v(sump3)-v(sumn3))

* unity crossings
* The crossing is found by scanning from 10 kHz up, so a missing or repeated
* unity crossing leaves the figure unprinted instead of failing a measure.
* Below about 1 kHz the held CMFB node and the DC paths of the bench shape
* the loops, which the running circuit does not see. The phase at 10 kHz
* must sit near the dominant pole's -90 deg, which rules out a wrap, and a
* phase at the crossing above the low-frequency one (180 + phase over 180)
* means a right-half-plane pole, for which no margin is printed.
let npts = length(frequency)
let ilow = 160
let margins = vector(3) * 0 - 1e30
let index = 0
foreach name loop1 loop2 loop3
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
  let glow = lmag[ilow]
  if (ncross = 1) & (phlow > -135) & (phlow < 45) & (pm < 180)
    let margins[index] = pm
    let fcross = fcross / 1e6
    echo "$name: unity crossing at $&fcross MHz"
  else
  * A loop already under unity at 10 kHz, on its dominant pole there, has
  * its crossing where the -20 dB/decade line through 10 kHz meets unity.
  if (ncross = 0) & (glow < 1) & (phlow > -135) & (phlow < -45)
    let fcross = glow * real(frequency[ilow]) / 1e6
    echo "$name: under unity from 10 kHz, extrapolated crossing at $&fcross MHz"
  else
    echo "$name: no margin, $&ncross unity crossings, phase at 10 kHz $&phlow deg, 180 + phase at the crossing $&pm deg"
  end
  end
  let index = index + 1
end
.endc

.end
