Haclamp vdd_pulse: 1 A, 100 ns into an unpowered VDD
.include ../cells/pad_diodes.spice
.include ../cells/detector.spice
.include ../cells/driver.spice
.include ../cells/clamp.spice
.include ../cells/tgate.spice
.include ../cells/level_up.spice
.include ../cells/level_down.spice
.include ../cells/haclamp.spice

* 55 V into 50 ohm gives at least 1 A while VDD stays under 5 V
vsrc src 0 pulse(0 55 10n 5n 5n 100n 1)
rsrc src VDD 50
vret VSS_CLAMP 0 0
vvddc VDDC 0 0
vforce FORCE 0 0
xdut PAD CORE VDD 0 VSS_CLAMP VDDC FORCE GATE_N haclamp

* one unit finger at VDS 0.1 V for the clamp threshold
vtd td 0 0.1
vtg tg 0 0
xtm td tg 0 0 sg13_hv_nmos w=100u l=0.5u ng=10

* The peak comes in the first half nanosecond of the edge, before GATE is up, so the step is
* held to 0.05 ns. At reltol 1e-3 and 0.2 ns the peak read 2.94 V at typical, against 3.00 V
* here and 3.01 V at reltol 1e-5 and 0.02 ns.
.options method=gear maxord=2 reltol=1e-4 abstol=1e-8 vntol=1e-4 gmin=1e-10
.control
set num_threads=1

* threshold: 100 nA times W/L
dc vtg 0 1.5 1m
meas dc vth_v when i(vtd)=-20u
set vth = "$&vth_v"

tran 0.01n 250n 0 0.05n uic
meas tran vdd_peak_v max v(vdd) from=0 to=250n
meas tran gate_min_v min v(xdut.gate) from=15n to=115n
meas tran pulse_current_a avg i(vret) from=20n to=110n
let rail_drop = v(vdd)-v(xdut.vdd_clamp)
meas tran rail_drop_v max rail_drop from=15n to=115n
let gate_margin = gate_min_v - $vth
echo "gate_margin_v = $&gate_margin"
.endc
.end
