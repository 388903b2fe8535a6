Haclamp vdd_pulse: 1 A, 100 ns into an unpowered VDD
.include ../cells/pad_diodes.spice
.include ../cells/pads_base.spice
.include ../cells/detector.spice
.include ../cells/driver.spice
.include ../cells/clamp.spice
.include ../cells/tgate.spice
.include ../cells/level_up.spice
.include ../cells/level_down.spice
.include ../cells/haclamp.spice

* 55 V into 50 ohm gives at least 1 A while VDD stays under 5 V
vsrc src 0 pulse(0 55 10n 5n 5n 100n 1)
rsrc src FEED 50

* clamp buses from the drawn layout, outside the cell because extraction is capacitance only
xbus_vdd FEED VDD Rparasitic r={rbus_vdd}
xbus_return VSS_CLAMP RETURN Rparasitic r={rbus_return}
vret RETURN 0 0
* both buses in series under 1 A, which reads their resistance at the corner temperature
xbus_count COUNT 0 Rparasitic r={rbus_vdd + rbus_return}
icount 0 COUNT 1
vvddc VDDC vssc 0
vvssc vssc 0 0
vforce FORCE vssc 0
xdut PAD CORE VDD 0 VSS_CLAMP VDDC vssc FORCE GATE_N haclamp

* one unit finger at VDS 0.1 V for the clamp threshold
vtd td 0 0.1
vtg tg 0 0
xtm td tg 0 0 sg13_hv_nmos w=100u l=0.5u ng=10

* The peak comes in the first half nanosecond of the edge, before GATE is up, so the step is
* held to 0.1 ns. On the extracted whole cell at typical the peak read 3.029 V here, 3.026 V
* at 0.05 ns and 3.035 V at 0.2 ns. At reltol 1e-3 and 0.2 ns it read 2.94 V, too low.
* The run stops 20 ns after the falling edge, once every figure is read.
* KLU factors the extracted cell's matrix in a fraction of the time that the default solver
* takes after gmin stepping, with the same figures.
.options klu method=gear maxord=2 reltol=1e-4 abstol=1e-8 vntol=1e-4 gmin=1e-10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* threshold: 100 nA times W/L, interpolated between 10 mV points
dc vtg 0 1.5 10m
meas dc vth_v when i(vtd)=-20u
set vth = "$&vth_v"

tran 0.01n 140n 0 0.1n uic
meas tran vdd_peak_v max v(feed) from=0 to=140n
meas tran gate_min_v min v(xdut.gate) from=15n to=115n
meas tran pulse_current_a avg i(vret) from=20n to=110n
let gate_margin = gate_min_v - $vth
echo "gate_margin_v = $&gate_margin"

* compare the drop across both buses with the counted resistance
let bus_drop = v(feed) - v(vdd) + v(vss_clamp)
meas tran bus_drop_v avg bus_drop from=20n to=110n
meas tran bus_resistance_ohm avg v(count) from=20n to=110n
let bus_drop_error = 100*abs(bus_drop_v/(bus_resistance_ohm*pulse_current_a) - 1)
echo "bus_drop_error_pct = $&bus_drop_error"

* keep the waveform for the datasheet plot
wrdata vdd_pulse.txt v(feed) v(xdut.gate) i(vret)
.endc
.end
