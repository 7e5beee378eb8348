* DAC register and switch gating
.subckt dac_logic Y P1 P2 RST_N DOUT D1P D1PB D1N D1NB D2P D2PB D2N D2NB VDDD VSS

* The register clock is three inversions of P2, so the register loads as late
* phase 2 falls and only after the first DAC gates have started to close.
xclk0 p2i P2 VDDD VSS sg13g2_inv_1
xclk1 p2d p2i VDDD VSS sg13g2_inv_1
xclk2 clkreg p2d VDDD VSS sg13g2_inv_1

* register, cleared in reset
xreg q qn clkreg Y RST_N VDDD VSS sg13g2_dfrbp_1

* output pin
xout DOUT q VDDD VSS sg13g2_buf_2 ; about 100 fF of pin load

* first integrator DAC, phase 2
xd1p D1P P2 q VDDD VSS sg13g2_and2_1 ; 2 TGs
xd1pb D1PB P2 q VDDD VSS sg13g2_nand2_1 ; 2 TGs
xd1n D1N P2 qn VDDD VSS sg13g2_and2_1 ; 2 TGs
xd1nb D1NB P2 qn VDDD VSS sg13g2_nand2_1 ; 2 TGs

* second integrator DAC, phase 1
xd2p D2P P1 q VDDD VSS sg13g2_and2_1 ; 2 TGs
xd2pb D2PB P1 q VDDD VSS sg13g2_nand2_1 ; 2 TGs
xd2n D2N P1 qn VDDD VSS sg13g2_and2_1 ; 2 TGs
xd2nb D2NB P1 qn VDDD VSS sg13g2_nand2_1 ; 2 TGs
.ends dac_logic
