* Force bit level shifter, VDDC to VDD
.subckt level_up VDDC VSSC VDD VSS FORCE FORCE_HV FORCE_HV_B

* input inverter on the core supply
* PMOS twice the NMOS for a trip near mid-rail at 1.08 V, both small beside the 20 um gate they drive
* source on the core ground, body on the substrate
xinn FORCE_B FORCE VSSC VSS sg13_hv_nmos w=2u l=0.45u
xinp FORCE_B FORCE VDDC VDDC sg13_hv_pmos w=4u l=0.4u

* cross-coupled pair
* The pull-downs have only VDDC of gate drive, so each has at least 11 times its pull-up's W/L.
* The pair drives FORCE_HV itself. A buffer would switch abruptly once VDD passes its
* threshold, and the one-shot makes a pulse from that edge when the pair powers up high.
xn1 FORCE_HV_B FORCE VSS VSS sg13_hv_nmos w=10u l=0.45u
xp1 FORCE_HV_B FORCE_HV VDD VDD sg13_hv_pmos w=1u l=0.5u
xn2 FORCE_HV FORCE_B VSS VSS sg13_hv_nmos w=20u l=0.45u
xp2 FORCE_HV FORCE_HV_B VDD VDD sg13_hv_pmos w=1u l=0.5u

* power-up bias
* With VDDC at 0 both pull-downs are off, so leakage and coupling alone set the pair while VDD
* ramps. The capacitors (about 75 fF each) tie FORCE_HV to VSS and FORCE_HV_B to VDD, and xn2 is
* the leakier pull-down, so the pair powers up low even when FORCE_HV starts 1.5 V above FORCE_HV_B.
xcap_low FORCE_HV VSS cap_cmim w=7u l=7u
xcap_high FORCE_HV_B VDD cap_cmim w=7u l=7u

* core-off keepers
* While VDDC is off the pair rests wherever leakage leaves it, and FORCE_HV part-way up makes
* the one-shot input inverter draw current from VDD. The keepers pull the pair low whenever
* neither pull-down is on, and draw current only while the pair is high.

* low keeper, FORCE_HV to VSS with its gate at VDD
* Four 0.3/30 um devices in series stand for one 0.3/120 um channel, too long for the block.
* xp2 outdrives them 180 times at slow_cold. With VDDC off they pull the pair low and then
* carry no current. With FORCE held high both keepers conduct, and VDD draws 1.03 uA at slow,
* 1.85 uA at typical, 1.70 uA at slow_cold and 3.10 uA at fast (standby, extracted leaves).
xkeep_low1 FORCE_HV VDD STACK1 VSS sg13_hv_nmos w=0.3u l=30u
xkeep_low2 STACK1 VDD STACK2 VSS sg13_hv_nmos w=0.3u l=30u
xkeep_low3 STACK2 VDD STACK3 VSS sg13_hv_nmos w=0.3u l=30u
xkeep_low4 STACK3 VDD VSS VSS sg13_hv_nmos w=0.3u l=30u

* high keeper, FORCE_HV_B to VDD with its gate at VSS
* When VDDC falls with FORCE at 1, FORCE_HV_B floats low and xp2 holds FORCE_HV high against the
* low keeper for good. This keeper lifts FORCE_HV_B within about 0.5 us, so the pair falls low.
* 0.3/30 um passes 1.0 uA at typical, and xn1 outdrives it 250 times at slow_cold.
xkeep_high FORCE_HV_B VSS VDD VDD sg13_hv_pmos w=0.3u l=30u
.ends level_up
