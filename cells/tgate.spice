* Pad-to-core transmission gate
.subckt tgate PAD CORE VDD VSS

* Keep one instance per device type, exactly as drawn. PSP linearizes junction current
* above IMAX per instance, so extra instances would change the pad pulse figures.
* 5 fingers of 1 um, sized with the PMOS to stay within 0.06 pF at PAD
xn PAD VDD CORE VSS sg13_hv_nmos w=5u l=0.45u ng=5
* three times the NMOS to level the on-resistance peaks near 1.4 V and 2.2 V
xp PAD VSS CORE VDD sg13_hv_pmos w=15u l=0.4u ng=10
.ends tgate
