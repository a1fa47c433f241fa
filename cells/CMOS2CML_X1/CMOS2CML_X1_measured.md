# CMOS2CML_X1: measured figures

Measured values only, after extraction; columns are corners (MOS models, resistor models, VDD, temperature). The word closed is a closed eye.

## Sign-off netlist form: per_finger

| figure | unit | typical (mos_tt, res_typ, 1.20 V, 27 C) | slow (mos_ss, res_wcs, 1.08 V, 125 C) | fast (mos_ff, res_bcs, 1.32 V, -40 C) |
|---|---|---:|---:|---:|
| settled_swing_mVppd | mVppd | 380.0 | 312.0 | 400.9 |
| dc_swing_mVppd | mVppd | 378.5 | 311.0 | 400.1 |
| eye_height_mV | mV | 242.0 | closed | 397.8 |
| eye_height_2p5Gbps_mV | mV | 378.6 | 311.0 | 400.2 |
| eye_height_5Gbps_mV | mV | 378.4 | 295.5 | 400.3 |
| eye_height_8Gbps_mV | mV | 373.0 | closed | 399.6 |
| eye_height_10Gbps_mV | mV | 242.0 | closed | 397.8 |
| eye_height_12p5Gbps_mV | mV | closed | closed | 385.0 |
| eye_height_16Gbps_mV | mV | closed | closed | 193.1 |
| eye_width_ps | ps | 62.54 | closed | 93.05 |
| eye_width_2p5Gbps_ps | ps | 391.3 | 386.0 | 395.3 |
| eye_width_5Gbps_ps | ps | 190.9 | 174.0 | 195.3 |
| eye_width_8Gbps_ps | ps | 107.7 | closed | 119.7 |
| eye_width_10Gbps_ps | ps | 62.54 | closed | 93.05 |
| eye_width_12p5Gbps_ps | ps | closed | closed | 66.59 |
| eye_width_16Gbps_ps | ps | closed | closed | 23.43 |
| max_rate_Gbps | Gbps | 10.50 | 6.000 | 16.00 |
| tail_current_mA | mA | 7.570 | 6.023 | 8.280 |
| load_current_mA | mA | 3.786 | 2.913 | 4.279 |
| predriver_current_mA | mA | 1.392 | 0.8111 | 1.802 |
| output_stage_current_mA | mA | 6.375 | 4.975 | 7.586 |
| power_predriver_mW | mW | 1.671 | 0.8760 | 2.379 |
| power_output_stage_mW | mW | 7.650 | 5.373 | 10.01 |
| power_total_mW | mW | 9.321 | 6.249 | 12.39 |
| energy_per_bit_pJ | pJ | 0.9321 | 0.6249 | 1.239 |
| delay_A_to_TX_ps | ps | 130.6 | 202.6 | 88.67 |
| delay_A_to_TX_rise_ps | ps | 127.7 | 198.2 | 87.54 |
| delay_A_to_TX_fall_ps | ps | 133.6 | 207.0 | 89.79 |
| inv1_delay_ps | ps | 25.24 | 39.90 | 16.68 |
| inv1_delay_rise_ps | ps | 24.61 | 38.83 | 16.30 |
| inv1_delay_fall_ps | ps | 25.87 | 40.97 | 17.05 |
| area_um2 | um2 | 671.3 | 671.3 | 671.3 |
| a_capacitance_fF | fF | 43.26 | 41.26 | 45.38 |
| ref_input_capacitance_fF | fF | 12.66 | 11.89 | 13.48 |
| skew_rise_ps | ps | -50.16 | -78.01 | -33.41 |
| skew_fall_ps | ps | -38.72 | -58.75 | -27.60 |

## Other netlist form: multi_finger

| figure | unit | typical (mos_tt, res_typ, 1.20 V, 27 C) | slow (mos_ss, res_wcs, 1.08 V, 125 C) | fast (mos_ff, res_bcs, 1.32 V, -40 C) |
|---|---|---:|---:|---:|
| settled_swing_mVppd | mVppd | 379.3 | 312.0 | 400.5 |
| dc_swing_mVppd | mVppd | 378.5 | 311.0 | 400.1 |
| eye_height_mV | mV | 362.8 | closed | 399.1 |
| eye_height_2p5Gbps_mV | mV | 378.6 | 311.0 | 400.2 |
| eye_height_5Gbps_mV | mV | 378.5 | 309.4 | 400.2 |
| eye_height_8Gbps_mV | mV | 376.9 | 120.3 | 399.9 |
| eye_height_10Gbps_mV | mV | 362.8 | closed | 399.1 |
| eye_height_12p5Gbps_mV | mV | 189.8 | closed | 394.4 |
| eye_height_16Gbps_mV | mV | closed | closed | 353.0 |
| eye_width_ps | ps | 84.81 | closed | 95.73 |
| eye_width_2p5Gbps_ps | ps | 393.4 | 389.4 | 396.4 |
| eye_width_5Gbps_ps | ps | 193.4 | 186.0 | 196.5 |
| eye_width_8Gbps_ps | ps | 115.8 | 55.84 | 121.4 |
| eye_width_10Gbps_ps | ps | 84.81 | closed | 95.73 |
| eye_width_12p5Gbps_ps | ps | 39.80 | closed | 74.13 |
| eye_width_16Gbps_ps | ps | closed | closed | 46.97 |
| max_rate_Gbps | Gbps | 12.50 | 7.500 | 16.00 |
| tail_current_mA | mA | 7.570 | 6.023 | 8.280 |
| load_current_mA | mA | 3.786 | 2.913 | 4.279 |
| predriver_current_mA | mA | 1.229 | 0.7711 | 1.471 |
| output_stage_current_mA | mA | 6.614 | 4.905 | 7.682 |
| power_predriver_mW | mW | 1.475 | 0.8328 | 1.942 |
| power_output_stage_mW | mW | 7.937 | 5.297 | 10.14 |
| power_total_mW | mW | 9.412 | 6.130 | 12.08 |
| energy_per_bit_pJ | pJ | 0.9412 | 0.613 | 1.208 |
| delay_A_to_TX_ps | ps | 110.9 | 171.6 | 75.72 |
| delay_A_to_TX_rise_ps | ps | 109.1 | 168.2 | 75.27 |
| delay_A_to_TX_fall_ps | ps | 112.6 | 174.9 | 76.16 |
| inv1_delay_ps | ps | 25.24 | 39.90 | 16.68 |
| inv1_delay_rise_ps | ps | 24.61 | 38.83 | 16.30 |
| inv1_delay_fall_ps | ps | 25.87 | 40.97 | 17.05 |
| area_um2 | um2 | 671.3 | 671.3 | 671.3 |
| a_capacitance_fF | fF | 38.76 | 36.77 | 40.88 |
| ref_input_capacitance_fF | fF | 12.66 | 11.89 | 13.48 |
| skew_rise_ps | ps | -45.04 | -69.52 | -30.35 |
| skew_fall_ps | ps | -33.80 | -52.06 | -23.96 |

## Bench check: stimulus eye at A (x VDD), sign-off runs

| rate | typical | slow | fast |
|---|---:|---:|---:|
| 2p5Gbps | 1.000 | 1.000 | 1.000 |
| 5Gbps | 1.000 | 0.997 | 1.000 |
| 6Gbps | - | 0.997 | - |
| 6p5Gbps | - | 0.996 | - |
| 8Gbps | 0.997 | 0.989 | 0.999 |
| 10Gbps | 0.995 | 0.976 | 0.997 |
| 10p5Gbps | 0.994 | - | - |
| 11Gbps | 0.993 | - | - |
| 12p5Gbps | 0.988 | 0.963 | 0.996 |
| 16Gbps | 0.971 | 0.947 | 0.993 |
