* Clamp gate status level shifter
.subckt level_down VDDC VSSC VSS GATE GATE_N
* thick oxide takes GATE up to VDD; NMOS strong enough to fall in 30 ns with GATE sagged near 1.2 V
* source on the core ground, body on the substrate
xn GATE_N GATE VSSC VSS sg13_hv_nmos w=4u l=0.45u
* PMOS only lifts a light core input, and stays off once GATE passes VDDC
xp GATE_N GATE VDDC VDDC sg13_hv_pmos w=2u l=0.4u
.ends level_down
