Haclamp core_off: VDD current with the core supply off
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

* case settings
* The ramp cases keep VDDC at 0. The drop cases bring VDDC up in 1 us and VDD in 10 us, with
* FORCE low or high from the start, and drop VDDC at 20 us with VDD held.
.param ramp_time=100u core_on=0 force_high=0 drop_time=20u

* supplies
vsup sup 0 pwl(0 0 {ramp_time} {vdd})
rsup sup FEED 1
vcore core_feed vssc pwl(0 0 1u {core_on*vddc} {drop_time} {core_on*vddc} {drop_time + 10n} 0)
rcore core_feed VDDC 1
vvssc vssc 0 0

* clamp buses from the drawn layout
xbus_vdd FEED VDD Rparasitic r={rbus_vdd}
xbus_return VSS_CLAMP RETURN Rparasitic r={rbus_return}
vret RETURN 0 0

* core driver on the core supply
* A high FORCE is set before VDD ramps, so FORCE_HV rises with VDD and the one-shot fires only
* weakly near 1 V of VDD, with at most about 50 mA in the clamp. A FORCE edge with VDD up drives
* up to 0.86 A through the 1 ohm feed, and that run stopped in the pad diode at the fast corner.
vstim stim 0 {force_high*vddc}
xbuf FORCE stim VDDC vssc sg13g2_buf_1

* pad and core held low by a 1 kohm source on the board
* Through 100 kohm the pad floated near 0.1 V at 125 C on the P+ diode's leakage, and the
* extracted whole cell stopped with a time step too small in the N+ diode; a 1 kohm source
* holds it.
rpad PAD 0 1k
rcore_pin CORE 0 1k
xdut PAD CORE VDD 0 VSS_CLAMP VDDC vssc FORCE GATE_N haclamp

* shifter preset
* With VDDC at 0 both pull-downs are off, so a small current into one side of the pair during
* the first 30 us (VDD below 1.1 V) decides its state, and is then released. The other side is
* pulled down as well, because the keepers hold FORCE_HV_B up against a push on FORCE_HV alone.
* The pull-down fades to zero near 0 V, so that it never forward-biases the node's junctions.
.param preset=0
venvelope envelope 0 pwl(0 0 1u 1 30u 1 31u 0)
ihigh 0 xdut.force_hv pwl(0 0 1u {max(preset, 0) * 1u} 30u {max(preset, 0) * 1u} 31u 0)
ilow 0 xdut.force_hv_b pwl(0 0 1u {max(-preset, 0) * 1u} 30u {max(-preset, 0) * 1u} 31u 0)
bhigh_b xdut.force_hv_b 0 i = {max(preset, 0) * 1u} * v(envelope) * tanh(max(v(xdut.force_hv_b), 0) / 0.05)
blow xdut.force_hv 0 i = {max(-preset, 0) * 1u} * v(envelope) * tanh(max(v(xdut.force_hv), 0) / 0.05)

* Run at reltol 1e-4 with abstol 1e-10 and a charge tolerance of 1e-12 C. At reltol 1e-3 the
* extracted wide cell stopped with a time step too small in the P+ pad diode at typical, 5.9 us
* after VDDC dropped with FORCE high, and at reltol 1e-4 with the default charge tolerance the
* base cell stopped the same way at fast and slow_cold. At abstol 1e-12 the seven-stripe P+ diode
* stopped mid-ramp. 0.1 nA still resolves a current held to 1 uA.
* The drop cases hold the step to 100 ns, because with FORCE high the extracted esd cell stopped
* with a time step too small in a diodevdd_4kv at fast, 2.4 us in, at 200 ns.
* KLU factors the extracted cell's matrix in a fraction of the time that the default solver
* takes after gmin stepping, with the same figures.
.options klu method=gear maxord=2 reltol=1e-4 abstol=1e-10 vntol=1e-5 gmin=1e-12 chgtol=1e-12
.control
set num_threads=1
save i(vsup) v(xdut.force_hv) v(xdut.force_hv_b)

* a, VDD ramp from the low preset
alterparam preset=-1
reset
tran 10n 120u 0 200n uic
let supply_current = -i(vsup)*1e6
meas tran ramp_low_current_ua avg supply_current from=110u to=120u
meas tran preset_low_force_hv_b_v find v(xdut.force_hv_b) at=29u
meas tran ramp_low_force_hv_v find v(xdut.force_hv) at=120u
set ramp_low = $&ramp_low_current_ua

* b, VDD ramp from the high preset
alterparam preset=1
reset
tran 10n 120u 0 200n uic
let supply_current = -i(vsup)*1e6
meas tran ramp_high_current_ua avg supply_current from=110u to=120u
meas tran preset_high_force_hv_v find v(xdut.force_hv) at=29u
meas tran preset_high_force_hv_b_v find v(xdut.force_hv_b) at=29u
meas tran ramp_high_force_hv_v find v(xdut.force_hv) at=120u
set ramp_high = $&ramp_high_current_ua

* c, VDDC dropped with FORCE low
* After a drop from FORCE high the keepers need up to about 20 us at the slow corner to pull
* the shifter low, so both drop cases read the current 20 to 30 us after the drop.
alterparam preset=0
alterparam ramp_time=10u
alterparam core_on=1
reset
tran 10n 50u 0 100n uic
let supply_current = -i(vsup)*1e6
meas tran drop_low_current_ua avg supply_current from=40u to=50u
meas tran drop_low_force_hv_v find v(xdut.force_hv) at=50u
set drop_low = $&drop_low_current_ua

* d, VDDC dropped with FORCE high
alterparam force_high=1
reset
tran 10n 50u 0 100n uic
let supply_current = -i(vsup)*1e6
meas tran drop_high_current_ua avg supply_current from=40u to=50u
meas tran drop_high_force_hv_v find v(xdut.force_hv) at=50u
set drop_high = $&drop_high_current_ua

* worst case as a magnitude
compose currents values $ramp_low $ramp_high $drop_low $drop_high
let worst = vecmax(abs(currents))
echo "core_off_current_ua = $&worst"
.endc
.end
