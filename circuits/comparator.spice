* StrongARM comparator with NOR SR latch

.subckt comparator VDDA VSS INP INN STROBE Q QB

* tail and input pair
XMTAIL TAIL STROBE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; wide, so the pair and not the switch sets the discharge
XMINP DA INP TAIL VSS sg13_lv_nmos w=3u l=0.5u ng=2 ; L=0.5u brings VTN down to 0.34 V at ss 0 C, for inputs down to 0.45 V
XMINN DB INN TAIL VSS sg13_lv_nmos w=3u l=0.5u ng=2 ; 1.5 um2 gives about 4.5 mV pair sigma for under 20 fF of input load

* cross-coupled latch
XMLNA OUTN OUTP DA VSS sg13_lv_nmos w=1u l=0.13u ; minimum length, regeneration speed
XMLNB OUTP OUTN DB VSS sg13_lv_nmos w=1u l=0.13u ; matches XMLNA
XMLPA OUTN OUTP VDDA VDDA sg13_lv_pmos w=1u l=0.13u ; minimum length, regeneration speed
XMLPB OUTP OUTN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ; matches XMLPA

* precharge
* DA and DB are reset harder than the outputs. When the strobe falls, the rising
* output turns on the other side's NMOS, and a DA or DB still near ground would
* pull the held output low enough to flip the SR latch. This happens at ss with a
* 0.45 V input common mode if all four devices are equal.
XMRA DA STROBE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ; strong, see above
XMRB DB STROBE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ; strong, see above
XMRON OUTN STROBE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ; weak, the low phase lasts 5 us
XMROP OUTP STROBE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ; weak, the low phase lasts 5 us

* output buffers
* They keep the SR latch off OUTP and OUTN, so the load on the two sides does not
* depend on the last decision.
XMBNP SETN OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u ; low trip point, ignores precharge dips
XMBPP SETN OUTN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ; weak pull-up for the low trip point
XMBNN RESETN OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u ; as XMBNP
XMBPN RESETN OUTP VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ; as XMBPP

* NOR SR latch
XMQN1 Q RESETN VSS VSS sg13_lv_nmos w=1u l=0.13u ; pulls down a flip-flop D pin and about 20 fF of wire
XMQN2 Q QB VSS VSS sg13_lv_nmos w=1u l=0.13u ; as XMQN1
XMQP1 QP RESETN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ; doubled for the series stack
XMQP2 Q QB QP VDDA sg13_lv_pmos w=2u l=0.13u ; doubled for the series stack
XMQBN1 QB SETN VSS VSS sg13_lv_nmos w=1u l=0.13u ; mirror of the Q side
XMQBN2 QB Q VSS VSS sg13_lv_nmos w=1u l=0.13u ; mirror of the Q side
XMQBP1 QBP SETN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ; mirror of the Q side
XMQBP2 QB Q QBP VDDA sg13_lv_pmos w=2u l=0.13u ; mirror of the Q side

.ends comparator
