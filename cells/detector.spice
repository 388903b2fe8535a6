* Transient detector
.subckt detector VDD RC VSS
* 20 segments of 50 um at 0.5 um width, about 510 kohm at 260 ohm/sq
xr VDD RC VSS rppd w=0.5u l=50u b=19
* 36 x 36 um, about 1.95 pF, so RC is about 1.0 us typical
xc RC VSS cap_cmim w=36u l=36u
.ends detector
