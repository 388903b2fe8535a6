* Haclamp analog I/O pad cell
* Wires the leaf blocks. The wire loads here are estimates until the layout replaces them.
.subckt haclamp PAD CORE VDD VSS VSS_CLAMP VDDC FORCE GATE_N

* pad protection and signal path
xpad PAD VDD VSS pad_diodes
xtg PAD CORE VDD VSS tgate

* rail clamp
xdet VDD_CLAMP RC VSS detector
xdrv VDD_CLAMP VSS RC FORCE_HV GATE driver
xclamp VDD_CLAMP GATE VSS_CLAMP VSS clamp

* force and status
xup VDDC VDD_CLAMP VSS FORCE FORCE_HV level_up
xdown VDDC VSS GATE GATE_N level_down

* estimated VDD rail from pad to clamp, replaced by the count of drawn squares
* 0.22 ohm at 27 C is 0.3 V at 1 A and 125 C through the metal temperature coefficient.
xrail VDD VDD_CLAMP Rparasitic r=0.22

* estimated wire capacitance, replaced by extraction once drawn
* GATE runs the length of the 3000 um clamp array
cgate GATE VSS 200f
crc RC VSS 20f
cforce FORCE_HV VSS 20f
* bond pad on TopMetal1 (about 37 fF) and its wiring
cpad PAD VSS 60f
.ends haclamp
