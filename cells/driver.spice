* Clamp gate driver
.subckt driver VDD VSS RC FORCE_HV GATE

* stage 1, high trip point
* The strong PMOS puts the trip 0.6 to 0.7 of VDD, so that a pulse on a powered rail, which
* lifts VDD about 1.2 V above RC, trips it and stage 3 overrides a forced gate. The hold on a
* pulse only gets longer, and a release step after a force stays about 1 V short of a trip.
xs1n N1 RC VSS VSS sg13_hv_nmos w=1u l=1u
xs1p N1 RC VDD VDD sg13_hv_pmos w=48u l=0.4u ng=4

* stage 2, one inverter for each stage 3 device
* The PMOS gate follows the detector alone, and the NMOS gate is also pulled low by the force,
* which then leaves GATE to the bounded force pull-up.
* pull-down sized to the 240 um gate of the stage 3 PMOS
xs2pn N2P N1 VSS VSS sg13_hv_nmos w=10u l=0.45u
xs2pp N2P N1 VDD VDD sg13_hv_pmos w=15u l=0.4u ng=2
* NOR of the detector and the force pulse, into the 60 um stage 3 NMOS and the force switch
xs2na N2N N1 VSS VSS sg13_hv_nmos w=4u l=0.45u
xs2nb N2N PULSE VSS VSS sg13_hv_nmos w=2u l=0.45u
xs2pa N2A PULSE VDD VDD sg13_hv_pmos w=1u l=2u
xs2pb N2N N1 N2A VDD sg13_hv_pmos w=1u l=2u

* stage 3, drives about 6 pF of clamp gate
* NMOS holds GATE within 7 mV of VSS through the 1 ns supply step
xs3n GATE N2N VSS VSS sg13_hv_nmos w=60u l=0.45u ng=6
* PMOS brings GATE within 0.2 V of the settled supply 5 ns after the edge starts
xs3p GATE N2P VDD VDD sg13_hv_pmos w=240u l=0.4u ng=24

* bounded force pull-up, a mirror of the clamp
* The replica is one 10 um clamp finger, so the clamp draws 300 times the current through the
* resistor, about 120 to 360 mA over the corners and both supply feeds.
xfsw FORCE_UP N2N VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2
xfres FORCE_UP GATE VSS rppd w=2u l=10.5u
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
* small, since it drives only the two 10 um and 30 um gates of stage 2
xpna PULSE FORCE_B VSS VSS sg13_hv_nmos w=2u l=0.45u
xpnb PULSE DELAYED VSS VSS sg13_hv_nmos w=2u l=0.45u
xppa PULSEA FORCE_B VDD VDD sg13_hv_pmos w=8u l=0.4u
xppb PULSE DELAYED PULSEA VDD sg13_hv_pmos w=8u l=0.4u
.ends driver
