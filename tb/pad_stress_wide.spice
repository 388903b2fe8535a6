* Pad stress amplitudes, wide variant
* The amplitudes are base's. At slow the extracted wide cell delivered the same currents as
* base's to three digits in every mode (NS 0.625 and 1.592 A, PD 0.833 and 1.835 A, ND 0.628
* and 1.600 A, reverse 0.956 and 1.151 A), because the wider ring spacing changes only the
* extracted capacitance.

* PS, NS, PD and ND
.param ps_amplitude_low = 140
.param ps_amplitude_high = 300
.param ns_amplitude_low = 140
.param ns_amplitude_high = 300
.param pd_amplitude_low = 140
.param pd_amplitude_high = 300
.param nd_amplitude_low = 140
.param nd_amplitude_high = 300

* out of VDD with VSS grounded
.param reverse_amplitude_low = 50
.param reverse_amplitude_high = 60
