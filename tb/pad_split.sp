Haclamp pad_split: share of the pad current in the pad diodes
.include ../cells/pad_diodes.spice
.include ../cells/detector.spice
.include ../cells/driver.spice
.include ../cells/clamp.spice
.include ../cells/tgate.spice
.include ../cells/level_up.spice
.include ../cells/level_down.spice
.include bondpad.spice

* same stress as pad_pulse, with its bond pad and counted pad path in series
vsrc src 0 pulse(0 250 10n 5n 5n 100n 1)
rsrc src BOND 50
cbondpad BOND 0 {cbondpad}
xpad_path BOND PAD Rparasitic r={rpad_vdd}
xbus_vdd FEED VDD Rparasitic r={rbus_vdd}
xbus_return VSS_CLAMP RETURN Rparasitic r={rbus_return}
vret RETURN 0 0
vvddc VDDC vssc 0
vvssc vssc 0 0
vforce FORCE vssc 0
ccore CORE 0 1p

* leaf blocks wired as in the top cell, with an ammeter on each PAD pin
* The extracted whole cell keeps no device names, so the split is read here from the
* leaf blocks' own pins. Top-level wire loads are left out.
vdiodes PAD PAD_DIODES 0
vgate PAD PAD_GATE 0
xpad PAD_DIODES VDD 0 pad_diodes
xtg PAD_GATE CORE VDD 0 tgate
xdet VDD RC 0 detector
xdrv VDD 0 RC FORCE_HV GATE driver
xclamp VDD GATE VSS_CLAMP 0 clamp
xup VDDC vssc VDD 0 FORCE FORCE_HV FORCE_HV_B level_up
xdown VDDC vssc 0 GATE GATE_N level_down

* KLU factors the extracted cell's matrix in a fraction of the time that the default solver
* takes after gmin stepping, with the same figures.
.options klu method=gear maxord=2 reltol=1e-4 abstol=1e-8 vntol=1e-4 gmin=1e-10
.control
set num_threads=1

* run the pulse from zero
tran 0.05n 250n 0 0.1n uic

* share the flat-top current
let source_current = -i(vsrc)
meas tran split_current_a avg source_current from=20n to=110n
meas tran diode_current_a avg i(vdiodes) from=20n to=110n
let share = diode_current_a/split_current_a
echo "diode_share = $&share"
.endc
.end
