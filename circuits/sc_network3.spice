* Sampling network of the third-order variant, bottom-plate DAC
.subckt sc_network3 INP INN VREFP VREFN VCMI SUMP SUMN OUTP OUTN P1 P1B P2 P2B P3 P3B P1E P2E P3E
+ D1P D1PB D1N D1NB D2P D2PB D2N D2NB D3P D3PB D3N D3NB RST VDDD VSS

* Every switch that passes 0.3 V (VCMI, VREFN and the summing nodes) is a lone
* NMOS and every VREFP switch a lone PMOS, because the other half of a gate
* would be off at that level. The reset switches are lone NMOS too, because
* reset lasts many periods.

* P side capacitors
xcs1p0 c1tp c1bp cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cs1 = 6 Cu
xcs1p1 c1tp c1bp cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cs1 = 6 Cu
xcs1p2 c1tp c1bp cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cs1 = 6 Cu
xcs1p3 c1tp c1bp cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cs1 = 6 Cu
xcs1p4 c1tp c1bp cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cs1 = 6 Cu
xcs1p5 c1tp c1bp cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cs1 = 6 Cu
xcf1p0 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p1 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p2 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p3 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p4 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p5 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p6 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p7 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p8 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p9 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p10 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p11 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p12 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p13 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p14 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p15 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p16 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p17 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p18 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p19 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p20 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p21 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p22 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1p23 f1sp f1op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcs2p0 c2tp c2bp cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cs2 = 1 Cu
xcf2p0 f2sp f2op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf2 = 8 Cu
xcf2p1 f2sp f2op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf2 = 8 Cu
xcf2p2 f2sp f2op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf2 = 8 Cu
xcf2p3 f2sp f2op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf2 = 8 Cu
xcf2p4 f2sp f2op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf2 = 8 Cu
xcf2p5 f2sp f2op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf2 = 8 Cu
xcf2p6 f2sp f2op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf2 = 8 Cu
xcf2p7 f2sp f2op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf2 = 8 Cu
* Cs3 and Cf3 are twice the plan's 1 and 2 units at the same ratio, which
* raises the third integration's feedback factor from 0.45 to 0.53, so that
* it settles within the phase at slow.
xcs3p0 c3tp c3bp cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cs3 = 2 Cu
xcs3p1 c3tp c3bp cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cs3 = 2 Cu
xcf3p0 f3sp f3op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf3 = 4 Cu
xcf3p1 f3sp f3op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf3 = 4 Cu
xcf3p2 f3sp f3op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf3 = 4 Cu
xcf3p3 f3sp f3op cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf3 = 4 Cu

* P side first integrator, integrates in phase 2
xninp c1bp P1 INP VSS sg13_lv_nmos w=1u l=0.3u ; mid-rail TG, 14k at 0.6 V slow, tau 11 ns on Cs1
xpinp c1bp P1B INP VDDD sg13_lv_pmos w=2u l=0.3u ; mid-rail TG, 14k at 0.6 V slow, tau 11 ns on Cs1
xns1cmp c1tp P1E VCMI VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xpd1hp c1bp D1PB VREFP VDDD sg13_lv_pmos w=2u l=0.3u ; 3.8k at 0.9 V slow
xnd1lp c1bp D1N VREFN VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow
xns1sp c1tp P2E SUMP VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnf1sp f1sp P2E SUMP VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnf1op f1op P2 OUTP VSS sg13_lv_nmos w=3u l=0.3u ; in series with 3 pF, 4.8k at 0.6 V slow
xpf1op f1op P2B OUTP VDDD sg13_lv_pmos w=6u l=0.3u ; in series with 3 pF, 4.8k at 0.6 V slow

* P side second integrator, samples in phase 2 and integrates in phase 3
xns2op c2bp P2 OUTP VSS sg13_lv_nmos w=1u l=0.3u ; loads OTA with 125 fF only
xps2op c2bp P2B OUTP VDDD sg13_lv_pmos w=2u l=0.3u ; loads OTA with 125 fF only
xns2cmp c2tp P2E VCMI VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xpd2hp c2bp D2PB VREFP VDDD sg13_lv_pmos w=2u l=0.3u ; 3.8k at 0.9 V slow
xnd2lp c2bp D2N VREFN VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow
xns2sp c2tp P3E SUMP VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnf2sp f2sp P3E SUMP VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnf2op f2op P3 OUTP VSS sg13_lv_nmos w=2u l=0.3u ; in series with 1 pF, 7k at 0.6 V slow
xpf2op f2op P3B OUTP VDDD sg13_lv_pmos w=4u l=0.3u ; in series with 1 pF, 7k at 0.6 V slow

* P side third integrator, samples in phase 3 and integrates in phase 1
xns3op c3bp P3 OUTP VSS sg13_lv_nmos w=1u l=0.3u ; loads OTA with 125 fF only
xps3op c3bp P3B OUTP VDDD sg13_lv_pmos w=2u l=0.3u ; loads OTA with 125 fF only
xns3cmp c3tp P3E VCMI VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xpd3hp c3bp D3PB VREFP VDDD sg13_lv_pmos w=2u l=0.3u ; 3.8k at 0.9 V slow
xnd3lp c3bp D3N VREFN VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow
xns3sp c3tp P1E SUMP VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnf3sp f3sp P1E SUMP VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnf3op f3op P1 OUTP VSS sg13_lv_nmos w=1u l=0.3u ; in series with 500 fF, 14k at 0.6 V slow, tau 7 ns
xpf3op f3op P1B OUTP VDDD sg13_lv_pmos w=2u l=0.3u ; in series with 500 fF, 14k at 0.6 V slow, tau 7 ns

* P side reset
xnrf1sp f1sp RST SUMP VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnrf1op f1op RST OUTP VSS sg13_lv_nmos w=1u l=0.3u ; 47k at 0.6 V slow, reset only
xnrf2sp f2sp RST SUMP VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnrf2op f2op RST OUTP VSS sg13_lv_nmos w=1u l=0.3u ; 47k at 0.6 V slow, reset only
xnrf3sp f3sp RST SUMP VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnrf3op f3op RST OUTP VSS sg13_lv_nmos w=1u l=0.3u ; 47k at 0.6 V slow, reset only
xnrcmp SUMP RST VCMI VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge

* N side capacitors
xcs1n0 c1tn c1bn cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cs1 = 6 Cu
xcs1n1 c1tn c1bn cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cs1 = 6 Cu
xcs1n2 c1tn c1bn cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cs1 = 6 Cu
xcs1n3 c1tn c1bn cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cs1 = 6 Cu
xcs1n4 c1tn c1bn cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cs1 = 6 Cu
xcs1n5 c1tn c1bn cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cs1 = 6 Cu
xcf1n0 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n1 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n2 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n3 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n4 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n5 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n6 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n7 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n8 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n9 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n10 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n11 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n12 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n13 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n14 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n15 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n16 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n17 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n18 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n19 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n20 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n21 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n22 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcf1n23 f1sn f1on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf1 = 24 Cu
xcs2n0 c2tn c2bn cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cs2 = 1 Cu
xcf2n0 f2sn f2on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf2 = 8 Cu
xcf2n1 f2sn f2on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf2 = 8 Cu
xcf2n2 f2sn f2on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf2 = 8 Cu
xcf2n3 f2sn f2on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf2 = 8 Cu
xcf2n4 f2sn f2on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf2 = 8 Cu
xcf2n5 f2sn f2on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf2 = 8 Cu
xcf2n6 f2sn f2on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf2 = 8 Cu
xcf2n7 f2sn f2on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf2 = 8 Cu
xcs3n0 c3tn c3bn cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cs3 = 2 Cu
xcs3n1 c3tn c3bn cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cs3 = 2 Cu
xcf3n0 f3sn f3on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf3 = 4 Cu
xcf3n1 f3sn f3on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf3 = 4 Cu
xcf3n2 f3sn f3on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf3 = 4 Cu
xcf3n3 f3sn f3on cap_cmim w=9.075u l=9.075u ; Cu 125 fF, Cf3 = 4 Cu

* N side first integrator, integrates in phase 2
xninn c1bn P1 INN VSS sg13_lv_nmos w=1u l=0.3u ; mid-rail TG, 14k at 0.6 V slow, tau 11 ns on Cs1
xpinn c1bn P1B INN VDDD sg13_lv_pmos w=2u l=0.3u ; mid-rail TG, 14k at 0.6 V slow, tau 11 ns on Cs1
xns1cmn c1tn P1E VCMI VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnd1hn c1bn D1P VREFN VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow
xpd1ln c1bn D1NB VREFP VDDD sg13_lv_pmos w=2u l=0.3u ; 3.8k at 0.9 V slow
xns1sn c1tn P2E SUMN VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnf1sn f1sn P2E SUMN VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnf1on f1on P2 OUTN VSS sg13_lv_nmos w=3u l=0.3u ; in series with 3 pF, 4.8k at 0.6 V slow
xpf1on f1on P2B OUTN VDDD sg13_lv_pmos w=6u l=0.3u ; in series with 3 pF, 4.8k at 0.6 V slow

* N side second integrator, samples in phase 2 and integrates in phase 3
xns2on c2bn P2 OUTN VSS sg13_lv_nmos w=1u l=0.3u ; loads OTA with 125 fF only
xps2on c2bn P2B OUTN VDDD sg13_lv_pmos w=2u l=0.3u ; loads OTA with 125 fF only
xns2cmn c2tn P2E VCMI VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnd2hn c2bn D2P VREFN VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow
xpd2ln c2bn D2NB VREFP VDDD sg13_lv_pmos w=2u l=0.3u ; 3.8k at 0.9 V slow
xns2sn c2tn P3E SUMN VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnf2sn f2sn P3E SUMN VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnf2on f2on P3 OUTN VSS sg13_lv_nmos w=2u l=0.3u ; in series with 1 pF, 7k at 0.6 V slow
xpf2on f2on P3B OUTN VDDD sg13_lv_pmos w=4u l=0.3u ; in series with 1 pF, 7k at 0.6 V slow

* N side third integrator, samples in phase 3 and integrates in phase 1
xns3on c3bn P3 OUTN VSS sg13_lv_nmos w=1u l=0.3u ; loads OTA with 125 fF only
xps3on c3bn P3B OUTN VDDD sg13_lv_pmos w=2u l=0.3u ; loads OTA with 125 fF only
xns3cmn c3tn P3E VCMI VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnd3hn c3bn D3P VREFN VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow
xpd3ln c3bn D3NB VREFP VDDD sg13_lv_pmos w=2u l=0.3u ; 3.8k at 0.9 V slow
xns3sn c3tn P1E SUMN VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnf3sn f3sn P1E SUMN VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnf3on f3on P1 OUTN VSS sg13_lv_nmos w=1u l=0.3u ; in series with 500 fF, 14k at 0.6 V slow, tau 7 ns
xpf3on f3on P1B OUTN VDDD sg13_lv_pmos w=2u l=0.3u ; in series with 500 fF, 14k at 0.6 V slow, tau 7 ns

* N side reset
xnrf1sn f1sn RST SUMN VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnrf1on f1on RST OUTN VSS sg13_lv_nmos w=1u l=0.3u ; 47k at 0.6 V slow, reset only
xnrf2sn f2sn RST SUMN VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnrf2on f2on RST OUTN VSS sg13_lv_nmos w=1u l=0.3u ; 47k at 0.6 V slow, reset only
xnrf3sn f3sn RST SUMN VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge
xnrf3on f3on RST OUTN VSS sg13_lv_nmos w=1u l=0.3u ; 47k at 0.6 V slow, reset only
xnrcmn SUMN RST VCMI VSS sg13_lv_nmos w=1u l=0.3u ; 2.6k at 0.3 V slow, least charge

* output short in reset
xnrout OUTP RST OUTN VSS sg13_lv_nmos w=1u l=0.3u ; 47k at 0.6 V slow, reset only

* wire loads
* Estimated until the array is drawn. The 90 units at a 12 um pitch fill 9 by
* 10 sites, about 110 by 120 um, and each plate net runs one 120 um trunk
* across the array with a 6 um branch to each of its units, at about 0.1
* fF/um: 26 fF for Cf1 (24 units), 17 fF for Cf2 (8), 16 fF for Cs1 (6),
* 14 fF for Cf3 (4), 13 fF for Cs3 (2) and 13 fF for Cs2.
xwc1tp c1tp VSS cparasitic c=16f
xwc1bp c1bp VSS cparasitic c=16f
xwf1sp f1sp VSS cparasitic c=26f
xwf1op f1op VSS cparasitic c=26f
xwc2tp c2tp VSS cparasitic c=13f
xwc2bp c2bp VSS cparasitic c=13f
xwf2sp f2sp VSS cparasitic c=17f
xwf2op f2op VSS cparasitic c=17f
xwc3tp c3tp VSS cparasitic c=13f
xwc3bp c3bp VSS cparasitic c=13f
xwf3sp f3sp VSS cparasitic c=14f
xwf3op f3op VSS cparasitic c=14f
xwc1tn c1tn VSS cparasitic c=16f
xwc1bn c1bn VSS cparasitic c=16f
xwf1sn f1sn VSS cparasitic c=26f
xwf1on f1on VSS cparasitic c=26f
xwc2tn c2tn VSS cparasitic c=13f
xwc2bn c2bn VSS cparasitic c=13f
xwf2sn f2sn VSS cparasitic c=17f
xwf2on f2on VSS cparasitic c=17f
xwc3tn c3tn VSS cparasitic c=13f
xwc3bn c3bn VSS cparasitic c=13f
xwf3sn f3sn VSS cparasitic c=14f
xwf3on f3on VSS cparasitic c=14f
.ends sc_network3
