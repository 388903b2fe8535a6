Haclamp standby: supply current with the clamp idle
.include ../cells/pad_diodes.spice
.include ../cells/pads_base.spice
.include ../cells/detector.spice
.include ../cells/driver.spice
.include ../cells/clamp.spice
.include ../cells/tgate.spice
.include ../cells/level_up.spice
.include ../cells/level_down.spice
.include ../cells/haclamp.spice

vsup sup 0 {vdd}
rsup sup FEED 1
vcore supc vssc {vddc}
rsupc supc VDDC 1
vvssc vssc 0 0
* clamp buses from the drawn layout
xbus_vdd FEED VDD Rparasitic r={rbus_vdd}
xbus_return VSS_CLAMP RETURN Rparasitic r={rbus_return}
vret RETURN 0 0
* FORCE low for the standby rows, then held high for the keepers' current
.param force_high=0
vforce FORCE vssc {force_high * vddc}
* pad and core held low by the board
rpad PAD 0 100k
rcore CORE 0 100k
xdut PAD CORE VDD 0 VSS_CLAMP VDDC vssc FORCE GATE_N haclamp

.options method=gear maxord=2 reltol=1e-4 abstol=1e-13 vntol=1e-6 gmin=1e-13
.control
set num_threads=1

* take the idle current from a transient, never from the operating point
tran 10n 50u 0 100n
let vdd_current = -i(vsup)*1e6
let core_current = -i(vcore)*1e6
let clamp_current = i(vret)*1e6
meas tran vdd_current_ua avg vdd_current from=40u to=50u
meas tran core_current_ua avg core_current from=40u to=50u
meas tran clamp_leakage_ua avg clamp_current from=40u to=50u
let total = vdd_current_ua + core_current_ua
echo "supply_current_ua = $&total"

* hold FORCE high
* The operating point starts past the force window, so the clamp is off and the VDD current
* is the level shifter's, both keepers conducting, and the leakage.
alterparam force_high=1
reset
tran 10n 50u 0 100n
let vdd_current = -i(vsup)*1e6
meas tran force_high_vdd_current_ua avg vdd_current from=40u to=50u
.endc
.end
