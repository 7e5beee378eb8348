* Fully differential two-stage Miller OTA with switched-capacitor CMFB

.subckt ota VDDA VSS SUMP SUMN OUTP OUTN IBIAS VREFP VREFN PH1 PH1B PH2 PH2B

* bias
* Every NMOS mirror is a self-cascoded stack with both gates on one node. The
* top device is 16 times stronger than the bottom one, which leaves about
* 0.1 V across the bottom device. We need this for the first-stage loads,
* because a plain lv NMOS has a VA of only 1 to 2 V even at L = 6 um.
XMbias IBIAS IBIAS biasmid VSS sg13_lv_nmos w=8u l=1u ; 500 nA reference, top of the stack
XMbiasb biasmid IBIAS VSS VSS sg13_lv_nmos w=4u l=8u ; long bottom device, about 0.1 V across it
XMpbias_n vbp IBIAS pbiasmid VSS sg13_lv_nmos w=4u l=1u ; 0.5 of the reference drawn, about 200 nA for the output-stage PMOS bias
XMpbias_nb pbiasmid IBIAS VSS VSS sg13_lv_nmos w=2u l=8u ; same ratio as its top device
XMpbias vbp vbp VDDA VDDA sg13_lv_pmos w=2u l=1u ; diode for the output-stage sources, same L as them

* tail, set by the CMFB through its own mirror
XMcm tailgate vcmc cmmid VSS sg13_lv_nmos w=1.6u l=1u ; 0.2 of the reference, about 100 nA with vcmc at the reference gate voltage
XMcmb cmmid vcmc VSS VSS sg13_lv_nmos w=0.8u l=8u ; same ratio as its top device
XMtaildiode tailgate tailgate VDDA VDDA sg13_lv_pmos w=1u l=2u ; inverts the CMFB sense so the loop is negative
XMtail tail tailgate VDDA VDDA sg13_lv_pmos w=6u l=2u ; 600 nA tail, x6 of the diode

* input pair
* SUMP rising lowers firstn, which drives OUTN, so OUTP falls.
XMinp firstn SUMP tail tail sg13_lv_pmos w=18u l=2u ; 36 um2 per device for flicker noise, weak inversion, bulk on source for headroom
XMinn firstp SUMN tail tail sg13_lv_pmos w=18u l=2u ; matched to XMinp

* first-stage loads
XMloadp firstp IBIAS loadmidp VSS sg13_lv_nmos w=6.4u l=1u ; 0.8 of the reference drawn, 320 nA at its low drain voltage, half the tail
XMloadpb loadmidp IBIAS VSS VSS sg13_lv_nmos w=3.2u l=8u ; 26 um2, its flicker noise adds directly to the pair's
XMloadn firstn IBIAS loadmidn VSS sg13_lv_nmos w=6.4u l=1u ; matched to XMloadp
XMloadnb loadmidn IBIAS VSS VSS sg13_lv_nmos w=3.2u l=8u ; matched to XMloadpb

* output stage
XMdrvp OUTP firstp VSS VSS sg13_lv_nmos w=0.9u l=1.5u ; 1.2 uA, weak enough that its VGS keeps the cascoded loads 40 mV out of triode at ff and 70 C
XMdrvn OUTN firstn VSS VSS sg13_lv_nmos w=0.9u l=1.5u ; matched to XMdrvp
XMsrcp OUTP vbp VDDA VDDA sg13_lv_pmos w=12u l=1u ; 1.2 uA, x6 of the bias diode, keeps the output pole above the 3 pF Cf1 load
XMsrcn OUTN vbp VDDA VDDA sg13_lv_pmos w=12u l=1u ; matched to XMsrcp

* Miller compensation
XRzp OUTP millerp VSS rhigh w=0.5u l=45u ; about 135 kOhm, well above 1/gm of the driver, so the left half-plane zero restores the phase that the longer driver costs
XRzn OUTN millern VSS rhigh w=0.5u l=45u ; matched to XRzp
XCcp firstp millerp cap_cmim w=25.5u l=25.5u ; 0.98 pF, sets the unity-gain frequency and the sampled thermal noise
XCcn firstn millern cap_cmim w=25.5u l=25.5u ; matched to XCcp

* CMFB sense capacitors
XCsensep OUTP vcmc cap_cmim w=5.7u l=5.7u ; 50 fF, holds the output common mode between refreshes
XCsensen OUTN vcmc cap_cmim w=5.7u l=5.7u ; matched to XCsensep

* CMFB refresh capacitors
* Each side is split between VREFP and VREFN so that the refresh stores their mid-point.
XCrefpa refpa refresh cap_cmim w=4u l=4u ; 25 fF, a quarter of the refresh charge
XCrefpb refpb refresh cap_cmim w=4u l=4u ; as XCrefpa
XCrefna refna refresh cap_cmim w=4u l=4u ; as XCrefpa
XCrefnb refnb refresh cap_cmim w=4u l=4u ; as XCrefpa

* refresh in phase 1
XSrpa refpa PH1B VREFP VDDA sg13_lv_pmos w=0.5u l=0.5u ; passes 0.9 V, PMOS alone is enough
XSrna refna PH1B VREFP VDDA sg13_lv_pmos w=0.5u l=0.5u ; as XSrpa
XSrpb refpb PH1 VREFN VSS sg13_lv_nmos w=0.5u l=0.5u ; passes 0.3 V, NMOS alone is enough
XSrnb refnb PH1 VREFN VSS sg13_lv_nmos w=0.5u l=0.5u ; as XSrpb
XSrbias refresh PH1 IBIAS VSS sg13_lv_nmos w=0.5u l=0.5u ; passes the reference gate voltage, about 0.25 V

* share with the sense capacitors in phase 2
XSpa_n refpa PH2 OUTP VSS sg13_lv_nmos w=0.5u l=0.5u ; transmission gate for outputs near mid-rail
XSpa_p refpa PH2B OUTP VDDA sg13_lv_pmos w=0.5u l=0.5u ; L of 0.5 um lowers VT for the slow corner
XSpb_n refpb PH2 OUTP VSS sg13_lv_nmos w=0.5u l=0.5u ; as above
XSpb_p refpb PH2B OUTP VDDA sg13_lv_pmos w=0.5u l=0.5u ; as above
XSna_n refna PH2 OUTN VSS sg13_lv_nmos w=0.5u l=0.5u ; as above
XSna_p refna PH2B OUTN VDDA sg13_lv_pmos w=0.5u l=0.5u ; as above
XSnb_n refnb PH2 OUTN VSS sg13_lv_nmos w=0.5u l=0.5u ; as above
XSnb_p refnb PH2B OUTN VDDA sg13_lv_pmos w=0.5u l=0.5u ; as above
XSrcmc refresh PH2 vcmc VSS sg13_lv_nmos w=0.5u l=0.5u ; control node sits near 0.25 V

.ends ota
