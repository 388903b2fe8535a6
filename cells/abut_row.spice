* Abutment row: kit fillers and two Haclamp cells, the second mirrored
* The kit's rails join every cell; the cells' own pins are numbered apart.
.subckt abut_row iovdd iovss vdd vss iovss_clamp pad1 core1 force1 gate_n1 pad2 core2 force2 gate_n2
xf1 vss vdd iovss iovdd sg13g2_Filler2000
xh1 pad1 core1 iovdd iovss iovss_clamp vdd vss force1 gate_n1 haclamp
xf2 vss vdd iovss iovdd sg13g2_Filler2000
xh2 pad2 core2 iovdd iovss iovss_clamp vdd vss force2 gate_n2 haclamp
xf3 vss vdd iovss iovdd sg13g2_Filler2000
.ends abut_row
