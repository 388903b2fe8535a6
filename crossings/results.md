# Haclamp crossings

Every bench of crossings/haclamp.toml was run on the extracted leaves, wired by the hand-written top cell, at the crossings slow_cold, fast_hot, slow_bcs, fast_wcs with `signoff sim crossings/haclamp.toml BENCH... --corner CORNER --samples 0 -j 3`, one call for each corner with all the benches.

| Bench | Corner | Figures | Rows |
|---|---|---|---|
| vdd_pulse | slow_cold | vth_v=0.73811, vdd_peak_v=3.0294, gate_min_v=2.6362, pulse_current_a=1.0415, gate_margin_v=1.8981, bus_drop_v=0.025893, bus_resistance_ohm=0.024813, bus_drop_error_pct=0.19839 | vdd_peak met, 3.029437 V (at most 5); vdd_peak_typical met, 3.029437 V (at most 5); gate_hold met, 1.89812 V (at least 0); vdd_peak_stretch met, 3.029437 V (at most 4.5); pulse_current met, 1.041455 A (at least 1); bus_drop met, 0.198395 % (at most 2) |
| vdd_pulse | fast_hot | vth_v=0.48073, vdd_peak_v=2.8904, gate_min_v=2.744, pulse_current_a=1.0394, gate_margin_v=2.2633, bus_drop_v=0.045555, bus_resistance_ohm=0.043743, bus_drop_error_pct=0.19562 | vdd_peak met, 2.890394 V (at most 5); vdd_peak_typical met, 2.890394 V (at most 5); gate_hold met, 2.26328 V (at least 0); vdd_peak_stretch met, 2.890394 V (at most 4.5); pulse_current met, 1.039395 A (at least 1); bus_drop met, 0.195623 % (at most 2) |
| vdd_pulse | slow_bcs | vth_v=0.73811, vdd_peak_v=3.0213, gate_min_v=2.6362, pulse_current_a=1.0415, gate_margin_v=1.8981, bus_drop_v=0.025893, bus_resistance_ohm=0.024813, bus_drop_error_pct=0.19845 | vdd_peak met, 3.02125 V (at most 5); vdd_peak_typical met, 3.02125 V (at most 5); gate_hold met, 1.89812 V (at least 0); vdd_peak_stretch met, 3.02125 V (at most 4.5); pulse_current met, 1.041454 A (at least 1); bus_drop met, 0.198452 % (at most 2) |
| vdd_pulse | fast_wcs | vth_v=0.48073, vdd_peak_v=2.8904, gate_min_v=2.744, pulse_current_a=1.0394, gate_margin_v=2.2633, bus_drop_v=0.045555, bus_resistance_ohm=0.043743, bus_drop_error_pct=0.19559 | vdd_peak met, 2.890355 V (at most 5); vdd_peak_typical met, 2.890355 V (at most 5); gate_hold met, 2.26329 V (at least 0); vdd_peak_stretch met, 2.890355 V (at most 4.5); pulse_current met, 1.039396 A (at least 1); bus_drop met, 0.195593 % (at most 2) |
| pad_pulse | slow_cold | pad_peak_low_v=101.88, core_peak_low_v=70.966, pad_current_low_a=0.76241, oxide_peak_low_v=101.78, pad_peak_high_v=216.39, core_peak_high_v=164.96, pad_current_a=1.6724, oxide_peak_high_v=216.18, pad_peak_v=131.78, core_peak_v=95.508, oxide_peak_v=131.65 | pad_peak missed, 131.776 V (at most 7); pad_current met, 1.672408 A (at least 1) |
| pad_pulse | fast_hot | pad_peak_low_v=99.207, core_peak_low_v=77.191, pad_current_low_a=0.81588, oxide_peak_low_v=99.026, pad_peak_high_v=211.54, core_peak_high_v=177.26, pad_current_a=1.7692, oxide_peak_high_v=211.15, pad_peak_v=120.9, core_peak_v=96.518, oxide_peak_v=120.68 | pad_peak missed, 120.903 V (at most 7); pad_current met, 1.769187 A (at least 1) |
| pad_pulse | slow_bcs | pad_peak_low_v=101.88, core_peak_low_v=70.966, pad_current_low_a=0.76241, oxide_peak_low_v=101.78, pad_peak_high_v=216.39, core_peak_high_v=164.96, pad_current_a=1.6724, oxide_peak_high_v=216.18, pad_peak_v=131.78, core_peak_v=95.508, oxide_peak_v=131.65 | pad_peak missed, 131.776 V (at most 7); pad_current met, 1.672408 A (at least 1) |
| pad_pulse | fast_wcs | pad_peak_low_v=99.207, core_peak_low_v=77.19, pad_current_low_a=0.81588, oxide_peak_low_v=99.026, pad_peak_high_v=211.54, core_peak_high_v=177.26, pad_current_a=1.7692, oxide_peak_high_v=211.15, pad_peak_v=120.9, core_peak_v=96.518, oxide_peak_v=120.68 | pad_peak missed, 120.903 V (at most 7); pad_current met, 1.769187 A (at least 1) |
| pad_split | slow_cold | split_current_a=1.3881, diode_current_a=0.34269, diode_share=0.24687 | pad_diode_share missed, 0.246871 (at least 0.95) |
| pad_split | fast_hot | split_current_a=1.4717, diode_current_a=0.33391, diode_share=0.22689 | pad_diode_share missed, 0.226894 (at least 0.95) |
| pad_split | slow_bcs | split_current_a=1.3881, diode_current_a=0.34269, diode_share=0.24687 | pad_diode_share missed, 0.246871 (at least 0.95) |
| pad_split | fast_wcs | split_current_a=1.4717, diode_current_a=0.33391, diode_share=0.22689 | pad_diode_share missed, 0.226894 (at least 0.95) |
| ramp | slow_cold | force_hv_low_v=-2.0964e-06, force_hv_high_v=-1.6025e-06, clamp_excess_ua=0.11255, static_leakage_ua=1.1008e-06, clamp_excess_peak_ua=0.11568 | ramp_off met, 0.112549 uA (at most 10) |
| ramp | fast_hot | force_hv_low_v=0.00018512, force_hv_high_v=0.00018512, clamp_excess_ua=1.8944, static_leakage_ua=0.1668, clamp_excess_peak_ua=1.8946 | ramp_off met, 1.89441 uA (at most 10) |
| ramp | slow_bcs | force_hv_low_v=-2.0778e-06, force_hv_high_v=-1.6705e-06, clamp_excess_ua=0.11228, static_leakage_ua=1.1008e-06, clamp_excess_peak_ua=0.11539 | ramp_off met, 0.112285 uA (at most 10) |
| ramp | fast_wcs | force_hv_low_v=0.00018516, force_hv_high_v=0.00018516, clamp_excess_ua=3.1411, static_leakage_ua=0.1668, clamp_excess_peak_ua=3.1414 | ramp_off met, 3.14107 uA (at most 10) |
| step | slow_cold | gate_peak_v=0.0039611, clamp_excess_ua=36.465, static_leakage_ua=1.0075e-06, clamp_excess_peak_ua=389.45 | step_off met, 36.4652 uA (at most 100) |
| step | fast_hot | gate_peak_v=0.0059822, clamp_excess_ua=36.554, static_leakage_ua=0.15202, clamp_excess_peak_ua=395.04 | step_off met, 36.5542 uA (at most 100) |
| step | slow_bcs | gate_peak_v=0.0039611, clamp_excess_ua=36.6, static_leakage_ua=1.0075e-06, clamp_excess_peak_ua=387.31 | step_off met, 36.6005 uA (at most 100) |
| step | fast_wcs | gate_peak_v=0.0059851, clamp_excess_ua=36.65, static_leakage_ua=0.15202, clamp_excess_peak_ua=397.42 | step_off met, 36.6502 uA (at most 100) |
| step_release | slow_cold | gate_peak_v=0.0062161, clamp_excess_ua=48.946, static_leakage_ua=7.9182e-07, clamp_excess_peak_ua=534.05 | release_off met, 48.946 uA (at most 100) |
| step_release | fast_hot | gate_peak_v=0.009793, clamp_excess_ua=49.291, static_leakage_ua=0.12252, clamp_excess_peak_ua=546.07 | release_off met, 49.2905 uA (at most 100) |
| step_release | slow_bcs | gate_peak_v=0.0062113, clamp_excess_ua=48.863, static_leakage_ua=7.9182e-07, clamp_excess_peak_ua=530.75 | release_off met, 48.8627 uA (at most 100) |
| step_release | fast_wcs | gate_peak_v=0.0081262, clamp_excess_ua=49.128, static_leakage_ua=0.14739, clamp_excess_peak_ua=540.73 | release_off met, 49.1276 uA (at most 100) |
| pad_cap | slow_cold | cap_max_pf=0.3818, cap_0v_pf=0.28248, cap_3v3_pf=0.3818, cap_supply_max_pf=0.41697, cap_supply_0v_pf=0.28553, cap_supply_3v3_pf=0.41697, tgate_ron_max_ohm=548.4, ron_at=247.88..493.55 | pad_cap met, 0.381797 pF (at most 0.8) |
| pad_cap | fast_hot | cap_max_pf=0.42428, cap_0v_pf=0.28672, cap_3v3_pf=0.42428, cap_supply_max_pf=0.5215, cap_supply_0v_pf=0.29015, cap_supply_3v3_pf=0.5215, tgate_ron_max_ohm=585.08, ron_at=282.77..583.74 | pad_cap met, 0.424279 pF (at most 0.8) |
| pad_cap | slow_bcs | cap_max_pf=0.3818, cap_0v_pf=0.28248, cap_3v3_pf=0.3818, cap_supply_max_pf=0.41697, cap_supply_0v_pf=0.28553, cap_supply_3v3_pf=0.41697, tgate_ron_max_ohm=548.4, ron_at=247.88..493.55 | pad_cap met, 0.381797 pF (at most 0.8) |
| pad_cap | fast_wcs | cap_max_pf=0.42428, cap_0v_pf=0.28672, cap_3v3_pf=0.42428, cap_supply_max_pf=0.38593, cap_supply_0v_pf=0.28363, cap_supply_3v3_pf=0.38593, tgate_ron_max_ohm=585.08, ron_at=282.77..583.74 | pad_cap met, 0.424279 pF (at most 0.8) |
| standby | slow_cold | vdd_current_ua=1.4405e-05, core_current_ua=2.4447e-09, clamp_leakage_ua=9.1483e-07, supply_current_ua=1.4408e-05 | standby met, 1.44076e-05 uA (at most 1) |
| standby | slow_cold temp=125 | vdd_current_ua=0.01787, core_current_ua=2.3029e-05, clamp_leakage_ua=0.011704, supply_current_ua=0.017893 | standby_hot met, 0.0178933 uA (at most 10) |
| standby | fast_hot | vdd_current_ua=0.18368, core_current_ua=0.0003853, clamp_leakage_ua=0.13857, supply_current_ua=0.18406 | standby met, 0.184061 uA (at most 1) |
| standby | fast_hot temp=125 | vdd_current_ua=0.18368, core_current_ua=0.0003853, clamp_leakage_ua=0.13857, supply_current_ua=0.18406 | standby_hot met, 0.184061 uA (at most 10) |
| standby | slow_bcs | vdd_current_ua=1.4414e-05, core_current_ua=2.4447e-09, clamp_leakage_ua=9.1483e-07, supply_current_ua=1.4416e-05 | standby met, 1.44162e-05 uA (at most 1) |
| standby | slow_bcs temp=125 | vdd_current_ua=0.01787, core_current_ua=2.3029e-05, clamp_leakage_ua=0.011704, supply_current_ua=0.017893 | standby_hot met, 0.0178933 uA (at most 10) |
| standby | fast_wcs | vdd_current_ua=0.22241, core_current_ua=0.00042024, clamp_leakage_ua=0.1668, supply_current_ua=0.22283 | standby met, 0.222833 uA (at most 1) |
| standby | fast_wcs temp=125 | vdd_current_ua=0.22241, core_current_ua=0.00042024, clamp_leakage_ua=0.1668, supply_current_ua=0.22283 | standby_hot met, 0.222833 uA (at most 10) |
| force_on | slow_cold | force_hv_start_v=1.1196e-12, gate_n_start_v=1.08, core_v=1.08, force_rise_s=1.0096e-07, clamp_current_a=0.12298, vdd_sample_v=2.0663, gate_sample_v=1.2351..1.2351, stiff_current_a=0.22122, stiff_gate_v=1.4108..1.4108, clamp_current_ma=122.98, stiff_current_ma=221.22, vdd_sag_v=1.2337, stiff_peak_a=0.22122, stiff_peak_ma=221.22, gate_rise_s=1.0858e-07, gate_fall_s=4.1261e-07, force_window_ns=304.03, stiff_rise_s=1.0881e-07, stiff_fall_s=4.1218e-07, stiff_window_ns=303.37, release_gate_v=4.7146e-05, stiff_release_gate_v=4.8071e-05, release_vdd_v=3.2999, release_rc_v=3.0442, release_gate_max_v=4.8071e-05, release_step_v=0.25572, gate_n_fall_s=1.0928e-07, status_delay_ns=8.3204 | force_current met, 122.976 mA (at least 100); force_window met, 304.034 ns (at least 150, at most 400); status_delay met, 8.3204 ns (at most 60); force_current_stiff met, 221.218 mA (at most 500); force_window_stiff met, 303.371 ns (at least 150, at most 400); force_release met, 4.80711e-05 V (at most 0.2) |
| force_on | fast_hot | force_hv_start_v=3.645e-08, gate_n_start_v=1.08, core_v=1.08, force_rise_s=1.008e-07, clamp_current_a=0.13043, vdd_sample_v=1.9914, gate_sample_v=1.1792..1.1792, stiff_current_a=0.2443, stiff_gate_v=1.4323..1.4323, clamp_current_ma=130.44, stiff_current_ma=244.3, vdd_sag_v=1.3086, stiff_peak_a=0.2443, stiff_peak_ma=244.3, gate_rise_s=1.0657e-07, gate_fall_s=3.4538e-07, force_window_ns=238.81, stiff_rise_s=1.0743e-07, stiff_fall_s=3.4097e-07, stiff_window_ns=233.55, release_gate_v=0.0001327, stiff_release_gate_v=0.00014336, release_vdd_v=3.3, release_rc_v=3.0045, release_gate_max_v=0.00014336, release_step_v=0.29549, gate_n_fall_s=1.0667e-07, status_delay_ns=5.8755 | force_current met, 130.435 mA (at least 100); force_window met, 238.805 ns (at least 150, at most 400); status_delay met, 5.8755 ns (at most 60); force_current_stiff met, 244.303 mA (at most 500); force_window_stiff met, 233.547 ns (at least 150, at most 400); force_release met, 0.000143362 V (at most 0.2) |
| force_on | slow_bcs | force_hv_start_v=1.1496e-12, gate_n_start_v=1.08, core_v=1.08, force_rise_s=1.0096e-07, clamp_current_a=0.12685, vdd_sample_v=2.0274, gate_sample_v=1.2443..1.2443, stiff_current_a=0.23837, stiff_gate_v=1.441..1.441, clamp_current_ma=126.85, stiff_current_ma=238.37, vdd_sag_v=1.2726, stiff_peak_a=0.23837, stiff_peak_ma=238.37, gate_rise_s=1.0803e-07, gate_fall_s=3.1843e-07, force_window_ns=210.41, stiff_rise_s=1.0831e-07, stiff_fall_s=3.164e-07, stiff_window_ns=208.09, release_gate_v=4.584e-05, stiff_release_gate_v=4.946e-05, release_vdd_v=3.3, release_rc_v=3.0358, release_gate_max_v=4.946e-05, release_step_v=0.26412, gate_n_fall_s=1.0868e-07, status_delay_ns=7.7154 | force_current met, 126.852 mA (at least 100); force_window met, 210.405 ns (at least 150, at most 400); status_delay met, 7.7154 ns (at most 60); force_current_stiff met, 238.368 mA (at most 500); force_window_stiff met, 208.088 ns (at least 150, at most 400); force_release met, 4.94597e-05 V (at most 0.2) |
| force_on | fast_wcs | force_hv_start_v=2.5633e-08, gate_n_start_v=1.32, core_v=1.32, force_rise_s=1.0072e-07, clamp_current_a=0.1264, vdd_sample_v=2.0319, gate_sample_v=1.1672, stiff_current_a=0.30334, stiff_gate_v=1.5398..1.5398, clamp_current_ma=126.4, stiff_current_ma=303.34, vdd_sag_v=1.268, stiff_peak_a=0.30334, stiff_peak_ma=303.34, gate_rise_s=1.0621e-07, gate_fall_s=4.5243e-07, force_window_ns=346.22, stiff_rise_s=1.0647e-07, stiff_fall_s=4.4468e-07, stiff_window_ns=338.21, release_gate_v=0.00013279, stiff_release_gate_v=0.00013717, release_vdd_v=3.2999, release_rc_v=3.0131, release_gate_max_v=0.00013717, release_step_v=0.28676, gate_n_fall_s=1.0647e-07, status_delay_ns=5.7549 | force_current met, 126.398 mA (at least 100); force_window met, 346.217 ns (at least 150, at most 400); status_delay met, 5.7549 ns (at most 60); force_current_stiff met, 303.339 mA (at most 500); force_window_stiff met, 338.211 ns (at least 150, at most 400); force_release met, 0.000137167 V (at most 0.2) |
| force_pulse | slow_cold | vth_v=0.73811, supply_v=3.0035, force_hv_v=2.6889, gate_forced_v=1.4117, vdd_forced_v=2.7816, rc_forced_v=2.993, vdd_peak_v=4.533, gate_min_v=2.8062, pulse_current_a=1.1651, gate_margin_v=2.0681, vdd_top_max=2.932, vdd_top_min=2.932, gate_top_max=2.818, gate_top_min=2.818, vdd_ripple_v=2e-06, gate_ripple_v=3e-06 | force_pulse_peak met, 4.532986 V (at most 5); force_pulse_gate_hold met, 2.06811 V (at least 0); force_pulse_ripple met, 2e-06 V (at most 0.5) |
| force_pulse | fast_hot | vth_v=0.48073, supply_v=3.0035, force_hv_v=2.6535, gate_forced_v=1.4336, vdd_forced_v=2.7589, rc_forced_v=2.9877, vdd_peak_v=4.3819, gate_min_v=2.857, pulse_current_a=1.1218, gate_margin_v=2.3763, vdd_top_max=2.9748, vdd_top_min=2.9748, gate_top_max=2.8675, gate_top_min=2.8674, vdd_ripple_v=2.3e-05, gate_ripple_v=2.3e-05 | force_pulse_peak met, 4.38186 V (at most 5); force_pulse_gate_hold met, 2.37632 V (at least 0); force_pulse_ripple met, 2.3e-05 V (at most 0.5) |
| force_pulse | slow_bcs | vth_v=0.73811, supply_v=3.0035, force_hv_v=2.6587, gate_forced_v=1.442, vdd_forced_v=2.7646, rc_forced_v=2.9883, vdd_peak_v=4.5173, gate_min_v=2.8063, pulse_current_a=1.1652, gate_margin_v=2.0682, vdd_top_max=2.932, vdd_top_min=2.932, gate_top_max=2.8181, gate_top_min=2.8181, vdd_ripple_v=2.2e-05, gate_ripple_v=2.1e-05 | force_pulse_peak met, 4.517304 V (at most 5); force_pulse_gate_hold met, 2.06823 V (at least 0); force_pulse_ripple met, 2.2e-05 V (at most 0.5) |
| force_pulse | fast_wcs | vth_v=0.48073, supply_v=3.6035, force_hv_v=3.2028, gate_forced_v=1.5412, vdd_forced_v=3.2996, rc_forced_v=3.5887, vdd_peak_v=4.8957, gate_min_v=3.2023, pulse_current_a=1.3662, gate_margin_v=2.7216, vdd_top_max=3.3342, vdd_top_min=3.3342, gate_top_max=3.2118, gate_top_min=3.2118, vdd_ripple_v=1.4e-05, gate_ripple_v=1.3e-05 | force_pulse_peak met, 4.895654 V (at most 5); force_pulse_gate_hold met, 2.7216 V (at least 0); force_pulse_ripple met, 1.4e-05 V (at most 0.5) |
| block_pad_diodes | slow_cold | diode_cap_pf=0.23187, diode_cap_0v_pf=0.1491 | diode_cap met, 0.23187 pF (at most 0.7) |
| block_pad_diodes | fast_hot | diode_cap_pf=0.27263, diode_cap_0v_pf=0.15282 | diode_cap met, 0.272632 pF (at most 0.7) |
| block_pad_diodes | slow_bcs | diode_cap_pf=0.23187, diode_cap_0v_pf=0.1491 | diode_cap met, 0.23187 pF (at most 0.7) |
| block_pad_diodes | fast_wcs | diode_cap_pf=0.27263, diode_cap_0v_pf=0.15282 | diode_cap met, 0.272632 pF (at most 0.7) |
| block_tgate | slow_cold | gate_cap_pf=0.054868 | gate_cap met, 0.0548676 pF (at most 0.06) |
| block_tgate | fast_hot | gate_cap_pf=0.056393 | gate_cap met, 0.0563928 pF (at most 0.06) |
| block_tgate | slow_bcs | gate_cap_pf=0.054868 | gate_cap met, 0.0548676 pF (at most 0.06) |
| block_tgate | fast_wcs | gate_cap_pf=0.056393 | gate_cap met, 0.0563928 pF (at most 0.06) |
| block_level_up | slow_cold | core_v=1.08, supply_v=3, force_rise_s=1.0091e-07, shifted_rise_s=1.0491e-07, force_fall_s=2.0191e-07, shifted_fall_s=2.0458e-07, flip_rise_ns=4.004, flip_fall_ns=2.6645, flip_ns=4.004 | force_flip met, 4.004 ns (at most 20) |
| block_level_up | fast_hot | core_v=1.08, supply_v=3, force_rise_s=1.0074e-07, shifted_rise_s=1.032e-07, force_fall_s=2.0173e-07, shifted_fall_s=2.0294e-07, flip_rise_ns=2.4641, flip_fall_ns=1.2072, flip_ns=2.4641 | force_flip met, 2.4641 ns (at most 20) |
| block_level_up | slow_bcs | core_v=1.08, supply_v=3, force_rise_s=1.0091e-07, shifted_rise_s=1.0451e-07, force_fall_s=2.0191e-07, shifted_fall_s=2.0452e-07, flip_rise_ns=3.6082, flip_fall_ns=2.6076, flip_ns=3.6082 | force_flip met, 3.6082 ns (at most 20) |
| block_level_up | fast_wcs | core_v=1.32, supply_v=3.6, force_rise_s=1.0068e-07, shifted_rise_s=1.0268e-07, force_fall_s=2.0168e-07, shifted_fall_s=2.0248e-07, flip_rise_ns=1.9986, flip_fall_ns=0.797, flip_ns=1.9986 | force_flip met, 1.9986 ns (at most 20) |
| block_level_down | slow_cold | core_v=1.08, gate_rise_s=2.2501e-08, status_fall_s=2.3553e-08, status_fall_ns=1.0521 | status_fall met, 1.05209 ns (at most 30) |
| block_level_down | fast_hot | core_v=1.08, gate_rise_s=2.2501e-08, status_fall_s=2.2703e-08, status_fall_ns=0.20109 | status_fall met, 0.20109 ns (at most 30) |
| block_level_down | slow_bcs | core_v=1.08, gate_rise_s=2.2501e-08, status_fall_s=2.3553e-08, status_fall_ns=1.0521 | status_fall met, 1.05209 ns (at most 30) |
| block_level_down | fast_wcs | core_v=1.32, gate_rise_s=2.2501e-08, status_fall_s=2.2893e-08, status_fall_ns=0.39176 | status_fall met, 0.39176 ns (at most 30) |
| block_clamp | slow_cold | clamp_vds=2.5723 | none |
| block_clamp | fast_hot | clamp_vds=2.6751 | none |
| block_clamp | slow_bcs | clamp_vds=2.5723 | none |
| block_clamp | fast_wcs | clamp_vds=2.6751 | none |
