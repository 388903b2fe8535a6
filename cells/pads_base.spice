* Pad protection of the base variant: the specification's antenna diodes
.subckt pads PAD VDD VSS
xd PAD VDD VSS pad_diodes
.ends pads
