Haclamp pad_cap: pad capacitance and transmission gate resistance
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

* drive the pad through 50 ohm
vpad bias 0 dc 0 ac 1
rpad bias PAD 50

* hold VDD at its nominal, then at the corner supply
vvdd FEED 0 {3.3 + 0}
.csparam supply={vdd}
vvddc VDDC vssc {vddc}
vvssc vssc 0 0
vforce FORCE vssc 0
* clamp buses from the drawn layout
xbus_vdd FEED VDD Rparasitic r={rbus_vdd}
xbus_return VSS_CLAMP RETURN Rparasitic r={rbus_return}
vret RETURN 0 0
xdut PAD CORE VDD 0 VSS_CLAMP VDDC vssc FORCE GATE_N haclamp

* bond pad, outboard of the cell in the pad ring
cbondpad PAD 0 {cbondpad}

* CORE sits 10 mV below PAD. The 1 Tohm resistor leaves it open for the AC runs and
* is altered to 1 ohm for the on-resistance sweep.
voffset probe PAD dc -10m
rcore probe CORE 1e12

.options method=gear maxord=2 reltol=1e-3 abstol=1e-12 vntol=1e-6 gmin=1e-12
.control
set num_threads=1

* sweep the pad bias at 1 MHz
foreach bias 0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4 2.7 3.0 3.3
  alter vpad dc = $bias
  ac lin 1 1meg 1meg
  let admittance = -i(vpad)/v(pad)
  let cap = imag(admittance)/(2*pi*real(frequency))*1e12
  echo "pad at $bias V: $&cap pF"
  if $bias = 0
    set cap_0v = "$&cap"
    set cap_max = "$&cap"
  end
  let largest = $cap_max
  if cap > largest
    set cap_max = "$&cap"
  end
  set cap_3v3 = "$&cap"
end
echo "cap_max_pf = $cap_max"
echo "cap_0v_pf = $cap_0v"
echo "cap_3v3_pf = $cap_3v3"

* sweep again with VDD at the corner supply
* At 3.0 V the P+ diode is 0.3 V forward with the pad at 3.3 V, which the nominal sweep misses.
let nominal_vdd = @vvdd[dc]
set nominal = "$&nominal_vdd"
alter vvdd dc = $&supply
foreach bias 0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4 2.7 3.0 3.3
  alter vpad dc = $bias
  ac lin 1 1meg 1meg
  let admittance = -i(vpad)/v(pad)
  let cap = imag(admittance)/(2*pi*real(frequency))*1e12
  echo "pad at $bias V, VDD at the corner supply: $&cap pF"
  if $bias = 0
    set cap_supply_0v = "$&cap"
    set cap_supply_max = "$&cap"
  end
  let largest = $cap_supply_max
  if cap > largest
    set cap_supply_max = "$&cap"
  end
  set cap_supply_3v3 = "$&cap"
end
echo "cap_supply_max_pf = $cap_supply_max"
echo "cap_supply_0v_pf = $cap_supply_0v"
echo "cap_supply_3v3_pf = $cap_supply_3v3"

* restore VDD to its nominal
alter vvdd dc = $nominal

* sweep the on-resistance with the 10 mV offset
alter rcore 1
dc vpad 0 3.3 0.01
let ron = (v(pad)-v(core))/abs(i(voffset))
let ron_max = vecmax(ron)
echo "tgate_ron_max_ohm = $&ron_max"

* on-resistance at a few pad levels for the datasheet
foreach level 0 0.6 1.2 1.65 2.4 3.0 3.29
  meas dc ron_at find ron at=$level
  echo "ron at $level V: $&ron_at ohm"
end
.endc
.end
