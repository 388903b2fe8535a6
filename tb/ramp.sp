Haclamp ramp: 100 us power-on ramp to 3.6 V from both shifter states
.include ../cells/pad_diodes.spice
.include ../cells/pads_base.spice
.include ../cells/detector.spice
.include ../cells/driver.spice
.include ../cells/clamp.spice
.include ../cells/tgate.spice
.include ../cells/level_up.spice
.include ../cells/level_down.spice
.include ../cells/haclamp.spice

* ramp to the highest supply of the specification, then hold
vsup sup 0 pwl(0 0 100u {3.6 + 0} 150u {3.6 + 0})
rsup sup FEED 1

* clamp buses from the drawn layout
xbus_vdd FEED VDD Rparasitic r={rbus_vdd}
xbus_return VSS_CLAMP RETURN Rparasitic r={rbus_return}
vret RETURN 0 0
vvddc VDDC vssc 0
vvssc vssc 0 0
vforce FORCE vssc 0
* pad and core held low by a 1 kohm source on the board
* Through 100 kohm the pad floated near 0.1 V at 125 C on the P+ diode's leakage, and the
* extracted whole cell stopped with a time step too small in the N+ diode; a 1 kohm source
* holds it.
rpad PAD 0 1k
rcore CORE 0 1k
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

* The charge tolerance is 1e-12 C, as in core_off: without it one mismatch sample of the base
* cell stopped with a time step too small in the P+ pad diode 14 us after the high preset let go.
* KLU factors the extracted cell's matrix in a fraction of the time that the default solver
* takes after gmin stepping, with the same figures.
.options klu method=gear maxord=2 reltol=1e-3 abstol=1e-10 vntol=1e-5 gmin=1e-12 chgtol=1e-12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Hold the step to 200 ns. A trigger would hold the clamp for hundreds of nanoseconds. On the
* extracted whole cell the excess read 0.058 and 0.075 uA at typical and slow, against 0.053 and
* 0.076 uA with a 20 ns limit.

* power up pulled low
alterparam preset=-1
reset
tran 10n 150u 0 200n uic
meas tran preset_low_force_hv_v find v(xdut.force_hv) at=29u
meas tran preset_low_force_hv_b_v find v(xdut.force_hv_b) at=29u
meas tran ramp_low_force_hv_v find v(xdut.force_hv) at=100u
meas tran ramp_low_force_hv_b_v find v(xdut.force_hv_b) at=100u
wrdata ramp_low.txt i(vret)

* power up pulled high
alterparam preset=1
reset
tran 10n 150u 0 200n uic
meas tran preset_high_force_hv_v find v(xdut.force_hv) at=29u
meas tran preset_high_force_hv_b_v find v(xdut.force_hv_b) at=29u
meas tran ramp_high_force_hv_v find v(xdut.force_hv) at=100u
meas tran ramp_high_force_hv_b_v find v(xdut.force_hv_b) at=100u
wrdata ramp_high.txt i(vret)
.endc
.end
