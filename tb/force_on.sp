Haclamp force_on: forced clamp current and window with VDD fed through 10 ohm and through 1 ohm
.include ../cells/pad_diodes.spice
.include ../cells/pads_base.spice
.include ../cells/detector.spice
.include ../cells/driver.spice
.include ../cells/clamp.spice
.include ../cells/tgate.spice
.include ../cells/level_up.spice
.include ../cells/level_down.spice
.include ../cells/haclamp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, 3.3 V through 10 ohm for the sagging feed and the corner supply through 1 ohm for the stiff one
vsupply supply 0 {3.3 + 0}
rsupply supply FEED 10
vstiff stiff 0 {vdd}
rstiff stiff FEED_STIFF 1
vcore core_feed vssc {vddc}
rcore core_feed VDDC 1
vvssc vssc 0 0
* clamp buses from the drawn layout
xbus_vdd FEED VDD Rparasitic r={rbus_vdd}
xbus_return VSS_CLAMP RETURN Rparasitic r={rbus_return}
vret RETURN 0 0
xbus_vdd_stiff FEED_STIFF VDD_STIFF Rparasitic r={rbus_vdd}
xbus_return_stiff VSS_CLAMP_STIFF RETURN_STIFF Rparasitic r={rbus_return}
vret_stiff RETURN_STIFF 0 0

* core driver, FORCE held for 1 us so that the one-shot ends the window
vstim stim 0 pulse(0 {vddc} 100n 1n 1n 1u 10u)
xbuf FORCE stim VDDC vssc sg13g2_buf_1

* pad and core held low by a 1 kohm source on the board
* With both pins open the extracted whole cell stopped at its first time point at fast, and
* through 100 kohm the schematic stopped in the N+ diode at typical during the window.
rpad PAD 0 1k
rcore_pin CORE 0 1k
xdut PAD CORE VDD 0 VSS_CLAMP VDDC vssc FORCE GATE_N haclamp
rpad_stiff PAD_STIFF 0 1k
rcore_stiff CORE_STIFF 0 1k
xstiff PAD_STIFF CORE_STIFF VDD_STIFF 0 VSS_CLAMP_STIFF VDDC vssc FORCE GATE_N_STIFF haclamp

* Limit the step to 0.2 ns. With 0.5 ns the extracted whole cell stopped with a time step too
* small in a P+ pad diode 2.7 ns after FORCE rose at fast, and with no limit the release stopped
* in the pad diode while PAD was still open. The figures at fast moved by under 0.01 mA and 0.1 ns
* between 0.2 ns and a 0.5 ns limit with reltol 1e-4. The charge tolerance of 1e-12 C keeps the
* extracted wide cell past the release at slow, where the P+ pad diode stopped the run with the
* default. The run stops 0.5 us after the longest window. The operating point may take 1000
* iterations, after which ngspice's dynamic gmin and source stepping find it for every variant and
* corner of the present drawing, the planted force resistor short included (28 operating points
* run). 100 spice3 gmin steps failed on seven of them, KLU on the models configuration and esd at
* fast, and which method holds moves with the netlist.
.options method=gear maxord=2 reltol=1e-3 abstol=1e-8 vntol=1e-4 gmin=1e-10 chgtol=1e-12 itl1=1000
.control
set num_threads=1
tran 0.1n 1u 0 0.2n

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
meas tran stiff_current_a find i(vret_stiff) at=$&sample_time
meas tran stiff_gate_v find v(xstiff.gate) at=$&sample_time
let clamp_current_ma = clamp_current_a*1000
let stiff_current_ma = stiff_current_a*1000
let vdd_sag_v = 3.3 - vdd_sample_v
echo "clamp_current_ma = $&clamp_current_ma"
echo "stiff_current_ma = $&stiff_current_ma"
echo "vdd_sag_v = $&vdd_sag_v"
echo "gate_sample_v = $&gate_sample_v"
echo "stiff_gate_v = $&stiff_gate_v"

* largest clamp current over the window, where the gate settles after the sample
meas tran stiff_peak_a max i(vret_stiff) from=$&force_rise_s to=1u
let stiff_peak_ma = stiff_peak_a*1000
echo "stiff_peak_ma = $&stiff_peak_ma"

* window at half the sampled GATE, to its last fall so that a restart lengthens it
let gate_half = gate_sample_v/2
meas tran gate_rise_s when v(xdut.gate)=$&gate_half rise=1
meas tran gate_fall_s when v(xdut.gate)=$&gate_half fall=last
let force_window_ns = (gate_fall_s - gate_rise_s)*1e9
echo "force_window_ns = $&force_window_ns"
let stiff_half = stiff_gate_v/2
meas tran stiff_rise_s when v(xstiff.gate)=$&stiff_half rise=1
meas tran stiff_fall_s when v(xstiff.gate)=$&stiff_half fall=last
let stiff_window_ns = (stiff_fall_s - stiff_rise_s)*1e9
echo "stiff_window_ns = $&stiff_window_ns"

* GATE after the window, where a second window from the release step would show
let after_s = gate_fall_s + 20n
let stiff_after_s = stiff_fall_s + 20n
meas tran release_gate_v max v(xdut.gate) from=$&after_s to=1u
meas tran stiff_release_gate_v max v(xstiff.gate) from=$&stiff_after_s to=1u
meas tran release_vdd_v max v(feed) from=$&gate_fall_s to=1u
meas tran release_rc_v find v(xdut.rc) at=$&gate_fall_s
let release_step_v = release_vdd_v - release_rc_v
let release_gate_max_v = max(release_gate_v, stiff_release_gate_v)
echo "release_gate_max_v = $&release_gate_max_v"
echo "release_step_v = $&release_step_v"

* status delay, FORCE to GATE_N at half of VDDC
meas tran gate_n_fall_s when v(gate_n)=$&core_half fall=1
let status_delay_ns = (gate_n_fall_s - force_rise_s)*1e9
echo "status_delay_ns = $&status_delay_ns"
.endc
.end
