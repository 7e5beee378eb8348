* Two-phase non-overlapping clock generator with early phases
.subckt clockgen CLK RST_N P1 P1B P2 P2B P1E P1EB P2E P2EB STROBE RST RSTB VDDD VSS

* clock input
* The phase 2 NOR takes CLK straight from the pin, so that at a rising edge
* it switches together with the input inverter and not two gates later.
xclkin clkb CLK VDDD VSS sg13g2_inv_1

* Each phase starts only once the other late phase line is low. The NOR reads the
* driven line itself so that the gap is measured after the line load.
xnor1 n1 clkb P2 VDDD VSS sg13g2_nor2_1
xnor2 n2 CLK P1 VDDD VSS sg13g2_nor2_1

* phase 1 delay
xres1 n1 r1 VSS rppd w=0.5u l=100u ; 51 k, RC 13 ns sets lead and gap
xcap1 r1 VSS cap_cmim w=12.86u l=12.86u ; 250 fF
xrecv1 d1b r1 VDDD VSS sg13g2_inv_1
xdel1 d1 d1b VDDD VSS sg13g2_inv_1

* phase 2 delay
xres2 n2 r2 VSS rppd w=0.5u l=100u ; 51 k, RC 13 ns sets lead and gap
xcap2 r2 VSS cap_cmim w=12.86u l=12.86u ; 250 fF
xrecv2 d2b r2 VDDD VSS sg13g2_inv_1
xdel2 d2 d2b VDDD VSS sg13g2_inv_1

* The early phase rises with the delayed edge and falls with the undelayed one,
* so it leads its late phase by exactly one RC delay.
xearly1 e1b n1 d1 VDDD VSS sg13g2_nand2_1
xearly2 e2b n2 d2 VDDD VSS sg13g2_nand2_1

* phase drivers
* P1EB, P2EB and RSTB are not driven, because every switch on an early phase
* or on reset is a lone NMOS.
xp1 P1 d1b VDDD VSS sg13g2_inv_4 ; 4 TGs, logic and wire, under 0.2 pF
xp1b P1B d1 VDDD VSS sg13g2_inv_4 ; 4 TGs, logic and wire, under 0.2 pF
xp2 P2 d2b VDDD VSS sg13g2_inv_4 ; 4 TGs, logic and wire, under 0.2 pF
xp2b P2B d2 VDDD VSS sg13g2_inv_4 ; 4 TGs, logic and wire, under 0.2 pF
xp1e P1E e1b VDDD VSS sg13g2_inv_4 ; 6 NMOS switches and wire
xp2e P2E e2b VDDD VSS sg13g2_inv_4 ; 6 NMOS switches and wire

* comparator strobe
* The comparator evaluates only from the end of phase 1 until early phase 2
* rises, with CLK low and both early phases low, and is precharged for the
* rest. A decision can then come only at a clock edge, also while the OTA
* starts up in reset and its outputs cross the input pair's threshold slowly.
* The strobe rises one gate after P1E falls, through an inverter, so that the
* tail and the precharge devices never conduct together for long.
xstrobeb strobeb e1b e2b clkb VDDD VSS sg13g2_nand3_1
xstrobe STROBE strobeb VDDD VSS sg13g2_inv_2 ; comparator clock gates only

* reset
xrst RST RST_N VDDD VSS sg13g2_inv_4 ; 11 NMOS switches and wire
.ends clockgen
