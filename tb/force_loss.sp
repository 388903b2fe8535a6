Haclamp force_loss: core supply lost in the middle of a force window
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

* supplies, VDDC falling to 0 V 40 ns into the window
vsupply supply 0 {3.3 + 0}
rsupply supply FEED 10
vcore core_feed vssc pwl(0 {vddc} 140n {vddc} 150n 0)
rcore core_feed VDDC 1
vvssc vssc 0 0

* clamp buses from the drawn layout
xbus_vdd FEED VDD Rparasitic r={rbus_vdd}
xbus_return VSS_CLAMP RETURN Rparasitic r={rbus_return}
vret RETURN 0 0

* core driver on the same core supply, FORCE raised at 100 ns and never released
vstim stim 0 pwl(0 0 100n 0 101n {vddc})
xbuf FORCE stim VDDC vssc sg13g2_buf_1

* pad and core held low by a 1 kohm source on the board
* Through 100 kohm the pad floated near 0.1 V at 125 C on the P+ diode's leakage, and the
* extracted whole cell stopped with a time step too small in the N+ diode; a 1 kohm source
* holds it.
* With both pins open the extracted whole cell stopped at its first time point at fast.
rpad PAD 0 1k
rcore_pin CORE 0 1k
xdut PAD CORE VDD 0 VSS_CLAMP VDDC vssc FORCE GATE_N haclamp

* Run at reltol 1e-4 with the step held to 1 ns and a charge tolerance of 1e-12 C. At reltol
* 1e-3 the extracted whole cell stopped with a time step too small in a diode at the clamp
* release at slow, and a 0.1 ns step did not help. Held to 0.2 ns the 10 us run took 3.6 minutes
* a corner; at 1 ns the clamp's off time moved by at most 1.2 ns and the settled current by
* under 1% on the extracted cells, and without the charge tolerance the base cell stopped in the
* P+ pad diode at slow_cold.
.options method=gear maxord=2 reltol=1e-4 abstol=1e-8 vntol=1e-4 gmin=1e-10 chgtol=1e-12
.control
set num_threads=1
tran 0.1n 10u 0 1n

* time from FORCE rising to the clamp current falling under 1 mA for good
meas tran core_v find v(vddc) at=50n
let core_half = core_v/2
meas tran force_rise_s when v(force)=$&core_half rise=1
meas tran clamp_peak_a max i(vret) from=100n to=5u
meas tran clamp_off_s when i(vret)=1m fall=last
let clamp_off_ns = (clamp_off_s - force_rise_s)*1e9
echo "clamp_off_ns = $&clamp_off_ns"

* VDD current once the keepers have pulled the shifter low
* With VDDC gone the pair holds FORCE_HV at VDD until its leakage lets go, and the keeper then
* discharges the one-shot's delay capacitor as well. At slow on the schematic FORCE_HV reached
* 0.44 V only 8 us after FORCE rose, and the one-shot input inverter drew 19 uA at 4 us, so the
* current is read from 9 to 10 us.
let supply_current = -i(vsupply)*1e6
meas tran settled_vdd_current_ua avg supply_current from=9u to=10u
meas tran settled_force_hv_v find v(xdut.force_hv) at=9u
.endc
.end
