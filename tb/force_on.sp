Haclamp force_on: forced clamp current with VDD fed at 3.3 V through 10 ohm
.include ../cells/pad_diodes.spice
.include ../cells/detector.spice
.include ../cells/driver.spice
.include ../cells/clamp.spice
.include ../cells/tgate.spice
.include ../cells/level_up.spice
.include ../cells/level_down.spice
.include ../cells/haclamp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vsupply supply 0 {3.3 + 0}
rsupply supply FEED 10
vcore core_feed vssc {vddc}
rcore core_feed VDDC 1
vvssc vssc 0 0
* clamp buses from the drawn layout
xbus_vdd FEED VDD Rparasitic r={rbus_vdd}
xbus_return VSS_CLAMP RETURN Rparasitic r={rbus_return}
vret RETURN 0 0

* core driver, FORCE held for 1 us so that the one-shot ends the window
vstim stim 0 pulse(0 {vddc} 100n 1n 1n 1u 10u)
xbuf FORCE stim VDDC vssc sg13g2_buf_1

* pad and core held low by the board
* With both pins open the extracted whole cell stopped at its first time point at fast.
rpad PAD 0 100k
rcore_pin CORE 0 100k
xdut PAD CORE VDD 0 VSS_CLAMP VDDC vssc FORCE GATE_N haclamp

* Limit the step to 0.5 ns because at the fast corner the release stopped with "timestep too
* small" in the pad diode with no limit, when PAD was still open. Against 0.2 ns the figures
* moved by under 0.2 ns and 0.1 mA at fast and slow_cold. The run stops 0.5 us after the
* longest window.
.options method=gear maxord=2 reltol=1e-3 abstol=1e-8 vntol=1e-4 gmin=1e-10
.control
set num_threads=1
tran 0.1n 1u 0 0.5n

* check the settled state before FORCE
meas tran force_hv_start_v find v(xdut.force_hv) at=50n
meas tran gate_n_start_v find v(gate_n) at=50n
meas tran core_v find v(vddc) at=50n

* sample 60 ns after FORCE rises
let core_half = core_v/2
meas tran force_rise_s when v(force)=$&core_half rise=1
let sample_time = force_rise_s + 60n
meas tran clamp_current_a find i(vret) at=$&sample_time
meas tran vdd_sample_v find v(feed) at=$&sample_time
meas tran gate_sample_v find v(xdut.gate) at=$&sample_time
let clamp_current_ma = clamp_current_a*1000
let vdd_sag_v = 3.3 - vdd_sample_v
echo "clamp_current_ma = $&clamp_current_ma"
echo "vdd_sag_v = $&vdd_sag_v"

* window at half the sampled GATE, to its last fall so that a restart lengthens it
let gate_half = gate_sample_v/2
meas tran gate_rise_s when v(xdut.gate)=$&gate_half rise=1
meas tran gate_fall_s when v(xdut.gate)=$&gate_half fall=last
let force_window_ns = (gate_fall_s - gate_rise_s)*1e9
echo "force_window_ns = $&force_window_ns"

* status delay, FORCE to GATE_N at half of VDDC
meas tran gate_n_fall_s when v(gate_n)=$&core_half fall=1
let status_delay_ns = (gate_n_fall_s - force_rise_s)*1e9
echo "status_delay_ns = $&status_delay_ns"
.endc
.end
