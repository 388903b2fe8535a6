* Transient detector
.subckt detector VDD RC VSS
* 20 segments of 48.5 um at 0.5 um width, about 500 kohm at 260 ohm/sq
* 50 um segments put RC at 1.27 us at the slow corner, over its 1.25 us budget.
xr VDD RC VSS rppd w=0.5u l=48.5u b=19
* 36 x 36 um, about 1.95 pF, so RC is about 1.0 us typical
xc RC VSS cap_cmim w=36u l=36u
.ends detector
