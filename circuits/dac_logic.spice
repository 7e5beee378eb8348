* DAC register and switch gating
.subckt dac_logic Y P1 P2 RST_N DOUT D1P D1PB D1N D1NB D2P D2PB D2N D2NB VDDD VSS

* register clock
xp2b p2b P2 VDDD VSS sg13g2_inv_1 ; local complement, P2B is not a port

* register, cleared in reset
* A static master-slave pair clocked by P2 itself. The master follows Y while
* P2 is high, when the SR latch has long settled, and the slave loads as P2
* falls, so Y may change at the next strobe while the master is closed. The
* master takes Y on gates only, because a pass gate there shared its charge
* with Y as the strobe fell.
xpmy my Y VDDD VDDD sg13_lv_pmos w=0.42u l=0.13u ; master input, clocked inverter
xpmc mb p2b my VDDD sg13_lv_pmos w=0.42u l=0.13u ; master input, on while P2 is high
xnmc mb P2 ny VSS sg13_lv_nmos w=0.42u l=0.13u ; master input, on while P2 is high
xnmy ny Y VSS VSS sg13_lv_nmos w=0.42u l=0.13u ; master input, clocked inverter
xnmf mf mb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ; drives the slave input
xpmf mf mb VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ; drives the slave input
xpkf kf mf VDDD VDDD sg13_lv_pmos w=0.42u l=0.13u ; master hold, clocked inverter
xpkc mb P2 kf VDDD sg13_lv_pmos w=0.42u l=0.13u ; master hold, on while P2 is low
xnkc mb p2b nk VSS sg13_lv_nmos w=0.42u l=0.13u ; master hold, on while P2 is low
xnkf nk mf VSS VSS sg13_lv_nmos w=0.42u l=0.13u ; master hold, clocked inverter
xnsin s p2b mf VSS sg13_lv_nmos w=0.42u l=0.13u ; slave input, open while P2 is low
xpsin s P2 mf VDDD sg13_lv_pmos w=0.42u l=0.13u ; slave input
xnqa qn s qs VSS sg13_lv_nmos w=0.74u l=0.13u ; NAND with RST_N clears q in reset
xnqb qs RST_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ; NAND with RST_N clears q in reset
xpqa qn s VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ; drives two DAC gates and q
xpqb qn RST_N VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ; drives two DAC gates and q
xnq q qn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ; drives two DAC gates and the slave hold
xpq q qn VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ; drives two DAC gates and the slave hold
xnsk s P2 q VSS sg13_lv_nmos w=0.42u l=0.13u ; slave hold while P2 is high
xpsk s p2b q VDDD sg13_lv_pmos w=0.42u l=0.13u ; slave hold while P2 is high

* output pin
xout DOUT qn VDDD VSS sg13g2_inv_2 ; about 100 fF of pin load

* first integrator DAC, phase 2
* Each gate pair is a NAND and its inverse, four devices fewer than an AND.
xd1pb D1PB P2 q VDDD VSS sg13g2_nand2_1 ; VREFP switch, P side
xd1p D1P D1PB VDDD VSS sg13g2_inv_1 ; VREFN switch, N side
xd1nb D1NB P2 qn VDDD VSS sg13g2_nand2_1 ; VREFP switch, N side
xd1n D1N D1NB VDDD VSS sg13g2_inv_1 ; VREFN switch, P side

* second integrator DAC, phase 1
xd2pb D2PB P1 q VDDD VSS sg13g2_nand2_1 ; VREFP switch, P side
xd2p D2P D2PB VDDD VSS sg13g2_inv_1 ; VREFN switch, N side
xd2nb D2NB P1 qn VDDD VSS sg13g2_nand2_1 ; VREFP switch, N side
xd2n D2N D2NB VDDD VSS sg13g2_inv_1 ; VREFN switch, P side
.ends dac_logic
