* Stand-in blocks for the quantiser deck's test, with a known threshold
* The network holds 1 pF from each summing node to VCMI, and the OTA gives
* an output difference of @X2@ V less the summing nodes' difference, so
* that the deck's charge moves x2 by about 2 mV for each 10 nA. The
* comparator decides +1 while the strobe is high and its input exceeds
* @THRESHOLD@ V, and the other blocks only drive the lines that the deck
* reads. The answer of the deck is then @THRESHOLD@ V, whatever @X2@ is.

.subckt clockgen CLK RST_N P1 P1B P2 P2B P1E P1EB P2E P2EB STROBE RST RSTB VDDD VSS
Bstrobe STROBE VSS v=v(VDDD) - v(CLK)
Rp1 P1 CLK 1k
Rp1b P1B VSS 1meg
Rp2 P2 VSS 1meg
Rp2b P2B VSS 1meg
Rp1e P1E VSS 1meg
Rp1eb P1EB VSS 1meg
Rp2e P2E VSS 1meg
Rp2eb P2EB VSS 1meg
Rrst RST RST_N 1meg
Rrstb RSTB VSS 1meg
.ends clockgen

.subckt dac_logic Y P1 P2 RST_N DOUT D1P D1PB D1N D1NB D2P D2PB D2N D2NB VDDD VSS
Rdout DOUT Y 1k
Rd1p D1P VSS 1meg
Rd1pb D1PB VSS 1meg
Rd1n D1N VSS 1meg
Rd1nb D1NB VSS 1meg
Rd2p D2P VSS 1meg
Rd2pb D2PB VSS 1meg
Rd2n D2N VSS 1meg
Rd2nb D2NB VSS 1meg
.ends dac_logic

.subckt sc_network INP INN VREFP VREFN VCMI SUMP SUMN OUTP OUTN P1 P1B P2 P2B P1E P1EB P2E P2EB
+ D1P D1PB D1N D1NB D2P D2PB D2N D2NB RST RSTB VDDD VSS
Csump SUMP VCMI 1p
Csumn SUMN VCMI 1p
Rsump SUMP VCMI 1T
Rsumn SUMN VCMI 1T
.ends sc_network

.subckt ota VDDA VSS SUMP SUMN OUTP OUTN IBIAS VREFP VREFN PH1 PH1B PH2 PH2B
Boutp OUTP VSS v=0.6 + (@X2@ - v(SUMP) + v(SUMN))/2
Boutn OUTN VSS v=0.6 - (@X2@ - v(SUMP) + v(SUMN))/2
Rcm vcmc VSS 1meg
Rbias IBIAS VSS 1meg
.ends ota

.subckt comparator VDDA VSS INP INN STROBE Q QB
Bq Q VSS v=(v(STROBE) > 0.6 && v(INP) - v(INN) > @THRESHOLD@) ? 1.2 : 0
Bqb QB VSS v=1.2 - v(Q)
.ends comparator

.subckt cap_cmim a b w=1u l=1u
C1 a b {1.5e-3 * w * l}
.ends cap_cmim

.subckt cparasitic a b c=1f
C1 a b {c}
.ends cparasitic

.subckt Rparasitic a b r=1
R1 a b {r}
.ends Rparasitic
