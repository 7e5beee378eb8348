* The OTA at the end of phase 1 as the comparator's source, shared by the comparator and timing benches

* The including deck sets vcm (the output common mode) and
* half0 (the value of node half at the start), puts half the differential
* input wanted at the strobe on node half, and drives the OTA's clocks on
* drive_p1, drive_p1b, drive_p2 and drive_p2b. The comparator connects to
* drive_outp and drive_outn.

* supply, bias and references of the OTA
* The OTA has a supply of its own, so that the comparator's supply current is
* the comparator's alone.
Vdrive_vdda drive_vdda 0 {vdd}
Idrive_bias drive_vdda drive_bias 500n
Vdrive_refp drive_refp_src 0 0.9
Rdrive_refp drive_refp_src drive_refp 100
Vdrive_refn drive_refn_src 0 0.3
Rdrive_refn drive_refn_src drive_refn 100

Xdrive drive_vdda 0 drive_sump drive_sumn drive_outp drive_outn drive_bias drive_refp drive_refn
+ drive_p1 drive_p1b drive_p2 drive_p2b ota

* phase 1 network
* Cf2 across the OTA and Cs2 to the DAC, 8 units and 1 unit of the array, the
* network's own 25 fF of the summing node (the OTA brings the rest of the
* measured 0.19 pF) and the output wires.
Xdrive_cfp drive_outp drive_sump cap_cmim w=25.77u l=25.77u
Xdrive_cfn drive_outn drive_sumn cap_cmim w=25.77u l=25.77u
Xdrive_csp drive_sump drive_dacp cap_cmim w=9.075u l=9.075u
Xdrive_csn drive_sumn drive_dacn cap_cmim w=9.075u l=9.075u
Xdrive_cpp drive_sump 0 cparasitic c=25f
Xdrive_cpn drive_sumn 0 cparasitic c=25f
Xdrive_wp drive_outp 0 cparasitic c=10f
Xdrive_wn drive_outn 0 cparasitic c=10f

* input steps
* Each step goes in as charge through Cs2, as the DAC puts it in: a step of
* 8 times the output step, in antiphase on the two sides.
Bdrive_dacp drive_dacp_src 0 v=0.3 - 8*(v(half) - {half0})
Rdrive_dacp drive_dacp_src drive_dacp 100
Bdrive_dacn drive_dacn_src 0 v=0.3 + 8*(v(half) - {half0})
Rdrive_dacn drive_dacn_src drive_dacn 100

* DC paths
* The summing nodes and the CMFB control node see only capacitors and gates
* at DC. Servos set the operating point, the output difference at twice node
* half and the common mode at vcm. The summing-node servos act through
* 1 GOhm, over milliseconds. The control servo is clamped to the supply range
* and acts through 1 kOhm for the first 100 ns only, then through 10 GOhm.
* Through 10 GOhm alone the PMOS switch junctions held the control node up
* when the clocks start in phase 2, and the operating point had both outputs
* at ground. Within a run the OTA, its CMFB and its capacitors hold the output.
Bdrive_servop drive_servop 0 v=0.3 + (v(drive_outp) - v(drive_outn) - 2*v(half))/2
Rdrive_servop drive_servop drive_sump 1g
Bdrive_servon drive_servon 0 v=0.3 - (v(drive_outp) - v(drive_outn) - 2*v(half))/2
Rdrive_servon drive_servon drive_sumn 1g
Bdrive_cm drive_cm 0 v=max(0, min({vdd}, (v(drive_outp) + v(drive_outn))/2 - {vcm} + v(drive_bias)))
Vdrive_hold drive_hold 0 pwl(0 1 100n 1 200n 0)
Rdrive_hold drive_hold 0 1k
Bdrive_cm_servo drive_cm xdrive.vcmc i=(v(drive_cm) - v(xdrive.vcmc))*(1e-10 + 1e-3*v(drive_hold))
