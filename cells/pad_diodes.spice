* Pad diodes
.subckt pad_diodes PAD VDD VSS
* N+/p-well diode, 0.34 pF at zero bias and 27 C to stay within 0.35 pF
xdn VSS PAD dantenna l=19u w=19u
* P+/n-well diode, 0.33 pF at zero bias and 27 C to stay within 0.35 pF
xdp PAD VDD dpantenna l=20u w=20u
.ends pad_diodes
