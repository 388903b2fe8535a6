* Pad stress amplitudes, esd variant
* Each mode's 50 ohm source runs at a low and a high amplitude, and the pad benches interpolate
* between them to 1.00 A delivered. At 50 V the source delivers less than 1 A whatever the pad
* does, and at 62 V more while the pad stays under 12 V. Currents are flat-top averages on the
* schematic at the four corners.

* PS, into PAD with VSS grounded: 0.89 to 0.91 A and 1.12 to 1.14 A
.param ps_amplitude_low = 50
.param ps_amplitude_high = 62

* NS, out of PAD with VSS grounded: 0.959 to 0.960 A and 1.194 to 1.195 A
.param ns_amplitude_low = 50
.param ns_amplitude_high = 62

* PD, into PAD with VDD grounded: 0.950 A and 1.183 A at every corner
.param pd_amplitude_low = 50
.param pd_amplitude_high = 62

* ND, out of PAD with VDD grounded: 0.90 to 0.91 A and 1.12 to 1.14 A
.param nd_amplitude_low = 50
.param nd_amplitude_high = 62

* out of VDD with VSS grounded: 0.982 to 0.986 A and 1.182 to 1.186 A
.param reverse_amplitude_low = 50
.param reverse_amplitude_high = 60
