* Three-phase non-overlapping clock generator with early phases, strobe, register load and sample clock
.subckt clockgen3 CLK RST_N P1 P1B P2 P2B P3 P3B P1E P2E P3E STROBE LOAD SCLK RST VDDD VSS

* phase ring
* D1 = NOR(Q1, Q2) makes the ring correct itself: from any of its eight
* power-up states it holds a single bit within two clocks. The ring is never
* reset, so the OTA's CMFB keeps refreshing while RST_N is low.
xflop1 q1 CLK d1 VDDD VDDD VSS sg13g2_dfrbpq_1 ; leanest kit flip-flop, reset unused
xflop2 q2 CLK q1 VDDD VDDD VSS sg13g2_dfrbpq_1 ; leanest kit flip-flop, reset unused
xflop3 q3 CLK q2 VDDD VDDD VSS sg13g2_dfrbpq_1 ; leanest kit flip-flop, reset unused
xnext d1 q1 q2 VDDD VSS sg13g2_nor2_1

* ring bits inverted
xq1b q1b q1 VDDD VSS sg13g2_inv_1
xq2b q2b q2 VDDD VSS sg13g2_inv_1
xq3b q3b q3 VDDD VSS sg13g2_inv_1

* phase requests
* A phase is requested while its own ring bit is set and the previous one is
* clear, and starts only once both other late phase lines are low. Without the
* previous bit, a power-up state with two bits set would raise two requests
* that cut each other off through the RC delays and oscillate at about
* 30 MHz. The NOR reads the lines themselves so that the gap is measured after
* the line load.
xreq1 n1 q1b q3 P2 P3 VDDD VSS sg13g2_nor4_1
xreq2 n2 q2b q1 P3 P1 VDDD VSS sg13g2_nor4_1
xreq3 n3 q3b q2 P1 P2 VDDD VSS sg13g2_nor4_1

* phase 1 delay
xres1 n1 r1 VSS rppd w=0.5u l=100u ; 51 k, RC 13 ns sets lead and gap
xcap1 r1 VSS cap_cmim w=12.86u l=12.86u ; 250 fF
xrecv1 d1b r1 VDDD VSS sg13g2_inv_1

* phase 2 delay
xres2 n2 r2 VSS rppd w=0.5u l=100u ; 51 k, RC 13 ns sets lead and gap
xcap2 r2 VSS cap_cmim w=12.86u l=12.86u ; 250 fF
xrecv2 d2b r2 VDDD VSS sg13g2_inv_1

* phase 3 delay
xres3 n3 r3 VSS rppd w=0.5u l=100u ; 51 k, RC 13 ns sets lead and gap
xcap3 r3 VSS cap_cmim w=12.86u l=12.86u ; 250 fF
xrecv3 d3b r3 VDDD VSS sg13g2_inv_1

* late phase drivers
* Each complement is driven from its own line, so the PMOS halves of the
* transmission gates follow the NMOS halves by one gate.
xp1 P1 d1b VDDD VSS sg13g2_inv_4 ; 4 TGs, set 3 DAC gates, logic and wire, about 60 fF
xp1b P1B P1 VDDD VSS sg13g2_inv_4 ; 4 TGs and wire, about 50 fF
xp2 P2 d2b VDDD VSS sg13g2_inv_4 ; 4 TGs, OTA share switches, set 1 DAC gates, about 90 fF
xp2b P2B P2 VDDD VSS sg13g2_inv_4 ; 4 TGs, OTA share switches and wire, about 100 fF
xp3 P3 d3b VDDD VSS sg13g2_inv_4 ; 4 TGs, OTA refresh switches, set 2 DAC gates, about 70 fF
xp3b P3B P3 VDDD VSS sg13g2_inv_4 ; 4 TGs, OTA refresh switches and wire, about 80 fF

* early phases
* The early phase rises with the late line and falls with the undelayed
* request, so it leads its late phase by one RC delay.
xearly1 e1b n1 P1 VDDD VSS sg13g2_nand2_1
xearly2 e2b n2 P2 VDDD VSS sg13g2_nand2_1
xearly3 e3b n3 P3 VDDD VSS sg13g2_nand2_1
xp1e P1E e1b VDDD VSS sg13g2_inv_2 ; 6 NMOS switches and wire, about 45 fF
xp2e P2E e2b VDDD VSS sg13g2_inv_2 ; 6 NMOS switches and wire, about 45 fF
xp3e P3E e3b VDDD VSS sg13g2_inv_2 ; 6 NMOS switches and wire, about 45 fF

* comparator strobe
* The comparator evaluates from the end of phase 1 until early phase 2 rises,
* with ring bit 2 set and both early lines low, and is precharged for the rest.
* Reading the early lines makes the strobe rise only after P1E has fallen.
xstrobe STROBE q2b P1E P2E VDDD VSS sg13g2_nor3_2 ; comparator tail and precharge gates

* register load
* LOAD rises one gate after late phase 3 falls, so the set 2 DAC gates are
* closed before the register moves.
xload LOAD P3 VDDD VSS sg13g2_inv_1 ; one register clock pin

* sample clock
xsclk SCLK q1b VDDD VSS sg13g2_inv_2 ; about 100 fF of pin load

* reset
xrst RST RST_N VDDD VSS sg13g2_inv_2 ; 15 NMOS switches and wire, no timing
.ends clockgen3
