* Clamp gate driver
.subckt driver VDD VSS RC FORCE_HV GATE

* stage 1, balanced
* Trip point near VDD/2, because a low trip point shortens the hold on a pulse.
xs1n N1 RC VSS VSS sg13_hv_nmos w=2u l=0.45u
xs1p N1 RC VDD VDD sg13_hv_pmos w=6u l=0.4u

* stage 2, NOR of the detector and the force pulse
xs2na N2 N1 VSS VSS sg13_hv_nmos w=10u l=0.45u
xs2nb N2 PULSE VSS VSS sg13_hv_nmos w=10u l=0.45u
xs2pa N2A PULSE VDD VDD sg13_hv_pmos w=30u l=0.4u ng=2
xs2pb N2 N1 N2A VDD sg13_hv_pmos w=30u l=0.4u ng=2

* stage 3, drives about 6 pF of clamp gate
* PMOS lifts GATE within 0.2 V of VDD 3 ns into a 5 ns edge.
xs3n GATE N2 VSS VSS sg13_hv_nmos w=60u l=0.45u ng=6
xs3p GATE N2 VDD VDD sg13_hv_pmos w=240u l=0.4u ng=24

* force one-shot
* FORCE_B trips high and the delayed copy trips low, so a slow ramp on FORCE_HV gives no pulse.
xfin FORCE_B FORCE_HV VSS VSS sg13_hv_nmos w=1u l=0.45u
xfip FORCE_B FORCE_HV VDD VDD sg13_hv_pmos w=8u l=0.4u
* 10 segments of 35 um, about 180 kohm, into 1.95 pF: about 350 ns
xfr FORCE_HV DELAY VSS rppd w=0.5u l=35u b=9
xfc DELAY VSS cap_cmim w=36u l=36u
xd1n DELAY_N DELAY VSS VSS sg13_hv_nmos w=4u l=0.45u
xd1p DELAY_N DELAY VDD VDD sg13_hv_pmos w=1u l=0.4u
xd2n DELAYED DELAY_N VSS VSS sg13_hv_nmos w=1u l=0.45u
xd2p DELAYED DELAY_N VDD VDD sg13_hv_pmos w=3u l=0.4u
* hold the delayed copy high until FORCE_HV falls
* VDD jumps back up when the clamp lets go, which lifts the trip point of xd1 above DELAY.
* Without the hold the pulse restarts and the clamp oscillates until DELAY catches up.
* Two 2 um devices in series still overpower the 1 um xd1p.
xd3a DELAY_N DELAYED HOLD VSS sg13_hv_nmos w=2u l=0.45u
xd3b HOLD FORCE_HV VSS VSS sg13_hv_nmos w=2u l=0.45u
* NOR: high only while FORCE_HV is high and its delayed copy is still low
xpna PULSE FORCE_B VSS VSS sg13_hv_nmos w=2u l=0.45u
xpnb PULSE DELAYED VSS VSS sg13_hv_nmos w=2u l=0.45u
xppa PULSEA FORCE_B VDD VDD sg13_hv_pmos w=8u l=0.4u
xppb PULSE DELAYED PULSEA VDD sg13_hv_pmos w=8u l=0.4u
.ends driver
