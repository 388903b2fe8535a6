Haclamp pad_pulse: 1 A, 100 ns into the pad with VDD floating
.include ../cells/pad_diodes.spice
.include ../cells/detector.spice
.include ../cells/driver.spice
.include ../cells/clamp.spice
.include ../cells/tgate.spice
.include ../cells/level_up.spice
.include ../cells/level_down.spice
.include ../cells/haclamp.spice

* 57 V into 50 ohm gives at least 1 A while the pad stays under 7 V
vsrc src 0 pulse(0 57 10n 5n 5n 100n 1)
rsrc src PAD 50

* leave VDD floating and load CORE
vret VSS_CLAMP 0 0
vvddc VDDC 0 0
vforce FORCE 0 0
ccore CORE 0 1p
xdut PAD CORE VDD 0 VSS_CLAMP VDDC FORCE GATE_N haclamp

* Starting from zero with uic and the vdd_pulse options, every corner ran without further help.
* A check at reltol 1e-4 and a 0.05 ns step limit moved pad_peak_v by under 1 mV.
.options method=gear maxord=2 reltol=1e-3 abstol=1e-8 vntol=1e-4 gmin=1e-10
.control
set num_threads=1

* save the pad diode currents
save all @d.xdut.xpad.xdn.d1[id] @d.xdut.xpad.xdn.d2[id] @d.xdut.xpad.xdn.d3[id]
+ @d.xdut.xpad.xdp.d1[id] @d.xdut.xpad.xdp.d2[id] @d.xdut.xpad.xdp.d3[id]

* run the pulse from zero
tran 0.05n 250n 0 0.2n uic
meas tran pad_peak_v max v(pad) from=0 to=250n
meas tran core_peak_v max v(core) from=0 to=250n

* share the flat-top current
* The N+ diode carries pad current in reverse, so its sum is subtracted.
let up_diode = @d.xdut.xpad.xdp.d1[id] + @d.xdut.xpad.xdp.d2[id] + @d.xdut.xpad.xdp.d3[id]
let down_diode = @d.xdut.xpad.xdn.d1[id] + @d.xdut.xpad.xdn.d2[id] + @d.xdut.xpad.xdn.d3[id]
let diode_current = up_diode - down_diode
let source_current = -i(vsrc)
meas tran pad_current_a avg source_current from=20n to=110n
meas tran diode_current_a avg diode_current from=20n to=110n
let share = diode_current_a/pad_current_a
echo "diode_share = $&share"

* find the worst gate oxide voltage
let pmos_oxide = max(abs(v(pad)), abs(v(core)))
let nmos_oxide = max(abs(v(vdd)-v(pad)), abs(v(vdd)-v(core)))
let oxide = max(pmos_oxide, nmos_oxide)
let oxide_peak = vecmax(oxide)
echo "oxide_peak_v = $&oxide_peak"
.endc
.end
