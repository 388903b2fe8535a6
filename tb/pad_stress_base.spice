* Pad stress amplitudes, base variant
* Each mode's 50 ohm source runs at a low and a high amplitude, and the pad benches interpolate
* between them to 1.00 A delivered. The kit's antenna diodes hold the pad at hundreds of volts,
* so these amplitudes are far apart. Currents are flat-top averages on the extracted whole cell
* at the four corners unless stated.

* PS, into PAD with VSS grounded: 0.52 to 0.89 A and 1.19 to 1.96 A over the schematic and the
* extracted netlists at every corner
.param ps_amplitude_low = 140
.param ps_amplitude_high = 300

* NS, out of PAD with VSS grounded: 0.56 to 0.63 A and 1.49 to 1.59 A
.param ns_amplitude_low = 140
.param ns_amplitude_high = 300

* PD, into PAD with VDD grounded: 0.83 to 0.87 A and 1.83 to 1.91 A
.param pd_amplitude_low = 140
.param pd_amplitude_high = 300

* ND, out of PAD with VDD grounded: 0.56 to 0.63 A and 1.50 to 1.60 A
.param nd_amplitude_low = 140
.param nd_amplitude_high = 300

* out of VDD with VSS grounded: 0.955 to 0.957 A and 1.150 to 1.152 A
.param reverse_amplitude_low = 50
.param reverse_amplitude_high = 60
