Haclamp driver alone: GATE on a supply edge and the force window
.include ../cells/driver.spice

* supply edge with RC held at VSS, GATE loaded by the clamp's gate
vsupa supa 0 pwl(0 0 10n 0 15n {vdd})
rsupa supa vdda 1
vrca rca 0 0
vforcea forcea 0 0
xedge vdda 0 rca forcea gatea driver
xloada 0 gatea 0 0 sg13_hv_nmos w=3000u l=0.5u ng=300

* settled supply with RC tied to VDD as an idle detector, then FORCE_HV raised through 1 kohm
vsupb supb 0 pwl(0 0 200n {vdd})
rsupb supb vddb 1
rrcb vddb rcb 1
vstim stim 0 pwl(0 0 400n 0 401n {vdd})
rforce stim forceb 1k
xforce vddb 0 rcb forceb gateb driver
xloadb 0 gateb 0 0 sg13_hv_nmos w=3000u l=0.5u ng=300

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.02n 1.4u 0 2n

* time from the start of the edge to GATE within 0.2 V of the settled supply
* Compare with the settled supply, because GATE and VDD both start at 0 V and sit within
* 0.2 V of each other at the very start of the edge.
meas tran supply_v find v(vdda) at=100n
let target_v = supply_v - 0.2
meas tran gate_high_s when v(gatea)=$&target_v rise=1
let gate_rise_ns = (gate_high_s - 10n)*1e9
echo "gate_rise_ns = $&gate_rise_ns"

* GATE behind the supply 3 ns into the edge
meas tran supply_3ns_v find v(vdda) at=13n
meas tran gate_3ns_v find v(gatea) at=13n
let gate_lag_3ns_v = abs(supply_3ns_v - gate_3ns_v)
echo "gate_lag_3ns_v = $&gate_lag_3ns_v"

* GATE high time at half its forced level, to its last fall
* The force holds GATE at a bounded level well under the supply, so the window is read at half
* of that level 60 ns into the force.
meas tran gate_idle_v find v(gateb) at=390n
meas tran gate_forced_v find v(gateb) at=461n
let half_v = gate_forced_v/2
meas tran window_start_s when v(gateb)=$&half_v rise=1
meas tran window_end_s when v(gateb)=$&half_v fall=last
let force_window_ns = (window_end_s - window_start_s)*1e9
echo "force_window_ns = $&force_window_ns"
.endc
.end
