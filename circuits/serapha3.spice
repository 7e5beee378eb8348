* Serapha3 top level, 1-bit third-order single-OTA delta-sigma modulator

.subckt serapha3 VDDA VDDD VSS INP INN VREFP VREFN IBIAS CLK RST_N DOUT SCLK

* clocks and reset
Xclock CLK RST_N p1 p1b p2 p2b p3 p3b p1e p2e p3e strobe load SCLK rst VDDD VSS clockgen3

* DAC register and switch gating
Xdac y load p1 p2 p3 RST_N DOUT d1p d1pb d1n d1nb d2p d2pb d2n d2nb d3p d3pb d3n d3nb
+ VDDD VSS dac_logic3

* capacitors and switches of the three integrators
Xnet INP INN VREFP VREFN vcmi sump sumn outp outn p1 p1b p2 p2b p3 p3b p1e p2e p3e
+ d1p d1pb d1n d1nb d2p d2pb d2n d2nb d3p d3pb d3n d3nb rst VDDD VSS sc_network3

* the shared OTA
* Its CMFB refreshes in phase 3 and shares in phase 2, the first
* integrator's phase, as in Serapha.
Xota VDDA VSS sump sumn outp outn IBIAS VREFP VREFN p3 p3b p2 p2b ota

* quantiser
Xcomp VDDA VSS outp outn strobe y yb comparator

* VCMI line
* VCMI is VREFN brought to the switches on its own wire, so switch charge does
* not ride on the DAC reference.
Xvcmi_wire VREFN vcmi Rparasitic r=2

* reference decoupling
* 1 pF on each line, so the DAC charge of Cs1 is served on chip and not
* through the pin.
Xdecap_vcmi vcmi VSS cap_cmim w=25.8u l=25.8u ; 1.00 pF
Xdecap_refp VREFP VSS cap_cmim w=25.8u l=25.8u ; 1.00 pF
Xdecap_refn VREFN VSS cap_cmim w=25.8u l=25.8u ; 1.00 pF

* wire loads
* Estimated by net length: short local nets 2 fF, nets that cross the
* capacitor array 5 fF, clock and control lines that run along it 10 fF.
Xw_sump sump VSS cparasitic c=5f
Xw_sumn sumn VSS cparasitic c=5f
Xw_outp outp VSS cparasitic c=10f
Xw_outn outn VSS cparasitic c=10f
Xw_vcmi vcmi VSS cparasitic c=10f
Xw_refp VREFP VSS cparasitic c=10f
Xw_refn VREFN VSS cparasitic c=10f
Xw_inp INP VSS cparasitic c=5f
Xw_inn INN VSS cparasitic c=5f
Xw_ibias IBIAS VSS cparasitic c=5f
Xw_clk CLK VSS cparasitic c=5f
Xw_rst_n RST_N VSS cparasitic c=5f
Xw_p1 p1 VSS cparasitic c=10f
Xw_p1b p1b VSS cparasitic c=10f
Xw_p2 p2 VSS cparasitic c=10f
Xw_p2b p2b VSS cparasitic c=10f
Xw_p3 p3 VSS cparasitic c=10f
Xw_p3b p3b VSS cparasitic c=10f
Xw_p1e p1e VSS cparasitic c=10f
Xw_p2e p2e VSS cparasitic c=10f
Xw_p3e p3e VSS cparasitic c=10f
Xw_d1p d1p VSS cparasitic c=5f
Xw_d1pb d1pb VSS cparasitic c=5f
Xw_d1n d1n VSS cparasitic c=5f
Xw_d1nb d1nb VSS cparasitic c=5f
Xw_d2p d2p VSS cparasitic c=5f
Xw_d2pb d2pb VSS cparasitic c=5f
Xw_d2n d2n VSS cparasitic c=5f
Xw_d2nb d2nb VSS cparasitic c=5f
Xw_d3p d3p VSS cparasitic c=5f
Xw_d3pb d3pb VSS cparasitic c=5f
Xw_d3n d3n VSS cparasitic c=5f
Xw_d3nb d3nb VSS cparasitic c=5f
Xw_rst rst VSS cparasitic c=5f
Xw_strobe strobe VSS cparasitic c=5f
Xw_load load VSS cparasitic c=2f
Xw_y y VSS cparasitic c=2f
Xw_yb yb VSS cparasitic c=2f
Xw_dout DOUT VSS cparasitic c=5f
Xw_sclk SCLK VSS cparasitic c=5f
.ends serapha3
