Haclamp pad_nd: 1 A, 100 ns out of the pad with VDD grounded and VSS floating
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
.include hbm_tester.spice
.include ring_return.spice

* pulse source at either amplitude of the variant, and the HBM tester
* The stimulus not in use is cut off by 1 Tohm, so that it does not load the pad.
.param amplitude_step=0 hbm=0
.param amplitude={nd_amplitude_low + amplitude_step*(nd_amplitude_high - nd_amplitude_low)}
vsrc src 0 pulse(0 {-amplitude} 10n 5n 5n 100n 1)
rsrc src BOND {hbm ? 1e12 : 50}
chbm tester 0 {hbm_farads} ic={-hbm*hbm_charge}
rhbm tester coil {hbm ? hbm_ohms : 1e12}
lhbm coil BOND {hbm_henries}

* bond pad and the counted pad path
* The current runs from VDD through the clamp, its return bus and the ring into VSS, and leaves
* through the N+ diode. Only the diode's counted metal lies outside the ports, so it goes in
* series with the source, and the pad is read at BOND.
cbondpad BOND VSS {cbondpad}
xpad_path BOND PAD Rparasitic r={rpad_vss}

* ground VDD through its bus, leave VSS floating and load CORE
* VSS_CLAMP reaches VSS through its bus and the ring return. VDDC, VSSC, FORCE and the CORE load
* rest on VSS, the cell's ground, and float with it.
xbus_vdd 0 VDD Rparasitic r={rbus_vdd}
xbus_return VSS_CLAMP RETURN Rparasitic r={rbus_return}
xring_return RETURN VSS Rparasitic r={rring_return}
vvddc VDDC VSSC 0
vvssc VSSC VSS 0
vforce FORCE VSSC 0
ccore CORE VSS 1p
xdut PAD CORE VDD VSS VSS_CLAMP VDDC VSSC FORCE GATE_N haclamp

* Start from zero with uic and the pad_pulse options, the step held to 0.1 ns as there. On the
* esd schematic, 0.25 ns stopped with a time step too small at FORCE_HV at the end of the fall
* (PD, slow) and 0.2 ns at the start of the rise (ND, slow_cold). Each pulse run stops 1 ns into
* the fall, once the flat top has been read.
* KLU factors the extracted cell's matrix in a fraction of the time that the default solver
* takes after gmin stepping, with the same figures.
.options klu method=gear maxord=2 reltol=1e-4 abstol=1e-8 vntol=1e-4 gmin=1e-10
.control
set num_threads=1

* run the lower amplitude
* The pad is read against the grounded VDD, as a tester reads it, and CORE against VSS.
echo "pad_nd: lower amplitude"
tran 0.05n 116n 0 0.1n uic
let pad_voltage = -v(bond)
let core_voltage = abs(v(core)-v(vss))
let source_current = i(vsrc)
let pmos_oxide = max(abs(v(pad)-v(vss)), abs(v(core)-v(vss)))
let nmos_oxide = max(abs(v(vdd)-v(pad)), abs(v(vdd)-v(core)))
let oxide = max(pmos_oxide, nmos_oxide)
meas tran pad_peak_nd_low_v max pad_voltage from=0 to=116n
meas tran core_peak_nd_low_v max core_voltage from=0 to=116n
meas tran pad_current_nd_low_a avg source_current from=20n to=110n
meas tran oxide_peak_nd_low_v max oxide from=0 to=116n
set current_low = "$&pad_current_nd_low_a"
set pad_low = "$&pad_peak_nd_low_v"
set core_low = "$&core_peak_nd_low_v"
set oxide_low = "$&oxide_peak_nd_low_v"

* run the higher amplitude
echo "pad_nd: higher amplitude"
alterparam amplitude_step=1
reset
tran 0.05n 116n 0 0.1n uic
let pad_voltage = -v(bond)
let core_voltage = abs(v(core)-v(vss))
let source_current = i(vsrc)
let pmos_oxide = max(abs(v(pad)-v(vss)), abs(v(core)-v(vss)))
let nmos_oxide = max(abs(v(vdd)-v(pad)), abs(v(vdd)-v(core)))
let oxide = max(pmos_oxide, nmos_oxide)
meas tran pad_peak_nd_high_v max pad_voltage from=0 to=116n
meas tran core_peak_nd_high_v max core_voltage from=0 to=116n
meas tran pad_current_nd_a avg source_current from=20n to=110n
meas tran oxide_peak_nd_high_v max oxide from=0 to=116n

* interpolate the peaks to 1.00 A
* Print no peak unless the two currents bracket 1 A, so that a peak is never extrapolated.
let current_low = $current_low
let current_high = pad_current_nd_a
if current_low < 1 & current_high > 1
  let share = (1 - current_low) / (current_high - current_low)
  let pad_peak_nd_v = $pad_low + share * (pad_peak_nd_high_v - $pad_low)
  let core_peak_nd_v = $core_low + share * (core_peak_nd_high_v - $core_low)
  let oxide_peak_nd_v = $oxide_low + share * (oxide_peak_nd_high_v - $oxide_low)
  echo "pad_peak_nd_v = $&pad_peak_nd_v"
  echo "core_peak_nd_v = $&core_peak_nd_v"
  echo "oxide_peak_nd_v = $&oxide_peak_nd_v"
else
  echo "Error: the two amplitudes deliver $&current_low A and $&current_high A, which do not bracket 1 A"
end

* run the 2 kV HBM step
* The peak comes within the first 10 ns, so the run stops at 25 ns. A peak in its last 2 ns
* voids the figure.
echo "pad_nd: HBM step"
alterparam amplitude_step=0
alterparam hbm=1
reset
tran 0.02n 25n 0 0.1n uic
let pad_voltage = -v(bond)
let core_voltage = abs(v(core)-v(vss))
let hbm_current = -i(lhbm)
meas tran hbm_pad_nd_v max pad_voltage from=0 to=25n
meas tran hbm_core_nd_v max core_voltage from=0 to=25n
meas tran hbm_current_nd_a max hbm_current from=0 to=25n
meas tran hbm_pad_tail_v max pad_voltage from=23n to=25n
if hbm_pad_tail_v >= hbm_pad_nd_v
  echo "Error: the HBM pad voltage still rises at the end of the run"
end
.endc
.end
