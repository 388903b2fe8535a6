Haclamp block_level_down: status fall with the clamp gate at the sagged VDD
.include ../cells/level_down.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* GATE rises to the 1.2 V that the forced clamp leaves on VDD
vcore VDDC vssc {vddc}
vvssc vssc 0 0
vgate drive 0 pulse(0 {1.2 + 0} 20n 5n 5n 200n 400n)
rgate drive GATE 100
xdut VDDC vssc 0 GATE GATE_N level_down

* core logic input
xload sense GATE_N VDDC vssc sg13g2_inv_1

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.05n 150n
meas tran core_v find v(vddc) at=10n
let core_half = core_v/2
meas tran gate_rise_s when v(gate)=0.6 rise=1
meas tran status_fall_s when v(gate_n)=$&core_half fall=1
let status_fall_ns = (status_fall_s - gate_rise_s)*1e9
echo "status_fall_ns = $&status_fall_ns"
.endc
.end
