Haclamp block_level_up: force bit flip with the one-shot's input as load
.include ../cells/level_up.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsup VDD 0 {vdd}
vcore VDDC vssc {vddc}
vvssc vssc 0 0

* core driver
vstim stim 0 pulse(0 {vddc} 100n 1n 1n 100n 400n)
xbuf FORCE stim VDDC vssc sg13g2_buf_1
xdut VDDC vssc VDD 0 FORCE FORCE_HV FORCE_HV_B level_up

* one-shot input inverter of the driver
xloadn load FORCE_HV 0 0 sg13_hv_nmos w=1u l=0.45u
xloadp load FORCE_HV VDD VDD sg13_hv_pmos w=8u l=0.4u

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.05n 300n 0 0.2n
meas tran core_v find v(vddc) at=50n
meas tran supply_v find v(vdd) at=50n
let core_half = core_v/2
let supply_half = supply_v/2
meas tran force_rise_s when v(force)=$&core_half rise=1
meas tran shifted_rise_s when v(force_hv)=$&supply_half rise=1
meas tran force_fall_s when v(force)=$&core_half fall=1
meas tran shifted_fall_s when v(force_hv)=$&supply_half fall=1
let flip_rise_ns = (shifted_rise_s - force_rise_s)*1e9
let flip_fall_ns = (shifted_fall_s - force_fall_s)*1e9
let flip_ns = max(flip_rise_ns, flip_fall_ns)
echo "flip_rise_ns = $&flip_rise_ns"
echo "flip_fall_ns = $&flip_fall_ns"
echo "flip_ns = $&flip_ns"
.endc
.end
