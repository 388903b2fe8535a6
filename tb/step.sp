Haclamp step: 300 mV supply step with a 1 ns edge
.include ../cells/pad_diodes.spice
.include ../cells/pads_base.spice
.include ../cells/detector.spice
.include ../cells/driver.spice
.include ../cells/clamp.spice
.include ../cells/tgate.spice
.include ../cells/level_up.spice
.include ../cells/level_down.spice
.include ../cells/haclamp.spice

* settled at the nominal 3.3 V, then a 300 mV step standing in for digital switching
vsup sup 0 pwl(0 {3.3 + 0} 1u {3.3 + 0} 1.001u {3.6 + 0})
rsup sup FEED 1

* clamp buses from the drawn layout
xbus_vdd FEED VDD Rparasitic r={rbus_vdd}
xbus_return VSS_CLAMP RETURN Rparasitic r={rbus_return}
vret RETURN 0 0
vvddc VDDC vssc {vddc}
vvssc vssc 0 0
vforce FORCE vssc 0
* pad and core held low by the board
rpad PAD 0 100k
rcore CORE 0 100k
xdut PAD CORE VDD 0 VSS_CLAMP VDDC vssc FORCE GATE_N haclamp

* The charge tolerance is 1e-12 C, as in core_off: with the N+ diode on PAD in the extracted
* leaves the run stopped with a time step too small in it at slow, 3 ns into the step.
* KLU factors the extracted cell's matrix in a fraction of the time that the default solver
* takes after gmin stepping, with the same figures.
.options klu method=gear maxord=2 reltol=1e-4 abstol=1e-10 vntol=1e-5 gmin=1e-12 chgtol=1e-12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* start from the settled state, 3 us after the step
* A false trigger would hold the clamp for most of the detector's 1 us, so 3 us shows it. The
* step is held to 2 ns, with the edge's breakpoints resolving the 1 ns rise. Against a 0.5 ns
* limit and 5 us on the extracted whole cell the averaged figure moved by 0.5% and the gate
* peak by under 0.1 mV.
tran 0.1n 4u 0 2n
meas tran gate_peak_v max v(xdut.gate) from=1u to=4u
wrdata step.txt i(vret)
.endc
.end
