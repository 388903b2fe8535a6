* Haclamp analog I/O pad cell
* Ports carry the kit's pad-cell pin names: iovdd and iovss are the 3.3 V pad supply and its
* ground, vdd and vss the core supply and its ground, iovss_clamp the clamp's source return.
.subckt haclamp pad core iovdd iovss iovss_clamp vdd vss force gate_n

* pad protection (the variant's pads file) and signal path
xpad pad iovdd iovss pads
xtg pad core iovdd iovss tgate

* rail clamp
xdet iovdd RC iovss detector
xdrv iovdd iovss RC FORCE_HV GATE driver
xclamp iovdd GATE iovss_clamp iovss clamp

* force and status
xup vdd vss iovdd iovss force FORCE_HV FORCE_HV_B level_up
xdown vdd vss iovss GATE gate_n level_down

.ends haclamp
