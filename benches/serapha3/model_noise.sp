* Serapha3 input-referred noise estimate from .noise of the OTA in the first and third integrator configurations, for the model

* Serapha's noise deck (benches/noise.sp) on the variant's network. The
* first integrator runs in phase 2 and takes over the summing node from the
* third integrator's phase 1, so those are the two phases held here.

* array unit of the sampling network, Cs1 = 6 units and Cf1 = 24 units
.param unit_w=9.075
.param cu_f={cap_carea*unit_w*unit_w + 40e-18*4*unit_w}
.csparam cs1_cs={6*cu_f}
.csparam cf1_cs={24*cu_f}
.csparam vddd_cs={vddd}

* supplies, references and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrefp_src vrefp_src 0 0.9
Vrefn_src vrefn_src 0 0.3
Rrefp vrefp_src vrefp 100
Rrefn vrefn_src vrefn 100
Ibias vdda ibias 500n
Vinp_src inp_src 0 dc 0.6 ac 1
Vinn_src inn_src 0 0.6
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* switch controls, held in phase 2 with DOUT = 1
Vp1 p1 0 0
Vp1b p1b 0 {vddd}
Vp2 p2 0 {vddd}
Vp2b p2b 0 0
Vp3 p3 0 0
Vp3b p3b 0 {vddd}
Vp1e p1e 0 0
Vp2e p2e 0 {vddd}
Vp3e p3e 0 0
Vd1p d1p 0 {vddd}
Vd1pb d1pb 0 0
Vd1n d1n 0 0
Vd1nb d1nb 0 {vddd}
Vd2p d2p 0 0
Vd2pb d2pb 0 {vddd}
Vd2n d2n 0 0
Vd2nb d2nb 0 {vddd}
Vd3p d3p 0 0
Vd3pb d3pb 0 {vddd}
Vd3n d3n 0 0
Vd3nb d3nb 0 {vddd}
Vrst rst 0 0
Vstrobe strobe 0 0

Xnet inp inn vrefp vrefn vrefn sump sumn outp outn p1 p1b p2 p2b p3 p3b p1e p2e p3e
+ d1p d1pb d1n d1nb d2p d2pb d2n d2nb d3p d3pb d3n d3nb rst vddd 0 sc_network3
Xota vdda 0 sump sumn outp outn ibias vrefp vrefn ota_p1 ota_p1b ota_p2 ota_p2b ota

* CMFB switch controls, apart from the network's
* Both CMFB switch sets are open in phase 1, which leaves the CMFB
* capacitors with no DC path, so the OTA keeps its phase 2 set closed here
* in every run. Only the common mode sees it.
Vota_p1 ota_p1 0 0
Vota_p1b ota_p1b 0 {vddd}
Vota_p2 ota_p2 0 {vddd}
Vota_p2b ota_p2b 0 0
Xcomp vdda 0 outp outn strobe y yb comparator

* operating point
* Inductors close the differential loop and hold the CMFB control node at
* their switched-capacitor steady state for the operating point only. At
* 1e15 H they are open for every frequency of the analysis, and they add no
* noise.
Bshiftp shiftp 0 v=0.3 + (v(outp) - v(outn))/2
Lshiftp shiftp sump 1e15
Bshiftn shiftn 0 v=0.3 - (v(outp) - v(outn))/2
Lshiftn shiftn sumn 1e15
Bservo servo 0 v=max(0, min({vdd}, (v(outp) + v(outn) - v(vrefp) - v(vrefn))/2 + v(ibias)))
Lservo servo xota.vcmc 1e15

* The feedback capacitor of the idle integrator floats. Its plates follow the
* nodes that they meet when switched in, so each phase has one operating point.
Bf1sp f1sp_dc 0 v=v(sump)
Lf1sp f1sp_dc xnet.f1sp 1e15
Bf1op f1op_dc 0 v=v(outp)
Lf1op f1op_dc xnet.f1op 1e15
Bf1sn f1sn_dc 0 v=v(sumn)
Lf1sn f1sn_dc xnet.f1sn 1e15
Bf1on f1on_dc 0 v=v(outn)
Lf1on f1on_dc xnet.f1on 1e15
Bf2sp f2sp_dc 0 v=v(sump)
Lf2sp f2sp_dc xnet.f2sp 1e15
Bf2op f2op_dc 0 v=v(outp)
Lf2op f2op_dc xnet.f2op 1e15
Bf2sn f2sn_dc 0 v=v(sumn)
Lf2sn f2sn_dc xnet.f2sn 1e15
Bf2on f2on_dc 0 v=v(outn)
Lf2on f2on_dc xnet.f2on 1e15
Bf3sp f3sp_dc 0 v=v(sump)
Lf3sp f3sp_dc xnet.f3sp 1e15
Bf3op f3op_dc 0 v=v(outp)
Lf3op f3op_dc xnet.f3op 1e15
Bf3sn f3sn_dc 0 v=v(sumn)
Lf3sn f3sn_dc xnet.f3sn 1e15
Bf3on f3on_dc 0 v=v(outn)
Lf3on f3on_dc xnet.f3on 1e15

* voltages across the feedback capacitors
* Noiseless sources read each capacitor's differential voltage for .noise.
Bcf1 cf1_diff 0 v=(v(xnet.f1op) - v(xnet.f1sp)) - (v(xnet.f1on) - v(xnet.f1sn))
Rcf1 cf1_diff 0 1k

* Capacitor plates that float with every switch open. Without a DC path the
* operating point of the capacitance run fails. The resistors are noiseless
* and move no node by more than a few microvolts.
Rhold_c1tp xnet.c1tp vrefn 1g noisy=0
Rhold_c1bp xnet.c1bp vrefn 1g noisy=0
Rhold_c2tp xnet.c2tp vrefn 1g noisy=0
Rhold_c2bp xnet.c2bp vrefn 1g noisy=0
Rhold_c1tn xnet.c1tn vrefn 1g noisy=0
Rhold_c1bn xnet.c1bn vrefn 1g noisy=0
Rhold_c2tn xnet.c2tn vrefn 1g noisy=0
Rhold_c2bn xnet.c2bn vrefn 1g noisy=0
Rhold_c3tp xnet.c3tp vrefn 1g noisy=0
Rhold_c3bp xnet.c3bp vrefn 1g noisy=0
Rhold_c3tn xnet.c3tn vrefn 1g noisy=0
Rhold_c3bn xnet.c3bn vrefn 1g noisy=0

* summing-node capacitance probes
* Open for the noise runs. For the capacitance run the current sources drive
* both summing nodes in antiphase and the 1 F capacitors hold the outputs.
Icpp 0 sump dc 0 ac 0
Icpn 0 sumn dc 0 ac 0
Choldp outp 0 1e-18
Choldn outn 0 1e-18

* temperature as simulated
Btemp temp_sense 0 v=temper
Rtemp temp_sense 0 1k

.control
set num_threads=1
op
let temp_c = v(temp_sense)
echo "temp_c $&temp_c" > noise_powers.txt
echo "cs1 $&cs1_cs" >> noise_powers.txt
echo "cf1 $&cf1_cs" >> noise_powers.txt
echo "osr 128" >> noise_powers.txt

* phase 2, first integrator closed
* The white noise is taken from fs/2 up. Below it the spectrum across Cf1
* rises as 1/f^2 from gate-leakage shot noise and flicker integrated on Cf1,
* which is no sampled white noise, and the in-band flicker is counted apart.
noise v(cf1_diff) vinp_src dec 20 50k 1g
let pcf1 = onoise_total^2
echo "pcf1 $&pcf1" >> noise_powers.txt
noise v(sump,sumn) vinp_src dec 20 0.5 390
let pflicker = onoise_total^2
echo "pflicker $&pflicker" >> noise_powers.txt

* leakage shot noise on the summing node
* Below fs/2 the spectrum across Cf1 is the white leakage current integrated
* on Cf1, a 1/f^2 part, on top of the white noise of the phase 2 switches. Two
* spot densities a factor of 4 apart separate the two.
noise v(cf1_diff) vinp_src lin 1 250 250
let scf1 = onoise_spectrum^2
echo "scf1_low $&scf1" >> noise_powers.txt
echo "f_low 250" >> noise_powers.txt
noise v(cf1_diff) vinp_src lin 1 1k 1k
let scf1 = onoise_spectrum^2
echo "scf1_high $&scf1" >> noise_powers.txt
echo "f_high 1000" >> noise_powers.txt
echo "phase_s 3.33e-6" >> noise_powers.txt
echo "band_hz 389.5" >> noise_powers.txt

* phase 1, third integrator closed
alter vp1 dc = $&vddd_cs
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $&vddd_cs
alter vp1e dc = $&vddd_cs
alter vp2e dc = 0
alter vd1p dc = 0
alter vd1pb dc = $&vddd_cs
alter vd3p dc = $&vddd_cs
alter vd3pb dc = 0
noise v(sump,sumn) vinp_src dec 20 50k 1g
let px1 = onoise_total^2
echo "px1 $&px1" >> noise_powers.txt

* summing-node capacitance, every switch open and the outputs held
* At 10 MHz the first stage's gain to its own output is about 0.1, so the
* input pair's drain overlap is not multiplied up.
alter vp1 dc = 0
alter vp1b dc = $&vddd_cs
alter vp1e dc = 0
alter vd3p dc = 0
alter vd3pb dc = $&vddd_cs
alter choldp capacitance = 1
alter choldn capacitance = 1
alter icpp acmag = 1
alter icpn acmag = 1
alter icpn acphase = 180
ac lin 1 10meg 10meg
let cp_p = imag(1/v(sump))/(2*pi*frequency)
let cp_n = imag(-1/v(sumn))/(2*pi*frequency)
let cp = (cp_p + cp_n)/2
echo "cp $&cp" >> noise_powers.txt
.endc
.end
