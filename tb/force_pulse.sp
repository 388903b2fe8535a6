Haclamp force_pulse: 1 A, 100 ns into a powered VDD inside a force window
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

* supply at the corner through 1 ohm
* The feed only sources current, as a regulator does. A feed that also sinks would take most of
* the pulse, and 1 ohm would then hold the peak under 5 V at every corner with no clamp at all.
.func sourced(current) {0.5*(current + sqrt(current*current + 1e-6))}
bfeed 0 FEED i=sourced(({vdd} - v(feed))/1)
vcore core_feed vssc {vddc}
rcore core_feed VDDC 1
vvssc vssc 0 0

* 55 V into 50 ohm on top of the supply, 1 A for 100 ns
vsrc src 0 pulse({vdd} {vdd + 55} 150n 5n 5n 100n 1)
rsrc src FEED 50

* clamp buses from the drawn layout
xbus_vdd FEED VDD Rparasitic r={rbus_vdd}
xbus_return VSS_CLAMP RETURN Rparasitic r={rbus_return}
vret RETURN 0 0

* core driver, FORCE raised 50 ns before the pulse
vstim stim 0 pwl(0 0 100n 0 101n {vddc})
xbuf FORCE stim VDDC vssc sg13g2_buf_1

* pad and core held low by a 1 kohm source on the board
* Through 100 kohm the schematic stopped in the N+ diode at typical.
rpad PAD 0 1k
rcore_pin CORE 0 1k
xdut PAD CORE VDD 0 VSS_CLAMP VDDC vssc FORCE GATE_N haclamp

* one unit finger at VDS 0.1 V for the clamp threshold
vtd td 0 0.1
vtg tg 0 0
xtm td tg 0 0 sg13_hv_nmos w=100u l=0.5u ng=10

* Hold the step to 0.1 ns as vdd_pulse does, because the peak comes early in the edge. The run
* stops 20 ns after the falling edge, once every figure is read.
* KLU factors the extracted cell's matrix in a fraction of the time that the default solver
* takes after gmin stepping, with the same figures.
.options klu method=gear maxord=2 reltol=1e-4 abstol=1e-8 vntol=1e-4 gmin=1e-10
.control
set num_threads=1

* threshold: 100 nA times W/L, interpolated between 10 mV points
dc vtg 0 1.5 10m
meas dc vth_v when i(vtd)=-20u
set vth = "$&vth_v"

tran 0.01n 280n 0 0.1n

* forced state just before the pulse
meas tran supply_v find v(feed) at=95n
meas tran force_hv_v find v(xdut.force_hv) at=148n
meas tran gate_forced_v find v(xdut.gate) at=148n
meas tran vdd_forced_v find v(feed) at=148n
meas tran rc_forced_v find v(xdut.rc) at=148n

* peak at the feed over the pulse, and the gate over its flat top
meas tran vdd_peak_v max v(feed) from=150n to=280n
meas tran gate_min_v min v(xdut.gate) from=155n to=255n
meas tran pulse_current_a avg i(vret) from=160n to=250n
let gate_margin = gate_min_v - $vth
echo "gate_margin_v = $&gate_margin"

* ripple over the flat top, where a driver that lets go of the gate rings with the clamp
meas tran vdd_top_max max v(feed) from=165n to=250n
meas tran vdd_top_min min v(feed) from=165n to=250n
meas tran gate_top_max max v(xdut.gate) from=165n to=250n
meas tran gate_top_min min v(xdut.gate) from=165n to=250n
let vdd_ripple_v = vdd_top_max - vdd_top_min
let gate_ripple_v = gate_top_max - gate_top_min
echo "vdd_ripple_v = $&vdd_ripple_v"
echo "gate_ripple_v = $&gate_ripple_v"
.endc
.end
