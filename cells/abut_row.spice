* Abutment rows of the kit's pad-ring cells and Haclamp
* The kit's rails join every cell; the cells' own pins are numbered apart.

* Kit fillers, Haclamp, a filler, Haclamp mirrored, a filler
.subckt abut_row iovdd iovss vdd vss iovss_clamp pad1 core1 force1 gate_n1 pad2 core2 force2 gate_n2
xf1 vss vdd iovss iovdd sg13g2_Filler2000
xh1 pad1 core1 iovdd iovss iovss_clamp vdd vss force1 gate_n1 haclamp
xf2 vss vdd iovss iovdd sg13g2_Filler2000
xh2 pad2 core2 iovdd iovss iovss_clamp vdd vss force2 gate_n2 haclamp
xf3 vss vdd iovss iovdd sg13g2_Filler2000
.ends abut_row

* A filler, Haclamp, the kit's analog pad, Haclamp, a filler
* The analog pad ties the core ground to a P+ tap in the substrate (its band at 157 um), and
* the iovss ties of every cell hold the same substrate, so the core ground and iovss are one
* net in this row. The kit's own netlist of the pad states the tap as a ptap1 to sub!, which
* is a wire in this check.
.subckt abut_row_pad iovdd iovss vdd vss iovss_clamp pad1 core1 force1 gate_n1 pad2 core2 force2 gate_n2
+ pad_analog padres_analog
xf1 vss vdd iovss iovdd sg13g2_Filler2000
xh1 pad1 core1 iovdd iovss iovss_clamp vdd vss force1 gate_n1 haclamp
xa1 vss vdd iovss iovdd pad_analog padres_analog sg13g2_IOPadAnalog
xh2 pad2 core2 iovdd iovss iovss_clamp vdd vss force2 gate_n2 haclamp
xf2 vss vdd iovss iovdd sg13g2_Filler2000
xtap vss iovss ptap1 w=4.885u l=4.885u
.ends abut_row_pad
