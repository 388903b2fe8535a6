# Haclamp crossings

Every bench of crossings/haclamp.toml was run on the extracted leaves, wired by the hand-written top cell, at the crossings slow_cold, fast_hot, slow_bcs, fast_wcs with `signoff sim crossings/haclamp.toml BENCH... --corner CORNER --samples 0 -j 3`, one call for each corner with all the benches.

| Bench | Corner | Figures | Rows |
|---|---|---|---|
| vdd_pulse | slow_cold | vth_v=0.73827, vdd_peak_v=3.1761, gate_min_v=2.6668, pulse_current_a=1.0456, gate_margin_v=1.9285, bus_drop_v=0.076325, bus_resistance_ohm=0.072997, bus_drop_error_pct=0.0036934 | vdd_peak met, 3.176093 V (at most 5); vdd_peak_typical met, 3.176093 V (at most 5); gate_hold met, 1.92852 V (at least 0); vdd_peak_stretch met, 3.176093 V (at most 4.5); pulse_current met, 1.045555 A (at least 1); bus_drop met, 0.00369341 % (at most 2) |
| vdd_pulse | fast_hot | vth_v=0.48079, vdd_peak_v=2.9253, gate_min_v=2.7899, pulse_current_a=1.0424, gate_margin_v=2.3091, bus_drop_v=0.13414, bus_resistance_ohm=0.12869, bus_drop_error_pct=0.0013418 | vdd_peak met, 2.925338 V (at most 5); vdd_peak_typical met, 2.925338 V (at most 5); gate_hold met, 2.30914 V (at least 0); vdd_peak_stretch met, 2.925338 V (at most 4.5); pulse_current met, 1.042405 A (at least 1); bus_drop met, 0.00134175 % (at most 2) |
| vdd_pulse | slow_bcs | vth_v=0.73827, vdd_peak_v=3.1752, gate_min_v=2.6668, pulse_current_a=1.0456, gate_margin_v=1.9285, bus_drop_v=0.076325, bus_resistance_ohm=0.072997, bus_drop_error_pct=0.0037628 | vdd_peak met, 3.175229 V (at most 5); vdd_peak_typical met, 3.175229 V (at most 5); gate_hold met, 1.92852 V (at least 0); vdd_peak_stretch met, 3.175229 V (at most 4.5); pulse_current met, 1.045554 A (at least 1); bus_drop met, 0.00376285 % (at most 2) |
| vdd_pulse | fast_wcs | vth_v=0.48079, vdd_peak_v=2.9249, gate_min_v=2.7899, pulse_current_a=1.0424, gate_margin_v=2.3091, bus_drop_v=0.13414, bus_resistance_ohm=0.12869, bus_drop_error_pct=0.0012458 | vdd_peak met, 2.924893 V (at most 5); vdd_peak_typical met, 2.924893 V (at most 5); gate_hold met, 2.30914 V (at least 0); vdd_peak_stretch met, 2.924893 V (at most 4.5); pulse_current met, 1.042406 A (at least 1); bus_drop met, 0.00124582 % (at most 2) |
| pad_pulse | slow_cold | pad_peak_v=167.18, core_peak_v=123.85, pad_current_a=1.6573, oxide_peak_v=167.18 | pad_peak missed, 167.1819 V (at most 7); pad_current met, 1.657261 A (at least 1) |
| pad_pulse | fast_hot | pad_peak_v=164.01, core_peak_v=134.81, pad_current_a=1.7213, oxide_peak_v=164.01 | pad_peak missed, 164.0077 V (at most 7); pad_current met, 1.721347 A (at least 1) |
| pad_pulse | slow_bcs | pad_peak_v=167.18, core_peak_v=123.85, pad_current_a=1.6573, oxide_peak_v=167.18 | pad_peak missed, 167.1819 V (at most 7); pad_current met, 1.657261 A (at least 1) |
| pad_pulse | fast_wcs | pad_peak_v=164.01, core_peak_v=134.81, pad_current_a=1.7213, oxide_peak_v=164.01 | pad_peak missed, 164.0077 V (at most 7); pad_current met, 1.721347 A (at least 1) |
| pad_split | slow_cold | split_current_a=1.6573, diode_current_a=0.69254, diode_share=0.41788 | pad_diode_share missed, 0.41788 (at least 0.95) |
| pad_split | fast_hot | split_current_a=1.7213, diode_current_a=0.6643, diode_share=0.38592 | pad_diode_share missed, 0.385918 (at least 0.95) |
| pad_split | slow_bcs | split_current_a=1.6573, diode_current_a=0.69254, diode_share=0.41788 | pad_diode_share missed, 0.41788 (at least 0.95) |
| pad_split | fast_wcs | split_current_a=1.7213, diode_current_a=0.6643, diode_share=0.38592 | pad_diode_share missed, 0.385918 (at least 0.95) |
| ramp | slow_cold | force_hv_low_v=0.041611, force_hv_high_v=1.5483, clamp_excess_ua=0.058068, static_leakage_ua=1.1009e-06 | ramp_off met, 0.058068 uA (at most 10) |
| ramp | fast_hot | force_hv_low_v=0.032179, force_hv_high_v=3.6, clamp_excess_ua=0.33313, static_leakage_ua=0.1668 | ramp_off met, 0.333127 uA (at most 10) |
| ramp | slow_bcs | force_hv_low_v=0.050314, force_hv_high_v=1.5348, clamp_excess_ua=0.057267, static_leakage_ua=1.1009e-06 | ramp_off met, 0.057267 uA (at most 10) |
| ramp | fast_wcs | force_hv_low_v=0.028652, force_hv_high_v=1.2623, clamp_excess_ua=0.5399, static_leakage_ua=0.1668 | ramp_off met, 0.539903 uA (at most 10) |
| step | slow_cold | gate_peak_v=0.004186, clamp_excess_ua=37.06, static_leakage_ua=1.0077e-06 | step_off met, 37.06 uA (at most 100) |
| step | fast_hot | gate_peak_v=0.0063277, clamp_excess_ua=37.286, static_leakage_ua=0.15202 | step_off met, 37.2861 uA (at most 100) |
| step | slow_bcs | gate_peak_v=0.0041858, clamp_excess_ua=37.061, static_leakage_ua=1.0077e-06 | step_off met, 37.0611 uA (at most 100) |
| step | fast_wcs | gate_peak_v=0.0063277, clamp_excess_ua=37.285, static_leakage_ua=0.15202 | step_off met, 37.2849 uA (at most 100) |
| step_release | slow_cold | gate_peak_v=0.0064514, clamp_excess_ua=49.559, static_leakage_ua=7.9129e-07 | release_off met, 49.5594 uA (at most 100) |
| step_release | fast_hot | gate_peak_v=0.010122, clamp_excess_ua=49.925, static_leakage_ua=0.12252 | release_off met, 49.9253 uA (at most 100) |
| step_release | slow_bcs | gate_peak_v=0.0064514, clamp_excess_ua=49.559, static_leakage_ua=7.9129e-07 | release_off met, 49.5593 uA (at most 100) |
| step_release | fast_wcs | gate_peak_v=0.0085566, clamp_excess_ua=49.753, static_leakage_ua=0.14739 | release_off met, 49.7528 uA (at most 100) |
| pad_cap | slow_cold | cap_max_pf=0.56312, cap_0v_pf=0.55041, cap_3v3_pf=0.56312, tgate_ron_max_ohm=548.4 | pad_cap met, 0.563122 pF (at most 0.8) |
| pad_cap | fast_hot | cap_max_pf=0.63072, cap_0v_pf=0.61056, cap_3v3_pf=0.63072, tgate_ron_max_ohm=585.08 | pad_cap met, 0.630725 pF (at most 0.8) |
| pad_cap | slow_bcs | cap_max_pf=0.56312, cap_0v_pf=0.55041, cap_3v3_pf=0.56312, tgate_ron_max_ohm=548.4 | pad_cap met, 0.563122 pF (at most 0.8) |
| pad_cap | fast_wcs | cap_max_pf=0.63072, cap_0v_pf=0.61056, cap_3v3_pf=0.63072, tgate_ron_max_ohm=585.08 | pad_cap met, 0.630725 pF (at most 0.8) |
| standby | slow_cold | vdd_current_ua=1.0914e-05, core_current_ua=2.6656e-09, clamp_leakage_ua=9.1483e-07, supply_current_ua=1.0916e-05 | standby met, 1.09162e-05 uA (at most 1) |
| standby | slow_cold temp=125 | vdd_current_ua=0.016913, core_current_ua=2.3029e-05, clamp_leakage_ua=0.011704, supply_current_ua=0.016936 | standby_hot met, 0.0169363 uA (at most 10) |
| standby | fast_hot | vdd_current_ua=0.17722, core_current_ua=0.00038529, clamp_leakage_ua=0.13857, supply_current_ua=0.1776 | standby met, 0.177603 uA (at most 1) |
| standby | fast_hot temp=125 | vdd_current_ua=0.17722, core_current_ua=0.00038529, clamp_leakage_ua=0.13857, supply_current_ua=0.1776 | standby_hot met, 0.177603 uA (at most 10) |
| standby | slow_bcs | vdd_current_ua=1.0926e-05, core_current_ua=2.6656e-09, clamp_leakage_ua=9.1483e-07, supply_current_ua=1.0929e-05 | standby met, 1.09286e-05 uA (at most 1) |
| standby | slow_bcs temp=125 | vdd_current_ua=0.016913, core_current_ua=2.3029e-05, clamp_leakage_ua=0.011704, supply_current_ua=0.016936 | standby_hot met, 0.0169363 uA (at most 10) |
| standby | fast_wcs | vdd_current_ua=0.21536, core_current_ua=0.00042024, clamp_leakage_ua=0.1668, supply_current_ua=0.21578 | standby met, 0.21578 uA (at most 1) |
| standby | fast_wcs temp=125 | vdd_current_ua=0.21536, core_current_ua=0.00042024, clamp_leakage_ua=0.1668, supply_current_ua=0.21578 | standby_hot met, 0.21578 uA (at most 10) |
| force_on | slow_cold | force_hv_start_v=1.0884e-12, gate_n_start_v=1.08, core_v=1.08, force_rise_s=1.009e-07, clamp_current_a=0.19035, vdd_sample_v=1.3965, gate_sample_v=1.3879, clamp_current_ma=190.35, vdd_sag_v=1.9035, gate_rise_s=1.0615e-07, gate_fall_s=4.3705e-07, force_window_ns=330.9, gate_n_fall_s=1.0623e-07, status_delay_ns=5.3349 | force_current met, 190.346 mA (at least 100); force_window met, 330.897 ns (at least 150, at most 400); status_delay met, 5.3349 ns (at most 60) |
| force_on | fast_hot | force_hv_start_v=3.6457e-08, gate_n_start_v=1.08, core_v=1.08, force_rise_s=1.0072e-07, clamp_current_a=0.19243, vdd_sample_v=1.3757, gate_sample_v=1.3604, clamp_current_ma=192.43, vdd_sag_v=1.9243, gate_rise_s=1.0446e-07, gate_fall_s=2.8326e-07, force_window_ns=178.81, gate_n_fall_s=1.0452e-07, status_delay_ns=3.7966 | force_current met, 192.43 mA (at least 100); force_window met, 178.805 ns (at least 150, at most 400); status_delay met, 3.7966 ns (at most 60) |
| force_on | slow_bcs | force_hv_start_v=1.0879e-12, gate_n_start_v=1.08, core_v=1.08, force_rise_s=1.009e-07, clamp_current_a=0.19035, vdd_sample_v=1.3965, gate_sample_v=1.3879, clamp_current_ma=190.35, vdd_sag_v=1.9035, gate_rise_s=1.0571e-07, gate_fall_s=3.3688e-07, force_window_ns=231.17, gate_n_fall_s=1.0579e-07, status_delay_ns=4.8931 | force_current met, 190.346 mA (at least 100); force_window met, 231.17 ns (at least 150, at most 400); status_delay met, 4.8931 ns (at most 60) |
| force_on | fast_wcs | force_hv_start_v=2.5637e-08, gate_n_start_v=1.32, core_v=1.32, force_rise_s=1.0065e-07, clamp_current_a=0.19243, vdd_sample_v=1.3757, gate_sample_v=1.3604, clamp_current_ma=192.43, vdd_sag_v=1.9243, gate_rise_s=1.0411e-07, gate_fall_s=3.6351e-07, force_window_ns=259.41, gate_n_fall_s=1.0416e-07, status_delay_ns=3.5149 | force_current met, 192.43 mA (at least 100); force_window met, 259.407 ns (at least 150, at most 400); status_delay met, 3.5149 ns (at most 60) |
| block_pad_diodes | slow_cold | diode_cap_pf=0.52227, diode_cap_0v_pf=0.52611 | diode_cap met, 0.522272 pF (at most 0.7) |
| block_pad_diodes | fast_hot | diode_cap_pf=0.58815, diode_cap_0v_pf=0.58574 | diode_cap met, 0.588154 pF (at most 0.7) |
| block_pad_diodes | slow_bcs | diode_cap_pf=0.52227, diode_cap_0v_pf=0.52611 | diode_cap met, 0.522272 pF (at most 0.7) |
| block_pad_diodes | fast_wcs | diode_cap_pf=0.58815, diode_cap_0v_pf=0.58574 | diode_cap met, 0.588154 pF (at most 0.7) |
| block_tgate | slow_cold | gate_cap_pf=0.044591 | gate_cap met, 0.0445913 pF (at most 0.06) |
| block_tgate | fast_hot | gate_cap_pf=0.046116 | gate_cap met, 0.0461165 pF (at most 0.06) |
| block_tgate | slow_bcs | gate_cap_pf=0.044591 | gate_cap met, 0.0445913 pF (at most 0.06) |
| block_tgate | fast_wcs | gate_cap_pf=0.046116 | gate_cap met, 0.0461165 pF (at most 0.06) |
| block_level_up | slow_cold | core_v=1.08, supply_v=3, force_rise_s=1.0091e-07, shifted_rise_s=1.0454e-07, force_fall_s=2.0191e-07, shifted_fall_s=2.0457e-07, flip_rise_ns=3.6337, flip_fall_ns=2.6574, flip_ns=3.6337 | force_flip met, 3.6337 ns (at most 20) |
| block_level_up | fast_hot | core_v=1.08, supply_v=3, force_rise_s=1.0074e-07, shifted_rise_s=1.0294e-07, force_fall_s=2.0173e-07, shifted_fall_s=2.0293e-07, flip_rise_ns=2.1988, flip_fall_ns=1.1966, flip_ns=2.1988 | force_flip met, 2.1988 ns (at most 20) |
| block_level_up | slow_bcs | core_v=1.08, supply_v=3, force_rise_s=1.0091e-07, shifted_rise_s=1.0415e-07, force_fall_s=2.0191e-07, shifted_fall_s=2.0451e-07, flip_rise_ns=3.2438, flip_fall_ns=2.5992, flip_ns=3.2438 | force_flip met, 3.2438 ns (at most 20) |
| block_level_up | fast_wcs | core_v=1.32, supply_v=3.6, force_rise_s=1.0068e-07, shifted_rise_s=1.0248e-07, force_fall_s=2.0168e-07, shifted_fall_s=2.0247e-07, flip_rise_ns=1.8022, flip_fall_ns=0.7897, flip_ns=1.8022 | force_flip met, 1.8022 ns (at most 20) |
| block_level_down | slow_cold | core_v=1.08, gate_rise_s=2.2501e-08, status_fall_s=2.3552e-08, status_fall_ns=1.0516 | status_fall met, 1.05161 ns (at most 30) |
| block_level_down | fast_hot | core_v=1.08, gate_rise_s=2.2501e-08, status_fall_s=2.2702e-08, status_fall_ns=0.20055 | status_fall met, 0.20055 ns (at most 30) |
| block_level_down | slow_bcs | core_v=1.08, gate_rise_s=2.2501e-08, status_fall_s=2.3552e-08, status_fall_ns=1.0516 | status_fall met, 1.05161 ns (at most 30) |
| block_level_down | fast_wcs | core_v=1.32, gate_rise_s=2.2501e-08, status_fall_s=2.2893e-08, status_fall_ns=0.39128 | status_fall met, 0.39128 ns (at most 30) |
| block_clamp | slow_cold | clamp_vds=2.5723 | none |
| block_clamp | fast_hot | clamp_vds=2.6751 | none |
| block_clamp | slow_bcs | clamp_vds=2.5723 | none |
| block_clamp | fast_wcs | clamp_vds=2.6751 | none |
