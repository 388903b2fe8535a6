* Clamp gate driver
.subckt driver VDD VSS RC FORCE_HV GATE

* stage 1, trip point raised during a force
* Outside a force the switched NMOS balances the PMOS, with the trip near VDD/2, because a low
* trip point shortens the hold on a pulse and a skewed stage leaks on the power-up ramp. During a
* force only the weak NMOS is left, so a pulse on the powered rail, which lifts VDD about 1 V
* above RC, trips it and stage 3 overrides the bounded gate.
xs1p N1 RC VDD VDD sg13_hv_pmos w=48u l=0.4u ng=4
xs1n N1 RC STAGE1_FOOT VSS sg13_hv_nmos w=16u l=0.45u ng=2
xs1ne STAGE1_FOOT PULSE_B VSS VSS sg13_hv_nmos w=32u l=0.45u ng=4
xs1nw N1 RC VSS VSS sg13_hv_nmos w=1u l=10u
* latch N1 once it trips during a force
* Without it the clamp pulls VDD back under the raised trip point and the loop through stage 3
* rings at about 400 MHz over a pulse on the powered rail. The latch lets go when the force ends.
xs1la N1 PULSE_B LATCH VDD sg13_hv_pmos w=2u l=0.4u
xs1lb LATCH N2P VDD VDD sg13_hv_pmos w=2u l=0.4u

* stage 2, one inverter for each stage 3 device
* The PMOS gate follows the detector alone, and the NMOS gate is also pulled low by the force,
* which then leaves GATE to the bounded force pull-up.
* pull-down sized to the 240 um gate of the stage 3 PMOS
xs2pn N2P N1 VSS VSS sg13_hv_nmos w=10u l=0.45u
xs2pp N2P N1 VDD VDD sg13_hv_pmos w=15u l=0.4u ng=2
* NOR of the detector and the force pulse, into the 60 um stage 3 NMOS and the force switch
xs2na N2N N1 VSS VSS sg13_hv_nmos w=4u l=0.45u
xs2nb N2N PULSE VSS VSS sg13_hv_nmos w=2u l=0.45u
* Weak series pull-ups, so that GATE falls slowly when N1 or the pulse lets go. A strong pair
* let VDD overshoot to 5.1 V at fast when the clamp turned off at the end of a pulse on the
* powered rail, before stage 1 could trip again.
xs2pa N2A PULSE VDD VDD sg13_hv_pmos w=1u l=2u
xs2pb N2N N1 N2A VDD sg13_hv_pmos w=1u l=2u

* stage 3, drives about 6 pF of clamp gate
* NMOS holds GATE within 7 mV of VSS through the 1 ns supply step
xs3n GATE N2N VSS VSS sg13_hv_nmos w=60u l=0.45u ng=6
* PMOS brings GATE within 0.2 V of the settled supply 5 ns after the edge starts
xs3p GATE N2P VDD VDD sg13_hv_pmos w=240u l=0.4u ng=24

* bounded force pull-up, a mirror of the clamp
* The replica is one 10 um clamp finger, so the clamp draws about 300 times the current through
* the resistor, 114 to 388 mA over the corners with VDD fed through 10 ohm or 1 ohm.
* The enable passes current only inside the force pulse. While VDD ramps up from zero the weak
* NOR leaves N2N low for microseconds, and without the enable this path lifted GATE to 0.43 V.
xfen FORCE_EN PULSE_B VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2
xfsw FORCE_UP N2N FORCE_EN VDD sg13_hv_pmos w=20u l=0.4u ng=2
xfres FORCE_UP GATE VSS rppd w=2u l=9u
xrep GATE GATE VSS VSS sg13_hv_nmos w=10u l=0.5u

* force one-shot
* FORCE_B trips high and the delayed copy trips low, so a slow ramp on FORCE_HV gives no pulse.
* PMOS eight times the NMOS for a high trip point
xfin FORCE_B FORCE_HV VSS VSS sg13_hv_nmos w=1u l=0.45u
xfip FORCE_B FORCE_HV VDD VDD sg13_hv_pmos w=8u l=0.4u
* 10 segments of 35 um, about 180 kohm, into 1.95 pF: about 350 ns
xfr FORCE_HV DELAY VSS rppd w=0.5u l=35u b=9
xfc DELAY VSS cap_cmim w=36u l=36u
* balanced, so that the window holds with VDD stiff or sagging
xd1n DELAY_N DELAY VSS VSS sg13_hv_nmos w=1u l=0.45u
xd1p DELAY_N DELAY VDD VDD sg13_hv_pmos w=3u l=0.4u
* balanced restoring inverter
xd2n DELAYED DELAY_N VSS VSS sg13_hv_nmos w=1u l=0.45u
xd2p DELAYED DELAY_N VDD VDD sg13_hv_pmos w=3u l=0.4u
* hold the delayed copy high until FORCE_HV falls
* VDD jumps back up when the clamp lets go, which lifts the trip point of xd1 above DELAY.
* Without the hold the pulse restarts and the clamp oscillates until DELAY catches up.
* Two 6 um devices in series still overpower the 3 um xd1p.
xd3a DELAY_N DELAYED HOLD VSS sg13_hv_nmos w=6u l=0.45u
xd3b HOLD FORCE_HV VSS VSS sg13_hv_nmos w=6u l=0.45u
* NOR: high only while FORCE_HV is high and its delayed copy is still low
* small, since it drives only stage 2 and the pulse inverter
xpna PULSE FORCE_B VSS VSS sg13_hv_nmos w=2u l=0.45u
xpnb PULSE DELAYED VSS VSS sg13_hv_nmos w=2u l=0.45u
xppa PULSEA FORCE_B VDD VDD sg13_hv_pmos w=8u l=0.4u
xppb PULSE DELAYED PULSEA VDD sg13_hv_pmos w=8u l=0.4u
* inverted pulse for stage 1, its latch and the force enable
xpin PULSE_B PULSE VSS VSS sg13_hv_nmos w=2u l=0.45u
xpip PULSE_B PULSE VDD VDD sg13_hv_pmos w=4u l=0.4u
.ends driver
