* Pad diodes
.subckt pad_diodes PAD VDD VSS

* N+/p-well diode, 0.23 pF at zero bias and 27 C: with the bond pad's 99 fF and the pad
* path's wiring at PAD the capacitance row has no room for the 0.35 pF budget. 30 um wide,
* so that the pad plate entering along that side carries 2 A within the metal rule.
xdn VSS PAD dantenna l=8u w=30u

* P+/n-well diode in ten stripes, 0.23 pF at zero bias and 27 C to stay within 0.25 pF.
* With VDD at 3.0 V and the pad at 3.3 V it is 0.3 V forward and nearly 1.5 times that at 125 C.
* Stripes 0.78 um wide, the PCell default, trade area for perimeter, whose series resistance
* per capacitance is lower. 32 um long, so that the pad plate entering across their ends is
* wide enough for 2 A and both variants fit the site's width.
xdp0 PAD VDD dpantenna l=32u w=0.78u
xdp1 PAD VDD dpantenna l=32u w=0.78u
xdp2 PAD VDD dpantenna l=32u w=0.78u
xdp3 PAD VDD dpantenna l=32u w=0.78u
xdp4 PAD VDD dpantenna l=32u w=0.78u
xdp5 PAD VDD dpantenna l=32u w=0.78u
xdp6 PAD VDD dpantenna l=32u w=0.78u
xdp7 PAD VDD dpantenna l=32u w=0.78u
xdp8 PAD VDD dpantenna l=32u w=0.78u
xdp9 PAD VDD dpantenna l=32u w=0.78u
.ends pad_diodes
