OTA open-loop gain and phase margins in the three integrations of Serapha3

.options method=gear reltol=1e-4

.param vcmi=0.3 vrefp_level=0.9 vrefn_level=0.3 ibias_level=500n
.param rbreak=1e10 cbreak=1u lshort=1u
.csparam ibias_dc={ibias_level}
.csparam vdd_dc={vdd}

* unit widths of cap_cmim for the integrator capacitors
.param w_cu=9.075u w_cs3=12.86u w_cf3=18.15u w_cf2=25.77u w_cs1=22.23u w_cf1=44.46u

* Summing-node capacitance of the network alone. Serapha's ota bench takes
* 25 fF for its network, from 185 to 191 fF on the whole summing node less
* the extracted OTA's own 159 to 166 fF. The variant's noise bench reads 185.4
* fF at typical against 182.5 fF for Serapha's network, the three switches of
* the third integrator, so the network here brings 28 fF. The OTA instance
* below brings its own part, and the switch junctions inside each feedback
* network are in the devices themselves.
.param cp_network=28f

* switch gates, closed
vgate_on gate_on 0 {vddd}
vgnd_on gnd_on 0 0

* Small-signal copies. Each closes its differential loop at DC only, through
* an inductor from a source at VCMI plus half the output difference, so the
* summing nodes sit at VCMI and the output common mode is left to the CMFB.
* The return nodes are the network's side of the summing node. They carry
* the phase's feedback network through its closed switches and go to VCMI
* through an inductor. The CMFB control node sees only capacitors and gates
* at DC, so a DC-only servo holds it at the switched-capacitor steady state
* (output common mode - reference mid-point + bias gate voltage). The servo
* is clamped to the supply range, which keeps the operating point off a false
* solution with the control node below ground. The inductors are near shorts
* during the transient and 1e15 H for the AC runs.

* ---------------- first integration, phase 2 ----------------
vdd1 vdda1 0 {vdd}
ibias1 vdda1 bias1 {ibias_level}
vrefp1 refp_src1 0 {vrefp_level}
rrefp1 refp_src1 vrefp1 100
vrefn1 refn_src1 0 {vrefn_level}
rrefn1 refn_src1 vrefn1 100
vcmi1 vcmi_src1 0 {vcmi}
rcmi1 vcmi_src1 vcmi1 100

* CMFB clocks held in phase 2, sharing
vph1_1 ph1_src1 0 0
rph1_1 ph1_src1 ph1_1 50
vph1b_1 ph1b_src1 0 {vddd}
rph1b_1 ph1b_src1 ph1b_1 50
vph2_1 ph2_src1 0 {vddd}
rph2_1 ph2_src1 ph2_1 50
vph2b_1 ph2b_src1 0 0
rph2b_1 ph2b_src1 ph2b_1 50

xint1 vdda1 0 sump1 sumn1 outp1 outn1 bias1 vrefp1 vrefn1 ph1_1 ph1b_1 ph2_1 ph2b_1 ota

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

* feedback network: Cf1 and Cs1 through their closed switches, Cp
* The DAC switches are set for DOUT = 1, P side to VREFP and N side to VREFN.
xtgnp1 outp1 gate_on fop1 0 sg13_lv_nmos w=3u l=0.3u
xtgpp1 outp1 gnd_on fop1 gate_on sg13_lv_pmos w=6u l=0.3u
xcfp1 fop1 fsp1 cap_cmim w={w_cf1} l={w_cf1}
xsfp1 fsp1 gate_on retp1 0 sg13_lv_nmos w=1u l=0.3u
xssp1 ctp1 gate_on retp1 0 sg13_lv_nmos w=1u l=0.3u
xcsp1 ctp1 cbp1 cap_cmim w={w_cs1} l={w_cs1}
xdacp1 cbp1 gnd_on vrefp1 gate_on sg13_lv_pmos w=2u l=0.3u
xcpp1 retp1 0 cparasitic c={cp_network}
lbleedp1 retp1 vcmi1 {lshort}
xwfop1 fop1 0 cparasitic c=26f
xwfsp1 fsp1 0 cparasitic c=26f
xwctp1 ctp1 0 cparasitic c=16f
xwcbp1 cbp1 0 cparasitic c=16f
xtgnn1 outn1 gate_on fon1 0 sg13_lv_nmos w=3u l=0.3u
xtgpn1 outn1 gnd_on fon1 gate_on sg13_lv_pmos w=6u l=0.3u
xcfn1 fon1 fsn1 cap_cmim w={w_cf1} l={w_cf1}
xsfn1 fsn1 gate_on retn1 0 sg13_lv_nmos w=1u l=0.3u
xssn1 ctn1 gate_on retn1 0 sg13_lv_nmos w=1u l=0.3u
xcsn1 ctn1 cbn1 cap_cmim w={w_cs1} l={w_cs1}
xdacn1 cbn1 gate_on vrefn1 0 sg13_lv_nmos w=1u l=0.3u
xcpn1 retn1 0 cparasitic c={cp_network}
lbleedn1 retn1 vcmi1 {lshort}
xwfon1 fon1 0 cparasitic c=26f
xwfsn1 fsn1 0 cparasitic c=26f
xwctn1 ctn1 0 cparasitic c=16f
xwcbn1 cbn1 0 cparasitic c=16f

* Cs2 sampling the output, and the comparator input
xldnp1 outp1 gate_on ldbp1 0 sg13_lv_nmos w=1u l=0.3u
xldpp1 outp1 gnd_on ldbp1 gate_on sg13_lv_pmos w=2u l=0.3u
xldp1 ldbp1 ldtp1 cap_cmim w={w_cu} l={w_cu}
xldtp1 ldtp1 gate_on vcmi1 0 sg13_lv_nmos w=1u l=0.3u
xwldbp1 ldbp1 0 cparasitic c=13f
xwldtp1 ldtp1 0 cparasitic c=13f
xldnn1 outn1 gate_on ldbn1 0 sg13_lv_nmos w=1u l=0.3u
xldpn1 outn1 gnd_on ldbn1 gate_on sg13_lv_pmos w=2u l=0.3u
xldn1 ldbn1 ldtn1 cap_cmim w={w_cu} l={w_cu}
xldtn1 ldtn1 gate_on vcmi1 0 sg13_lv_nmos w=1u l=0.3u
xwldbn1 ldbn1 0 cparasitic c=13f
xwldtn1 ldtn1 0 cparasitic c=13f
xcompp1 outp1 0 cparasitic c=20f
xcompn1 outn1 0 cparasitic c=20f

* CMFB held at its switched-capacitor steady state by a DC-only servo
bservo1 servo1 0 v=max(0, min({vdd}, (v(outp1)+v(outn1)-v(vrefp1)-v(vrefn1))/2+v(bias1)))
lservo1 servo1 xint1.vcmc {lshort}

* CMFB loop probes: injection and forward-path kill
iinj1 0 xint1.vcmc dc 0 ac 0
ckill1 xint1.tailgate vdda1 1e-18

* ---------------- second integration, phase 3 ----------------
vdd2 vdda2 0 {vdd}
ibias2 vdda2 bias2 {ibias_level}
vrefp2 refp_src2 0 {vrefp_level}
rrefp2 refp_src2 vrefp2 100
vrefn2 refn_src2 0 {vrefn_level}
rrefn2 refn_src2 vrefn2 100
vcmi2 vcmi_src2 0 {vcmi}
rcmi2 vcmi_src2 vcmi2 100

* CMFB clocks held in phase 3, refreshing
vph1_2 ph1_src2 0 {vddd}
rph1_2 ph1_src2 ph1_2 50
vph1b_2 ph1b_src2 0 0
rph1b_2 ph1b_src2 ph1b_2 50
vph2_2 ph2_src2 0 0
rph2_2 ph2_src2 ph2_2 50
vph2b_2 ph2b_src2 0 {vddd}
rph2b_2 ph2b_src2 ph2b_2 50

xint2 vdda2 0 sump2 sumn2 outp2 outn2 bias2 vrefp2 vrefn2 ph1_2 ph1b_2 ph2_2 ph2b_2 ota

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

* feedback network: Cf2 and Cs2 through their closed switches, Cp
xtgnp2 outp2 gate_on fop2 0 sg13_lv_nmos w=2u l=0.3u
xtgpp2 outp2 gnd_on fop2 gate_on sg13_lv_pmos w=4u l=0.3u
xcfp2 fop2 fsp2 cap_cmim w={w_cf2} l={w_cf2}
xsfp2 fsp2 gate_on retp2 0 sg13_lv_nmos w=1u l=0.3u
xssp2 ctp2 gate_on retp2 0 sg13_lv_nmos w=1u l=0.3u
xcsp2 ctp2 cbp2 cap_cmim w={w_cu} l={w_cu}
xdacp2 cbp2 gnd_on vrefp2 gate_on sg13_lv_pmos w=2u l=0.3u
xcpp2 retp2 0 cparasitic c={cp_network}
lbleedp2 retp2 vcmi2 {lshort}
xwfop2 fop2 0 cparasitic c=17f
xwfsp2 fsp2 0 cparasitic c=17f
xwctp2 ctp2 0 cparasitic c=13f
xwcbp2 cbp2 0 cparasitic c=13f
xtgnn2 outn2 gate_on fon2 0 sg13_lv_nmos w=2u l=0.3u
xtgpn2 outn2 gnd_on fon2 gate_on sg13_lv_pmos w=4u l=0.3u
xcfn2 fon2 fsn2 cap_cmim w={w_cf2} l={w_cf2}
xsfn2 fsn2 gate_on retn2 0 sg13_lv_nmos w=1u l=0.3u
xssn2 ctn2 gate_on retn2 0 sg13_lv_nmos w=1u l=0.3u
xcsn2 ctn2 cbn2 cap_cmim w={w_cu} l={w_cu}
xdacn2 cbn2 gate_on vrefn2 0 sg13_lv_nmos w=1u l=0.3u
xcpn2 retn2 0 cparasitic c={cp_network}
lbleedn2 retn2 vcmi2 {lshort}
xwfon2 fon2 0 cparasitic c=17f
xwfsn2 fsn2 0 cparasitic c=17f
xwctn2 ctn2 0 cparasitic c=13f
xwcbn2 cbn2 0 cparasitic c=13f

* Cs3 sampling the output, and the comparator input
xldnp2 outp2 gate_on ldbp2 0 sg13_lv_nmos w=1u l=0.3u
xldpp2 outp2 gnd_on ldbp2 gate_on sg13_lv_pmos w=2u l=0.3u
xldp2 ldbp2 ldtp2 cap_cmim w={w_cs3} l={w_cs3}
xldtp2 ldtp2 gate_on vcmi2 0 sg13_lv_nmos w=1u l=0.3u
xwldbp2 ldbp2 0 cparasitic c=13f
xwldtp2 ldtp2 0 cparasitic c=13f
xldnn2 outn2 gate_on ldbn2 0 sg13_lv_nmos w=1u l=0.3u
xldpn2 outn2 gnd_on ldbn2 gate_on sg13_lv_pmos w=2u l=0.3u
xldn2 ldbn2 ldtn2 cap_cmim w={w_cs3} l={w_cs3}
xldtn2 ldtn2 gate_on vcmi2 0 sg13_lv_nmos w=1u l=0.3u
xwldbn2 ldbn2 0 cparasitic c=13f
xwldtn2 ldtn2 0 cparasitic c=13f
xcompp2 outp2 0 cparasitic c=20f
xcompn2 outn2 0 cparasitic c=20f

* CMFB held at its switched-capacitor steady state by a DC-only servo
bservo2 servo2 0 v=max(0, min({vdd}, (v(outp2)+v(outn2)-v(vrefp2)-v(vrefn2))/2+v(bias2)))
lservo2 servo2 xint2.vcmc {lshort}

* CMFB loop probes: injection and forward-path kill
iinj2 0 xint2.vcmc dc 0 ac 0
ckill2 xint2.tailgate vdda2 1e-18

* ---------------- third integration, phase 1 ----------------
vdd3 vdda3 0 {vdd}
ibias3 vdda3 bias3 {ibias_level}
vrefp3 refp_src3 0 {vrefp_level}
rrefp3 refp_src3 vrefp3 100
vrefn3 refn_src3 0 {vrefn_level}
rrefn3 refn_src3 vrefn3 100
vcmi3 vcmi_src3 0 {vcmi}
rcmi3 vcmi_src3 vcmi3 100

* CMFB clocks held in phase 1
* Both switch sets are open in phase 1, which leaves the refresh capacitors
* without a DC path, and the operating point failed. The refresh set (PH1) is
* held closed instead. It connects those capacitors to the references alone,
* away from the outputs and the control node, so both loops are unchanged.
vph1_3 ph1_src3 0 {vddd}
rph1_3 ph1_src3 ph1_3 50
vph1b_3 ph1b_src3 0 0
rph1b_3 ph1b_src3 ph1b_3 50
vph2_3 ph2_src3 0 0
rph2_3 ph2_src3 ph2_3 50
vph2b_3 ph2b_src3 0 {vddd}
rph2b_3 ph2b_src3 ph2b_3 50

xint3 vdda3 0 sump3 sumn3 outp3 outn3 bias3 vrefp3 vrefn3 ph1_3 ph1b_3 ph2_3 ph2b_3 ota

* loop break
bshiftp3 shiftp3 0 v={vcmi}+(v(outp3)-v(outn3))/2
lbreakp3 shiftp3 sump3 {lshort}
bshiftn3 shiftn3 0 v={vcmi}-(v(outp3)-v(outn3))/2
lbreakn3 shiftn3 sumn3 {lshort}
vstimp3 stimp3 0 dc 0 ac 0.5
rstimp3 stimp3 stimoutp3 50
cstimp3 stimoutp3 sump3 {cbreak}
vstimn3 stimn3 0 dc 0 ac 0.5 180
rstimn3 stimn3 stimoutn3 50
cstimn3 stimoutn3 sumn3 {cbreak}

* feedback network: Cf3 and Cs3 through their closed switches, Cp
xtgnp3 outp3 gate_on fop3 0 sg13_lv_nmos w=1u l=0.3u
xtgpp3 outp3 gnd_on fop3 gate_on sg13_lv_pmos w=2u l=0.3u
xcfp3 fop3 fsp3 cap_cmim w={w_cf3} l={w_cf3}
xsfp3 fsp3 gate_on retp3 0 sg13_lv_nmos w=1u l=0.3u
xssp3 ctp3 gate_on retp3 0 sg13_lv_nmos w=1u l=0.3u
xcsp3 ctp3 cbp3 cap_cmim w={w_cs3} l={w_cs3}
xdacp3 cbp3 gnd_on vrefp3 gate_on sg13_lv_pmos w=2u l=0.3u
xcpp3 retp3 0 cparasitic c={cp_network}
lbleedp3 retp3 vcmi3 {lshort}
xwfop3 fop3 0 cparasitic c=13f
xwfsp3 fsp3 0 cparasitic c=13f
xwctp3 ctp3 0 cparasitic c=13f
xwcbp3 cbp3 0 cparasitic c=13f
xtgnn3 outn3 gate_on fon3 0 sg13_lv_nmos w=1u l=0.3u
xtgpn3 outn3 gnd_on fon3 gate_on sg13_lv_pmos w=2u l=0.3u
xcfn3 fon3 fsn3 cap_cmim w={w_cf3} l={w_cf3}
xsfn3 fsn3 gate_on retn3 0 sg13_lv_nmos w=1u l=0.3u
xssn3 ctn3 gate_on retn3 0 sg13_lv_nmos w=1u l=0.3u
xcsn3 ctn3 cbn3 cap_cmim w={w_cs3} l={w_cs3}
xdacn3 cbn3 gate_on vrefn3 0 sg13_lv_nmos w=1u l=0.3u
xcpn3 retn3 0 cparasitic c={cp_network}
lbleedn3 retn3 vcmi3 {lshort}
xwfon3 fon3 0 cparasitic c=13f
xwfsn3 fsn3 0 cparasitic c=13f
xwctn3 ctn3 0 cparasitic c=13f
xwcbn3 cbn3 0 cparasitic c=13f

* comparator input, the only load: Cs1 samples the input in this phase
xcompp3 outp3 0 cparasitic c=20f
xcompn3 outn3 0 cparasitic c=20f

* CMFB held at its switched-capacitor steady state by a DC-only servo
bservo3 servo3 0 v=max(0, min({vdd}, (v(outp3)+v(outn3)-v(vrefp3)-v(vrefn3))/2+v(bias3)))
lservo3 servo3 xint3.vcmc {lshort}

* CMFB loop probes: injection and forward-path kill
iinj3 0 xint3.vcmc dc 0 ac 0
ckill3 xint3.tailgate vdda3 1e-18

* ---------------- clocked copy for the supply current ----------------
vdd0 vdda0 0 {vdd}
ibias0 vdda0 bias0 {ibias_level}
vrefp0 refp_src0 0 {vrefp_level}
rrefp0 refp_src0 vrefp0 100
vrefn0 refn_src0 0 {vrefn_level}
rrefn0 refn_src0 vrefn0 100
vcmi0 vcmi_src0 0 {vcmi}
rcmi0 vcmi_src0 vcmi0 100

* 300 kHz, each phase 3.33 us, PH1 (phase 3) first so that no CMFB node
* floats at the operating point, then phase 1 with both low and PH2 (phase 2),
* non-overlapping by 15 ns
vph1_0 ph1_src0 0 pulse({vddd} 0 3.32u 5n 5n 6.655u 10u)
rph1_0 ph1_src0 ph1_0 50
vph1b_0 ph1b_src0 0 pulse(0 {vddd} 3.32u 5n 5n 6.655u 10u)
rph1b_0 ph1b_src0 ph1b_0 50
vph2_0 ph2_src0 0 pulse(0 {vddd} 6.68u 5n 5n 3.28u 10u)
rph2_0 ph2_src0 ph2_0 50
vph2b_0 ph2b_src0 0 pulse({vddd} 0 6.68u 5n 5n 3.28u 10u)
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
foreach k 1 2 3
  alter ibias$k dc = 0
  alter vdd$k dc = 0
end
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
foreach k 1 2 3
  alter ibias$k dc = ibias_dc
  alter vdd$k dc = vdd_dc
  alter lbreakp$k = 1e15
  alter lbreakn$k = 1e15
  alter lbleedp$k = 1e15
  alter lbleedn$k = 1e15
  alter lservo$k = 1e15
end

* differential loop
save sump1 sumn1 outp1 outn1 retp1 retn1 sump2 sumn2 outp2 outn2 retp2 retn2 sump3 sumn3 outp3 outn3 retp3 retn3
ac dec 40 1 1g
set diffplot = $curplot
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

* CMFB loop by Blackman's formula at the control node, T = Zopen/Zclosed - 1.
* Zopen is taken with the tail mirror gate shorted to VDDA for AC, which
* removes the only forward path of the common-mode loop.
foreach k 1 2 3
  alter vstimp$k acmag = 0
  alter vstimn$k acmag = 0
  alter iinj$k acmag = 1
end
save xint1.vcmc xint2.vcmc xint3.vcmc
ac dec 40 1 1g
set closedplot = $curplot
let zclosed1 = v(xint1.vcmc)
let zclosed2 = v(xint2.vcmc)
let zclosed3 = v(xint3.vcmc)
foreach k 1 2 3
  alter ckill$k capacitance = 1
end
ac dec 40 1 1g
let cmloop1 = v(xint1.vcmc) / {$closedplot}.zclosed1 - 1
let cmloop2 = v(xint2.vcmc) / {$closedplot}.zclosed2 - 1
let cmloop3 = v(xint3.vcmc) / {$closedplot}.zclosed3 - 1
let loop1 = {$diffplot}.loop1
let loop2 = {$diffplot}.loop2
let loop3 = {$diffplot}.loop3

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
let margins = vector(6) * 0 - 1e30
let index = 0
foreach name loop1 loop2 loop3 cmloop1 cmloop2 cmloop3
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
    echo "$name: unity crossing at $&fcross MHz, margin $&pm deg"
  else
    echo "$name: no margin, $&ncross unity crossings, phase at 10 kHz $&phlow deg, 180 + phase at the crossing $&pm deg"
  end
  let index = index + 1
end

if margins[0] > -1e29
  let pm_int1_deg = margins[0]
  echo "pm_int1_deg = $&pm_int1_deg"
end
if margins[1] > -1e29
  let pm_int2_deg = margins[1]
  echo "pm_int2_deg = $&pm_int2_deg"
end
if margins[2] > -1e29
  let pm_int3_deg = margins[2]
  echo "pm_int3_deg = $&pm_int3_deg"
end

* The CMFB margin is the lowest of the three phases, and is printed only when
* every phase has one.
if (margins[3] > -1e29) & (margins[4] > -1e29) & (margins[5] > -1e29)
  let pm_cm_deg = margins[3]
  if margins[4] < pm_cm_deg
    let pm_cm_deg = margins[4]
  end
  if margins[5] < pm_cm_deg
    let pm_cm_deg = margins[5]
  end
  echo "pm_cm_deg = $&pm_cm_deg"
end

.endc

.end
