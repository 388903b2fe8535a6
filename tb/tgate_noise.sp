Haclamp tgate_noise: transmission gate noise at mid-rail, estimated from .noise
.include ../cells/pad_diodes.spice
.include ../cells/pads_base.spice
.include ../cells/detector.spice
.include ../cells/driver.spice
.include ../cells/clamp.spice
.include ../cells/tgate.spice
.include ../cells/level_up.spice
.include ../cells/level_down.spice
.include ../cells/haclamp.spice
.include bondpad.spice

* a quiet 50 ohm source at 1.65 V on PAD, CORE into 1 pF, VDD at the corner supply
vpad bias 0 dc 1.65 ac 1
rpad bias PAD 50
vvdd FEED 0 {vdd}
vvddc VDDC vssc {vddc}
vvssc vssc 0 0
vforce FORCE vssc 0
xbus_vdd FEED VDD Rparasitic r={rbus_vdd}
xbus_return VSS_CLAMP RETURN Rparasitic r={rbus_return}
vret RETURN 0 0
xdut PAD CORE VDD 0 VSS_CLAMP VDDC vssc FORCE GATE_N haclamp
ccore CORE 0 1p

* bond pad, outboard of the cell in the pad ring
cbondpad PAD 0 {cbondpad}

.options method=gear reltol=1e-4
.control
set num_threads=1

* noise density at CORE at 1 MHz
noise v(core) vpad lin 1 1meg 1meg
setplot noise1
let core_noise_nv = onoise_spectrum*1e9
echo "core_noise_nv_rthz = $&core_noise_nv"

.endc
.end
