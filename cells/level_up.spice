* Force bit level shifter, VDDC to VDD
.subckt level_up VDDC VDD VSS FORCE FORCE_HV

* input inverter on the core supply
* PMOS twice the NMOS for a trip near mid-rail at 1.08 V, both small beside the 20 um gate they drive
xinn FORCE_B FORCE VSS VSS sg13_hv_nmos w=2u l=0.45u
xinp FORCE_B FORCE VDDC VDDC sg13_hv_pmos w=4u l=0.4u

* cross-coupled pair
* The pull-downs have only VDDC of gate drive, so each has at least 11 times its pull-up's W/L.
xn1 OUT_B FORCE VSS VSS sg13_hv_nmos w=10u l=0.45u
xp1 OUT_B OUT VDD VDD sg13_hv_pmos w=1u l=0.5u
xn2 OUT FORCE_B VSS VSS sg13_hv_nmos w=20u l=0.45u
xp2 OUT OUT_B VDD VDD sg13_hv_pmos w=1u l=0.5u

* power-up bias
* With VDDC at 0 both pull-downs are off, so leakage and coupling alone set the pair while VDD
* ramps. The capacitors tie OUT to VSS and OUT_B to VDD, and xn2 is the leakier pull-down, so
* the pair powers up with OUT low even when OUT starts 1.5 V above OUT_B.
xcap_out OUT VSS cap_cmim w=7u l=7u
xcap_out_b OUT_B VDD cap_cmim w=7u l=7u

* output buffer
* The first inverter is small, so its PMOS gate adds little coupling from VDD to OUT.
xb1n OUT_N OUT VSS VSS sg13_hv_nmos w=1u l=0.45u
xb1p OUT_N OUT VDD VDD sg13_hv_pmos w=2u l=0.4u
xb2n FORCE_HV OUT_N VSS VSS sg13_hv_nmos w=2u l=0.45u
xb2p FORCE_HV OUT_N VDD VDD sg13_hv_pmos w=4u l=0.4u
.ends level_up
