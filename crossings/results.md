# Haclamp crossings

Every bench of crossings/haclamp.toml was run on the schematic leaves at the crossings slow_cold, fast_hot, slow_bcs, fast_wcs with `signoff sim crossings/haclamp.toml BENCH... --corner CORNER --samples 0 -j 3 --schematic`, one call for each corner with all the benches.

| Bench | Corner | Figures | Rows |
|---|---|---|---|
| vdd_pulse | slow_cold | vth_v=0.73827, vdd_peak_v=3.1628, gate_min_v=2.8354, pulse_current_a=1.0397, gate_margin_v=2.0971, bus_drop_v=0.34927, bus_resistance_ohm=0.33594, bus_drop_error_pct=0.0030047 | vdd_peak met, 3.162767 V (at most 5); vdd_peak_typical met, 3.162767 V (at most 5); gate_hold met, 2.09713 V (at least 0); vdd_peak_stretch met, 3.162767 V (at most 4.5); pulse_current met, 1.03966 A (at least 1); bus_drop met, 0.00300468 % (at most 2) |
| vdd_pulse | fast_hot | vth_v=0.48079, vdd_peak_v=3.4224, gate_min_v=3.0759, pulse_current_a=1.0323, gate_margin_v=2.5951, bus_drop_v=0.61132, bus_resistance_ohm=0.59221, bus_drop_error_pct=0.0010892 | vdd_peak met, 3.422434 V (at most 5); vdd_peak_typical met, 3.422434 V (at most 5); gate_hold met, 2.59513 V (at least 0); vdd_peak_stretch met, 3.422434 V (at most 4.5); pulse_current met, 1.032256 A (at least 1); bus_drop met, 0.00108915 % (at most 2) |
| vdd_pulse | slow_bcs | vth_v=0.73827, vdd_peak_v=3.1625, gate_min_v=2.8354, pulse_current_a=1.0397, gate_margin_v=2.0971, bus_drop_v=0.34927, bus_resistance_ohm=0.33594, bus_drop_error_pct=0.0030722 | vdd_peak met, 3.162472 V (at most 5); vdd_peak_typical met, 3.162472 V (at most 5); gate_hold met, 2.09713 V (at least 0); vdd_peak_stretch met, 3.162472 V (at most 4.5); pulse_current met, 1.039659 A (at least 1); bus_drop met, 0.00307223 % (at most 2) |
| vdd_pulse | fast_wcs | vth_v=0.48079, vdd_peak_v=3.4224, gate_min_v=3.0759, pulse_current_a=1.0323, gate_margin_v=2.5951, bus_drop_v=0.61132, bus_resistance_ohm=0.59221, bus_drop_error_pct=0.0010413 | vdd_peak met, 3.422436 V (at most 5); vdd_peak_typical met, 3.422436 V (at most 5); gate_hold met, 2.59514 V (at least 0); vdd_peak_stretch met, 3.422436 V (at most 4.5); pulse_current met, 1.032257 A (at least 1); bus_drop met, 0.00104134 % (at most 2) |
| pad_pulse | slow_cold | pad_peak_v=194.3, core_peak_v=168.82, pad_current_a=1.115, oxide_peak_v=194.3 | pad_peak missed, 194.302 V (at most 7); pad_current met, 1.115007 A (at least 1) |
| pad_pulse | fast_hot | pad_peak_v=194.36, core_peak_v=185.88, pad_current_a=1.1146, oxide_peak_v=194.36 | pad_peak missed, 194.3601 V (at most 7); pad_current met, 1.114581 A (at least 1) |
| pad_pulse | slow_bcs | run failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.43623e-07, timestep = 2.5e-22: trouble with dperim-instance d.xdut.xpad.xdn.d2, tran simulation(s) aborted and 1 more; see build/crossings/runs/haclamp/slow_bcs/spec/pad_pulse/slow_bcs/run.log (ngspice: Error: incomplete or empty netlist) | pad_peak not measured: 1 of 1 runs gave no value: at slow_bcs, ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.43623e-07, timestep = 2.5e-22: trouble with dperim-instance d.xdut.xpad.xdn.d2, tran simulation(s) aborted and 1 more; see build/crossings/runs/haclamp/slow_bcs/spec/pad_pulse/slow_bcs/run.log; pad_current not measured: 1 of 1 runs gave no value: at slow_bcs, ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.43623e-07, timestep = 2.5e-22: trouble with dperim-instance d.xdut.xpad.xdn.d2, tran simulation(s) aborted and 1 more; see build/crossings/runs/haclamp/slow_bcs/spec/pad_pulse/slow_bcs/run.log |
| pad_pulse | fast_wcs | pad_peak_v=194.36, core_peak_v=185.88, pad_current_a=1.1146, oxide_peak_v=194.36 | pad_peak missed, 194.3601 V (at most 7); pad_current met, 1.114581 A (at least 1) |
| pad_split | slow_cold | split_current_a=1.115, diode_current_a=0.81463, diode_share=0.73061 | pad_diode_share missed, 0.730608 (at least 0.95) |
| pad_split | fast_hot | split_current_a=1.1146, diode_current_a=0.80047, diode_share=0.71818 | pad_diode_share missed, 0.718182 (at least 0.95) |
| pad_split | slow_bcs | split_current_a=1.115, diode_current_a=0.81463, diode_share=0.73061 | pad_diode_share missed, 0.730608 (at least 0.95) |
| pad_split | fast_wcs | split_current_a=1.1146, diode_current_a=0.80047, diode_share=0.71818 | pad_diode_share missed, 0.718182 (at least 0.95) |
| ramp | slow_cold | force_hv_low_v=0.030165, force_hv_high_v=1.5619, clamp_excess_ua=0.016765, static_leakage_ua=1.288e-07 | ramp_off met, 0.0167647 uA (at most 10) |
| ramp | fast_hot | force_hv_low_v=0.026397, force_hv_high_v=1.23, clamp_excess_ua=0.32828, static_leakage_ua=0.1668 | ramp_off met, 0.32828 uA (at most 10) |
| ramp | slow_bcs | force_hv_low_v=0.036513, force_hv_high_v=1.5494, clamp_excess_ua=0.015673, static_leakage_ua=1.288e-07 | ramp_off met, 0.015673 uA (at most 10) |
| ramp | fast_wcs | force_hv_low_v=0.023552, force_hv_high_v=1.2303, clamp_excess_ua=0.56519, static_leakage_ua=0.1668 | ramp_off met, 0.565191 uA (at most 10) |
| step | slow_cold | gate_peak_v=0.0040077, clamp_excess_ua=0.2994, static_leakage_ua=1.1656e-07 | step_off met, 0.2994 uA (at most 100) |
| step | fast_hot | gate_peak_v=0.0061062, clamp_excess_ua=0.48321, static_leakage_ua=0.15202 | step_off met, 0.483207 uA (at most 100) |
| step | slow_bcs | gate_peak_v=0.0040077, clamp_excess_ua=0.2994, static_leakage_ua=1.1656e-07 | step_off met, 0.299401 uA (at most 100) |
| step | fast_wcs | gate_peak_v=0.0061062, clamp_excess_ua=0.48321, static_leakage_ua=0.15202 | step_off met, 0.483208 uA (at most 100) |
| step_release | slow_cold | gate_peak_v=0.0062272, clamp_excess_ua=0.48919, static_leakage_ua=8.9835e-08 | release_off met, 0.489187 uA (at most 100) |
| step_release | fast_hot | gate_peak_v=0.0098297, clamp_excess_ua=0.81232, static_leakage_ua=0.12252 | release_off met, 0.812317 uA (at most 100) |
| step_release | slow_bcs | gate_peak_v=0.0062272, clamp_excess_ua=0.48919, static_leakage_ua=8.9835e-08 | release_off met, 0.489189 uA (at most 100) |
| step_release | fast_wcs | gate_peak_v=0.0082556, clamp_excess_ua=0.67548, static_leakage_ua=0.14739 | release_off met, 0.675475 uA (at most 100) |
| pad_cap | slow_cold | cap_max_pf=0.61273, cap_0v_pf=0.59078, cap_3v3_pf=0.61273, tgate_ron_max_ohm=548.4 | pad_cap met, 0.612731 pF (at most 0.8) |
| pad_cap | fast_hot | cap_max_pf=0.68134, cap_0v_pf=0.65123, cap_3v3_pf=0.68134, tgate_ron_max_ohm=585.08 | pad_cap met, 0.681339 pF (at most 0.8) |
| pad_cap | slow_bcs | cap_max_pf=0.61273, cap_0v_pf=0.59078, cap_3v3_pf=0.61273, tgate_ron_max_ohm=548.4 | pad_cap met, 0.612731 pF (at most 0.8) |
| pad_cap | fast_wcs | cap_max_pf=0.68134, cap_0v_pf=0.65123, cap_3v3_pf=0.68134, tgate_ron_max_ohm=585.08 | pad_cap met, 0.681339 pF (at most 0.8) |
| standby | slow_cold | vdd_current_ua=9.3045e-06, core_current_ua=2.6656e-09, clamp_leakage_ua=1.0483e-07, supply_current_ua=9.3072e-06 | standby met, 9.30721e-06 uA (at most 1) |
| standby | slow_cold temp=125 | vdd_current_ua=0.016937, core_current_ua=2.3029e-05, clamp_leakage_ua=0.011703, supply_current_ua=0.01696 | standby_hot met, 0.0169597 uA (at most 10) |
| standby | fast_hot | vdd_current_ua=0.17863, core_current_ua=0.0003853, clamp_leakage_ua=0.13857, supply_current_ua=0.17901 | standby met, 0.179014 uA (at most 1) |
| standby | fast_hot temp=125 | vdd_current_ua=0.17863, core_current_ua=0.0003853, clamp_leakage_ua=0.13857, supply_current_ua=0.17901 | standby_hot met, 0.179014 uA (at most 10) |
| standby | slow_bcs | vdd_current_ua=9.3241e-06, core_current_ua=2.6656e-09, clamp_leakage_ua=1.0483e-07, supply_current_ua=9.3268e-06 | standby met, 9.32675e-06 uA (at most 1) |
| standby | slow_bcs temp=125 | vdd_current_ua=0.016937, core_current_ua=2.3029e-05, clamp_leakage_ua=0.011703, supply_current_ua=0.01696 | standby_hot met, 0.0169597 uA (at most 10) |
| standby | fast_wcs | vdd_current_ua=0.21864, core_current_ua=0.00042024, clamp_leakage_ua=0.1668, supply_current_ua=0.21906 | standby met, 0.219063 uA (at most 1) |
| standby | fast_wcs temp=125 | vdd_current_ua=0.21864, core_current_ua=0.00042024, clamp_leakage_ua=0.1668, supply_current_ua=0.21906 | standby_hot met, 0.219063 uA (at most 10) |
| force_on | slow_cold | force_hv_start_v=1.1183e-12, gate_n_start_v=1.08, core_v=1.08, force_rise_s=1.0086e-07, clamp_current_a=0.18573, vdd_sample_v=1.4426, gate_sample_v=1.4114, clamp_current_ma=185.74, vdd_sag_v=1.8574, gate_rise_s=1.0586e-07, gate_fall_s=4.2032e-07, force_window_ns=314.45, gate_n_fall_s=1.0595e-07, status_delay_ns=5.0903 | force_current met, 185.735 mA (at least 100); force_window met, 314.454 ns (at least 150, at most 400); status_delay met, 5.0903 ns (at most 60) |
| force_on | fast_hot | force_hv_start_v=3.9265e-08, gate_n_start_v=1.08, core_v=1.08, force_rise_s=1.0071e-07, clamp_current_a=0.18471, vdd_sample_v=1.4529, gate_sample_v=1.3982, clamp_current_ma=184.71, vdd_sag_v=1.8471, gate_rise_s=1.0442e-07, gate_fall_s=2.7609e-07, force_window_ns=171.66, gate_n_fall_s=1.0448e-07, status_delay_ns=3.773 | force_current met, 184.71 mA (at least 100); force_window met, 171.665 ns (at least 150, at most 400); status_delay met, 3.773 ns (at most 60) |
| force_on | slow_bcs | force_hv_start_v=1.1354e-12, gate_n_start_v=1.08, core_v=1.08, force_rise_s=1.0086e-07, clamp_current_a=0.18573, vdd_sample_v=1.4426, gate_sample_v=1.4114, clamp_current_ma=185.74, vdd_sag_v=1.8574, gate_rise_s=1.0542e-07, gate_fall_s=3.2365e-07, force_window_ns=218.23, gate_n_fall_s=1.0551e-07, status_delay_ns=4.6476 | force_current met, 185.735 mA (at least 100); force_window met, 218.226 ns (at least 150, at most 400); status_delay met, 4.6476 ns (at most 60) |
| force_on | fast_wcs | force_hv_start_v=2.7611e-08, gate_n_start_v=1.32, core_v=1.32, force_rise_s=1.0065e-07, clamp_current_a=0.18471, vdd_sample_v=1.4529, gate_sample_v=1.3982, clamp_current_ma=184.71, vdd_sag_v=1.8471, gate_rise_s=1.0417e-07, gate_fall_s=3.5453e-07, force_window_ns=250.37, gate_n_fall_s=1.0423e-07, status_delay_ns=3.5792 | force_current met, 184.71 mA (at least 100); force_window met, 250.366 ns (at least 150, at most 400); status_delay met, 3.5792 ns (at most 60) |
| block_pad_diodes | slow_cold | diode_cap_pf=0.50291, diode_cap_0v_pf=0.50674 | diode_cap met, 0.502909 pF (at most 0.7) |
| block_pad_diodes | fast_hot | diode_cap_pf=0.56879, diode_cap_0v_pf=0.56637 | diode_cap met, 0.568792 pF (at most 0.7) |
| block_pad_diodes | slow_bcs | diode_cap_pf=0.50291, diode_cap_0v_pf=0.50674 | diode_cap met, 0.502909 pF (at most 0.7) |
| block_pad_diodes | fast_wcs | diode_cap_pf=0.56879, diode_cap_0v_pf=0.56637 | diode_cap met, 0.568792 pF (at most 0.7) |
| block_tgate | slow_cold | gate_cap_pf=0.052392 | gate_cap met, 0.0523921 pF (at most 0.06) |
| block_tgate | fast_hot | gate_cap_pf=0.054981 | gate_cap met, 0.0549806 pF (at most 0.06) |
| block_tgate | slow_bcs | gate_cap_pf=0.052392 | gate_cap met, 0.0523921 pF (at most 0.06) |
| block_tgate | fast_wcs | gate_cap_pf=0.054981 | gate_cap met, 0.0549806 pF (at most 0.06) |
| block_level_up | slow_cold | core_v=1.08, supply_v=3, force_rise_s=1.0088e-07, shifted_rise_s=1.0401e-07, force_fall_s=2.0189e-07, shifted_fall_s=2.0418e-07, flip_rise_ns=3.1269, flip_fall_ns=2.2837, flip_ns=3.1269 | force_flip met, 3.1269 ns (at most 20) |
| block_level_up | fast_hot | core_v=1.08, supply_v=3, force_rise_s=1.0072e-07, shifted_rise_s=1.0262e-07, force_fall_s=2.0172e-07, shifted_fall_s=2.0276e-07, flip_rise_ns=1.8976, flip_fall_ns=1.038, flip_ns=1.8976 | force_flip met, 1.8976 ns (at most 20) |
| block_level_up | slow_bcs | core_v=1.08, supply_v=3, force_rise_s=1.0088e-07, shifted_rise_s=1.0362e-07, force_fall_s=2.0189e-07, shifted_fall_s=2.0412e-07, flip_rise_ns=2.7397, flip_fall_ns=2.2266, flip_ns=2.7397 | force_flip met, 2.7397 ns (at most 20) |
| block_level_up | fast_wcs | core_v=1.32, supply_v=3.6, force_rise_s=1.0067e-07, shifted_rise_s=1.0226e-07, force_fall_s=2.0167e-07, shifted_fall_s=2.0236e-07, flip_rise_ns=1.5891, flip_fall_ns=0.6869, flip_ns=1.5891 | force_flip met, 1.5891 ns (at most 20) |
| block_level_down | slow_cold | core_v=1.08, gate_rise_s=2.2501e-08, status_fall_s=2.3557e-08, status_fall_ns=1.0564 | status_fall met, 1.05645 ns (at most 30) |
| block_level_down | fast_hot | core_v=1.08, gate_rise_s=2.2502e-08, status_fall_s=2.2698e-08, status_fall_ns=0.19651 | status_fall met, 0.19651 ns (at most 30) |
| block_level_down | slow_bcs | core_v=1.08, gate_rise_s=2.2501e-08, status_fall_s=2.3557e-08, status_fall_ns=1.0564 | status_fall met, 1.05645 ns (at most 30) |
| block_level_down | fast_wcs | core_v=1.32, gate_rise_s=2.2502e-08, status_fall_s=2.2887e-08, status_fall_ns=0.38569 | status_fall met, 0.38569 ns (at most 30) |
| block_clamp | slow_cold | clamp_vds=2.5722 | none |
| block_clamp | fast_hot | clamp_vds=2.6751 | none |
| block_clamp | slow_bcs | clamp_vds=2.5722 | none |
| block_clamp | fast_wcs | clamp_vds=2.6751 | none |
