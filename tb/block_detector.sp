Haclamp detector alone: RC on a supply step
.include ../cells/detector.spice

* fast supply step through a small resistor
vsup sup 0 pwl(0 0 1u 0 1.001u {vdd})
rsup sup VDD 1
xdut VDD RC 0 detector

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 2n 8u 0 10n

* time from the step to 63.2% of the supply
meas tran supply_v find v(vdd) at=7u
let target_v = 0.632*supply_v
meas tran rise_s when v(rc)=$&target_v rise=1
let detector_rc_us = (rise_s - 1u)*1e6
echo "detector_rc_us = $&detector_rc_us"
.endc
.end
