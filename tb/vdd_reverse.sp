Haclamp vdd_reverse: 1 A, 100 ns out of VDD with VSS grounded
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

* pulse source at either amplitude of the variant
* The current leaves VDD through the clamp's drain junction and the pad diodes' substrate parts,
* so the two amplitudes bracket 1 A as the pad modes do, and the peak is read at 1.00 A.
.param amplitude_step=0
.param amplitude={reverse_amplitude_low + amplitude_step*(reverse_amplitude_high - reverse_amplitude_low)}
vsrc src 0 pulse(0 {-amplitude} 10n 5n 5n 100n 1)
rsrc src FEED 50

* clamp buses, read upstream at FEED as vdd_pulse reads them
xbus_vdd FEED VDD Rparasitic r={rbus_vdd}
xbus_return VSS_CLAMP RETURN Rparasitic r={rbus_return}
vret RETURN 0 0

* leave PAD floating on its bond pad and load CORE
cbondpad BOND 0 {cbondpad}
xpad_path BOND PAD Rparasitic r={rpad_vdd}
vvddc VDDC vssc 0
vvssc vssc 0 0
vforce FORCE vssc 0
ccore CORE 0 1p
xdut PAD CORE VDD 0 VSS_CLAMP VDDC vssc FORCE GATE_N haclamp

* Start from zero with uic and the pad mode options. Each run stops 1 ns into the fall, once the
* flat top has been read.
* KLU factors the extracted cell's matrix in a fraction of the time that the default solver
* takes after gmin stepping, with the same figures.
.options klu method=gear maxord=2 reltol=1e-4 abstol=1e-8 vntol=1e-4 gmin=1e-10
.control
set num_threads=1

* run the lower amplitude
echo "vdd_reverse: lower amplitude"
tran 0.05n 116n 0 0.1n uic
let vdd_voltage = -v(feed)
let source_current = i(vsrc)
meas tran vdd_reverse_low_v max vdd_voltage from=0 to=116n
meas tran reverse_current_low_a avg source_current from=20n to=110n
set current_low = "$&reverse_current_low_a"
set vdd_low = "$&vdd_reverse_low_v"

* run the higher amplitude
echo "vdd_reverse: higher amplitude"
alterparam amplitude_step=1
reset
tran 0.05n 116n 0 0.1n uic
let vdd_voltage = -v(feed)
let source_current = i(vsrc)
meas tran vdd_reverse_high_v max vdd_voltage from=0 to=116n
meas tran reverse_current_a avg source_current from=20n to=110n

* interpolate the peak to 1.00 A
let current_low = $current_low
let current_high = reverse_current_a
if current_low < 1 & current_high > 1
  let share = (1 - current_low) / (current_high - current_low)
  let vdd_reverse_peak_v = $vdd_low + share * (vdd_reverse_high_v - $vdd_low)
  echo "vdd_reverse_peak_v = $&vdd_reverse_peak_v"
else
  echo "Error: the two amplitudes deliver $&current_low A and $&current_high A, which do not bracket 1 A"
end
.endc
.end
