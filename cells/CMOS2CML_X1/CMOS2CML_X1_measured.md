# CMOS2CML_X1: measured figures

Measured values only; columns are corners (MOS models, resistor models, VDD, temperature).

| figure | unit | typical (mos_tt, res_typ, 1.20 V, 27 C) | slow (mos_ss, res_wcs, 1.08 V, 125 C) |
|---|---|---:|---:|
| swing_mVppd | mVppd | 420.8 | 197.8 |
| eye_height_mV | mV | 324.0 | -340.3 |
| eye_height_10Gbps_mV | mV | 324.0 | -340.3 |
| eye_height_12p5Gbps_mV | mV | -365.5 | -343.0 |
| eye_height_16Gbps_mV | mV | -437.0 | -360.1 |
| eye_height_20Gbps_mV | mV | -444.2 | -350.6 |
| eye_height_2p5Gbps_mV | mV | 418.9 | 335.0 |
| eye_height_5Gbps_mV | mV | 419.7 | 335.7 |
| eye_height_8Gbps_mV | mV | 422.5 | -284.2 |
| eye_width_ps | ps | 62.00 | 0.000 |
| supply_current_mA | mA | 8.617 | 6.439 |
| tail_current_mA | mA | 7.569 | 6.049 |
| power_predriver_mW | mW | 1.257 | 0.4215 |
| power_output_mW | mW | 9.083 | 6.533 |
| power_total_mW | mW | 10.34 | 6.954 |
| delay_A_to_out_ps | ps | 107.9 | 178.6 |
| delay_A_to_out_rise_ps | ps | 104.2 | 173.7 |
| delay_A_to_out_fall_ps | ps | 111.6 | 183.4 |
| inv1_delay_ps | ps | 25.14 | 38.57 |
| inv1_delay_rise_ps | ps | 24.46 | 37.48 |
| inv1_delay_fall_ps | ps | 25.81 | 39.67 |
| max_rate_Gbps | Gbps | 10.00 | 5.000 |
| area_um2 | um2 | 533.4 | 533.4 |
