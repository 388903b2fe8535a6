* Haclamp analog I/O pad cell
.subckt haclamp PAD CORE VDD VSS VSS_CLAMP VDDC FORCE GATE_N

* pad protection and signal path
xpad PAD VDD VSS pad_diodes
xtg PAD CORE VDD VSS tgate

* rail clamp
xdet VDD RC VSS detector
xdrv VDD VSS RC FORCE_HV GATE driver
xclamp VDD GATE VSS_CLAMP VSS clamp

* force and status
xup VDDC VDD VSS FORCE FORCE_HV FORCE_HV_B level_up
xdown VDDC VSS GATE GATE_N level_down

* estimated wire capacitance, replaced by extraction once drawn
* GATE runs the length of the 3000 um clamp array
cgate GATE VSS 200f
crc RC VSS 20f
cforce FORCE_HV VSS 20f
* bond pad on TopMetal1 (about 37 fF) and its wiring
cpad PAD VSS 60f
.ends haclamp
