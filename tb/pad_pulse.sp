Haclamp pad_pulse: 1 A, 100 ns into the pad with VDD floating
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

* pulse source at either amplitude of the variant, and the HBM tester
* The deck runs the source at the variant's two amplitudes, which bracket 1 A at every corner,
* and reads the peaks at 1.00 A by linear interpolation in delivered current between the two
* runs. On the antenna variants (140 and 300 V) a run at the amplitude for 1.00 A at slow read
* within 0.1 V of that on the schematic and on the extracted whole cell. The stimulus not in
* use is cut off by 1 Tohm, so that it does not load the pad.
.param amplitude_step=0 hbm=0
.param amplitude={ps_amplitude_low + amplitude_step*(ps_amplitude_high - ps_amplitude_low)}
vsrc src 0 pulse(0 {amplitude} 10n 5n 5n 100n 1)
rsrc src BOND {hbm ? 1e12 : 50}
chbm tester 0 {hbm_farads} ic={hbm*hbm_charge}
rhbm tester coil {hbm ? hbm_ohms : 1e12}
lhbm coil BOND {hbm_henries}

* bond pad and the counted pad path
* With VDD floating, the current from the P+ diode reaches the clamp inside net VDD and crosses
* no port. The path is one series chain, so its counted metal (pad strap, P+ diode, its ring and
* straps to the clamp drains) goes in series with the source, and the pad peak is read at BOND,
* the bond pad, upstream of it.
cbondpad BOND 0 {cbondpad}
xpad_path BOND PAD Rparasitic r={rpad_vdd}

* leave VDD floating and load CORE
xbus_vdd FEED VDD Rparasitic r={rbus_vdd}
xbus_return VSS_CLAMP RETURN Rparasitic r={rbus_return}
vret RETURN 0 0
vvddc VDDC vssc 0
vvssc vssc 0 0
vforce FORCE vssc 0
ccore CORE 0 1p
xdut PAD CORE VDD 0 VSS_CLAMP VDDC vssc FORCE GATE_N haclamp

* Start from zero with uic and the vdd_pulse options. The step is held to 0.1 ns, because ss
* transistors with bcs passives stopped in the N+ diode's perimeter part with a time step too
* small, and reltol is 1e-4, because the extracted striped P+ diode stopped at the start of the
* edge at slow_cold with 1e-3.
* KLU factors the extracted cell's matrix in a fraction of the time that the default solver
* takes after gmin stepping, with the same figures.
.options klu method=gear maxord=2 reltol=1e-4 abstol=1e-8 vntol=1e-4 gmin=1e-10
.control
set num_threads=1

* run the lower amplitude
* The pad peaks at the end of the flat top (115 ns) on the antenna variants and at the end of the
* rise on esd, so the run stops once the source has fallen.
tran 0.05n 125n 0 0.1n uic
meas tran pad_peak_low_v max v(bond) from=0 to=125n
meas tran core_peak_low_v max v(core) from=0 to=125n
let source_current = -i(vsrc)
meas tran pad_current_low_a avg source_current from=20n to=110n
let pmos_oxide = max(abs(v(pad)), abs(v(core)))
let nmos_oxide = max(abs(v(vdd)-v(pad)), abs(v(vdd)-v(core)))
let oxide = max(pmos_oxide, nmos_oxide)
let oxide_peak_low_v = vecmax(oxide)
echo "oxide_peak_low_v = $&oxide_peak_low_v"
set current_low = "$&pad_current_low_a"
set pad_low = "$&pad_peak_low_v"
set core_low = "$&core_peak_low_v"
set oxide_low = "$&oxide_peak_low_v"

* run the higher amplitude
alterparam amplitude_step=1
reset
tran 0.05n 125n 0 0.1n uic
meas tran pad_peak_high_v max v(bond) from=0 to=125n
meas tran core_peak_high_v max v(core) from=0 to=125n
let source_current = -i(vsrc)
meas tran pad_current_a avg source_current from=20n to=110n
let pmos_oxide = max(abs(v(pad)), abs(v(core)))
let nmos_oxide = max(abs(v(vdd)-v(pad)), abs(v(vdd)-v(core)))
let oxide = max(pmos_oxide, nmos_oxide)
let oxide_peak_high_v = vecmax(oxide)
echo "oxide_peak_high_v = $&oxide_peak_high_v"

* interpolate the peaks to 1.00 A
* Print no peak unless the two currents bracket 1 A. The error line in its place voids the
* run, so that a peak is never extrapolated.
let current_low = $current_low
let current_high = pad_current_a
if current_low < 1 & current_high > 1
  let share = (1 - current_low) / (current_high - current_low)
  let pad_peak_v = $pad_low + share * (pad_peak_high_v - $pad_low)
  let core_peak_v = $core_low + share * (core_peak_high_v - $core_low)
  let oxide_peak_v = $oxide_low + share * (oxide_peak_high_v - $oxide_low)
  echo "pad_peak_v = $&pad_peak_v"
  echo "core_peak_v = $&core_peak_v"
  echo "oxide_peak_v = $&oxide_peak_v"
else
  echo "Error: the two amplitudes deliver $&current_low A and $&current_high A, which do not bracket 1 A"
end

* run the 2 kV HBM step
* The peak comes within the first 10 ns, so the run stops at 25 ns. A peak in its last 2 ns
* voids the figure.
alterparam amplitude_step=0
alterparam hbm=1
reset
tran 0.02n 25n 0 0.1n uic
let hbm_current = i(lhbm)
meas tran hbm_pad_ps_v max v(bond) from=0 to=25n
meas tran hbm_core_ps_v max v(core) from=0 to=25n
meas tran hbm_current_ps_a max hbm_current from=0 to=25n
meas tran hbm_pad_tail_v max v(bond) from=23n to=25n
if hbm_pad_tail_v >= hbm_pad_ps_v
  echo "Error: the HBM pad voltage still rises at the end of the run"
end
.endc
.end
