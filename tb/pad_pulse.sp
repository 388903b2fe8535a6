Haclamp pad_pulse: 1 A, 100 ns into the pad with VDD floating
.include ../cells/pad_diodes.spice
.include ../cells/detector.spice
.include ../cells/driver.spice
.include ../cells/clamp.spice
.include ../cells/tgate.spice
.include ../cells/level_up.spice
.include ../cells/level_down.spice
.include ../cells/haclamp.spice

* The kit's antenna diodes carry an area-scaled series resistance, so the pad rises to
* hundreds of volts at 1 A in this model. The source is set for at least 1 A at every corner.
vsrc src 0 pulse(0 250 10n 5n 5n 100n 1)
rsrc src PAD 50

* leave VDD floating and load CORE
xbus_vdd FEED VDD Rparasitic r={rbus_vdd}
xbus_return VSS_CLAMP RETURN Rparasitic r={rbus_return}
vret RETURN 0 0
vvddc VDDC 0 0
vforce FORCE 0 0
ccore CORE 0 1p
xdut PAD CORE VDD 0 VSS_CLAMP VDDC FORCE GATE_N haclamp

* Start from zero with uic and the vdd_pulse options. The step is held to 0.1 ns, because ss
* transistors with bcs passives stopped in the N+ diode's perimeter part with a time step too
* small, and reltol is 1e-4, because the extracted striped P+ diode stopped at the start of the
* edge at slow_cold with 1e-3.
.options method=gear maxord=2 reltol=1e-4 abstol=1e-8 vntol=1e-4 gmin=1e-10
.control
set num_threads=1

* run the pulse from zero
tran 0.05n 250n 0 0.1n uic
meas tran pad_peak_v max v(pad) from=0 to=250n
meas tran core_peak_v max v(core) from=0 to=250n

* current delivered over the flat top
let source_current = -i(vsrc)
meas tran pad_current_a avg source_current from=20n to=110n

* find the worst gate oxide voltage
let pmos_oxide = max(abs(v(pad)), abs(v(core)))
let nmos_oxide = max(abs(v(vdd)-v(pad)), abs(v(vdd)-v(core)))
let oxide = max(pmos_oxide, nmos_oxide)
let oxide_peak = vecmax(oxide)
echo "oxide_peak_v = $&oxide_peak"
.endc
.end
