* Pad protection of the esd variant: the kit's ESD diodes
.subckt pads PAD VDD VSS
xd PAD VDD VSS pad_diodes_esd
.ends pads
