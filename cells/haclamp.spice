* Haclamp analog I/O pad cell
.subckt haclamp PAD CORE VDD VSS VSS_CLAMP VDDC VSSC FORCE GATE_N

* pad protection (the variant's pads file) and signal path
xpad PAD VDD VSS pads
xtg PAD CORE VDD VSS tgate

* rail clamp
xdet VDD RC VSS detector
xdrv VDD VSS RC FORCE_HV GATE driver
xclamp VDD GATE VSS_CLAMP VSS clamp

* force and status
xup VDDC VSSC VDD VSS FORCE FORCE_HV FORCE_HV_B level_up
xdown VDDC VSSC VSS GATE GATE_N level_down

.ends haclamp
