# CMOS2CML_X1: measured figures

Measured values only; columns are corners (MOS models, resistor models, VDD, temperature).

| figure | unit | typical (mos_tt, res_typ, 1.20 V, 27 C) | slow (mos_ss, res_wcs, 1.08 V, 125 C) |
|---|---|---:|---:|
| swing_mVppd | mVppd | 386.2 | 197.3 |
| eye_height_mV | mV | 102.8 | -340.3 |
| eye_height_10Gbps_mV | mV | 102.8 | -340.3 |
| eye_height_12p5Gbps_mV | mV | -325.5 | -343.6 |
| eye_height_16Gbps_mV | mV | -441.4 | -355.8 |
| eye_height_20Gbps_mV | mV | -449.1 | -352.1 |
| eye_height_2p5Gbps_mV | mV | 418.9 | 335.1 |
| eye_height_5Gbps_mV | mV | 419.7 | 334.1 |
| eye_height_8Gbps_mV | mV | 422.3 | -250.8 |
| eye_width_ps | ps | 36.00 | 0.000 |
| supply_current_mA | mA | 8.641 | 6.426 |
| tail_current_mA | mA | 7.524 | 5.987 |
| power_predriver_mW | mW | 1.341 | 0.4742 |
| power_output_mW | mW | 9.029 | 6.466 |
| power_total_mW | mW | 10.37 | 6.940 |
| delay_A_to_out_ps | ps | 113.7 | 189.1 |
| delay_A_to_out_rise_ps | ps | 109.7 | 190.4 |
| delay_A_to_out_fall_ps | ps | 117.8 | 187.9 |
| inv1_delay_ps | ps | 25.14 | 38.57 |
| inv1_delay_rise_ps | ps | 24.46 | 37.48 |
| inv1_delay_fall_ps | ps | 25.81 | 39.67 |
| max_rate_Gbps | Gbps | 8.000 | 5.000 |
| area_um2 | um2 | 555.2 | 555.2 |
