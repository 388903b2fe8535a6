Haclamp selftest_cosim: self-test controller in d_cosim against the transistor cell
.include ../cells/pad_diodes.spice
.include ../cells/pads_base.spice
.include ../cells/detector.spice
.include ../cells/driver.spice
.include ../cells/clamp.spice
.include ../cells/tgate.spice
.include ../cells/level_up.spice
.include ../cells/level_down.spice
.include ../cells/haclamp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, VDD fed at the corner supply through 10 ohm
vsupply supply 0 {vdd}
rsupply supply FEED 10
vcore core_feed vssc {vddc}
rcore core_feed VDDC 1
vvssc vssc 0 0
xbus_vdd FEED VDD Rparasitic r={rbus_vdd}
xbus_return VSS_CLAMP RETURN Rparasitic r={rbus_return}
vret RETURN 0 0
xdut PAD CORE VDD 0 VSS_CLAMP VDDC vssc FORCE GATE_N haclamp

* PAD and CORE held low through the board, as in the ramp and standby benches; left open,
* the first time point stopped at fast in the P+ diode
rpad PAD 0 100k
rcore_pin CORE 0 100k

* core clock at 50 MHz, reset released at 200 ns, start at 500 ns
vclock clock 0 pulse(0 {vddc} 5n 0.2n 0.2n 9.8n 20n)
vreset reset 0 pwl(0 0 200n 0 200.2n {vddc})
vstart start 0 pwl(0 0 503n 0 503.2n {vddc})

* status read through a core buffer
xsense GATE_N_CORE GATE_N VDDC vssc sg13g2_buf_1

* controller, compiled by make selftest-cosim-build
.model to_logic adc_bridge(in_low={vddc/2} in_high={vddc/2})
.model to_core dac_bridge(out_low=0 out_high={vddc} t_rise=0.2n t_fall=0.2n)
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/selftest_cosim"]
ainputs [clock reset start GATE_N_CORE] [dclock dreset dstart dgate] to_logic
adut [dclock dreset dstart dgate] [dforce dbusy ddone dpass dstuck_off dstuck_on dslow] controller
aoutputs [dforce ddone dpass dstuck_off dstuck_on dslow] [force_core done pass stuck_off stuck_on slow] to_core
rdone done 0 1meg
rpass pass 0 1meg
rstuck_off stuck_off 0 1meg
rstuck_on stuck_on 0 1meg
rslow slow 0 1meg

* FORCE driven through a core buffer
xdrive FORCE force_core VDDC vssc sg13g2_buf_1

* KLU factors the extracted cell's matrix in a fraction of the time that the default solver
* takes after gmin stepping, with the same figures.
.options klu method=gear maxord=2 reltol=1e-3 abstol=1e-8 vntol=1e-4 gmin=1e-10
.control
set num_threads=1

* Hold the step to 0.5 ns. The clock's 0.2 ns edges are breakpoints of their own.
tran 0.1n 2.6u 0 0.5n

* result at the end, each flag at half of VDDC
meas tran core_v find v(vddc) at=100n
let core_half = core_v/2
meas tran done_v find v(done) at=2.55u
meas tran pass_v find v(pass) at=2.55u
meas tran stuck_off_v find v(stuck_off) at=2.55u
meas tran stuck_on_v find v(stuck_on) at=2.55u
meas tran slow_v find v(slow) at=2.55u
let pass_flag = (done_v gt core_half) & (pass_v gt core_half) & (stuck_off_v lt core_half) & (stuck_on_v lt core_half) & (slow_v lt core_half)
echo "pass = $&pass_flag"

* status delay of the forced cell
meas tran force_rise_s when v(force)=$&core_half rise=1
meas tran gate_n_fall_s when v(gate_n)=$&core_half fall=1
let cosim_status_delay_ns = (gate_n_fall_s - force_rise_s)*1e9
echo "cosim_status_delay_ns = $&cosim_status_delay_ns"
meas tran cosim_clamp_current_a find i(vret) at=560n
let cosim_clamp_current_ma = cosim_clamp_current_a*1000
echo "cosim_clamp_current_ma = $&cosim_clamp_current_ma"
.endc
.end
