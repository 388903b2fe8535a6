* Abutment row: kit fillers and two Haclamp cells, the second mirrored
* The kit's rails join every cell; the cells' own pins are numbered apart.
.subckt abut_row iovdd iovss vdd vss VSS_CLAMP PAD1 CORE1 FORCE1 GATE_N1 PAD2 CORE2 FORCE2 GATE_N2
xf1 vss vdd iovss iovdd sg13g2_Filler2000
xh1 PAD1 CORE1 iovdd iovss VSS_CLAMP vdd vss FORCE1 GATE_N1 haclamp
xf2 vss vdd iovss iovdd sg13g2_Filler2000
xh2 PAD2 CORE2 iovdd iovss VSS_CLAMP vdd vss FORCE2 GATE_N2 haclamp
xf3 vss vdd iovss iovdd sg13g2_Filler2000
.ends abut_row
