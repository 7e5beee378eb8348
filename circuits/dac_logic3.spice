* DAC register and switch gating of the third-order variant
.subckt dac_logic3 Y LOAD P1 P2 P3 RST_N DOUT D1P D1PB D1N D1NB D2P D2PB D2N D2NB D3P D3PB D3N D3NB VDDD VSS

* register, cleared in reset
* LOAD rises as late phase 3 falls, so the new bit reaches the gates only
* after the phase 3 set has opened, and holds through the next three phases.
xreg q qn LOAD Y RST_N VDDD VSS sg13g2_dfrbp_1

* output pin
xout DOUT qn VDDD VSS sg13g2_inv_2 ; about 100 fF of pin load

* first integrator DAC, phase 2
* Each gate pair is a NAND and its inverse, four devices fewer than an AND.
xd1pb D1PB P2 q VDDD VSS sg13g2_nand2_1 ; VREFP switch, P side
xd1p D1P D1PB VDDD VSS sg13g2_inv_1 ; VREFN switch, N side
xd1nb D1NB P2 qn VDDD VSS sg13g2_nand2_1 ; VREFP switch, N side
xd1n D1N D1NB VDDD VSS sg13g2_inv_1 ; VREFN switch, P side

* second integrator DAC, phase 3
xd2pb D2PB P3 q VDDD VSS sg13g2_nand2_1 ; VREFP switch, P side
xd2p D2P D2PB VDDD VSS sg13g2_inv_1 ; VREFN switch, N side
xd2nb D2NB P3 qn VDDD VSS sg13g2_nand2_1 ; VREFP switch, N side
xd2n D2N D2NB VDDD VSS sg13g2_inv_1 ; VREFN switch, P side

* third integrator DAC, phase 1
xd3pb D3PB P1 q VDDD VSS sg13g2_nand2_1 ; VREFP switch, P side
xd3p D3P D3PB VDDD VSS sg13g2_inv_1 ; VREFN switch, N side
xd3nb D3NB P1 qn VDDD VSS sg13g2_nand2_1 ; VREFP switch, N side
xd3n D3N D3NB VDDD VSS sg13g2_inv_1 ; VREFN switch, P side
.ends dac_logic3
