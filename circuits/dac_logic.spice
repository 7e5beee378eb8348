* DAC register and switch gating
.subckt dac_logic Y P1 P2 RST_N DOUT D1P D1PB D1N D1NB D2P D2PB D2N D2NB VDDD VSS

* The register loads one inversion after late phase 2 falls. The DAC gates of
* phase 2 take P2 itself, so they are closing before the new bit reaches them.
xclk clkreg P2 VDDD VSS sg13g2_inv_1

* register, cleared in reset
xreg q qn clkreg Y RST_N VDDD VSS sg13g2_dfrbp_1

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
