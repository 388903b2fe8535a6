* Pad diodes of the esd variant, the kit's ESD diodes drawn by its esd PCell
* Both kit subcircuits take (VDD PAD VSS) and carry a substrate diode from VSS to VDD.
.subckt pad_diodes_esd PAD VDD VSS

* P+/n-well diodes from PAD to VDD, the PS and PD paths. One drops 5.19 V at 1 A (dc, typical,
* schematic), so three share the current: about 2.4 V at 1 A at slow, the budget of the PS mode.
xdp0 VDD PAD VSS diodevdd_4kv
xdp1 VDD PAD VSS diodevdd_4kv
xdp2 VDD PAD VSS diodevdd_4kv

* N+/p-well diodes from VSS to PAD, the NS and ND paths. Three, because two would carry 1 A
* each at 2 A through the PCell's fixed 144 Via1 on PAD and 3.56 x 0.49 um Metal2 fingers,
* 1.3 times the project's cut and metal rules; three give about 2.0 V at 1 A.
xdn0 VDD PAD VSS diodevss_4kv
xdn1 VDD PAD VSS diodevss_4kv
xdn2 VDD PAD VSS diodevss_4kv
.ends pad_diodes_esd
