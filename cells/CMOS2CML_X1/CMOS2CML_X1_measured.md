# CMOS2CML_X1: measured figures

Measured values only, after extraction; columns are corners (MOS models, resistor models, VDD, temperature). The word closed is a closed eye.

## Sign-off netlist form: per_finger

| figure | unit | typical (mos_tt, res_typ, 1.20 V, 27 C) | slow (mos_ss, res_wcs, 1.08 V, 125 C) | fast (mos_ff, res_bcs, 1.32 V, -40 C) |
|---|---|---:|---:|---:|
| settled_swing_mVppd | mVppd | 387.1 | 317.8 | 408.2 |
| dc_swing_mVppd | mVppd | 385.7 | 317.0 | 407.4 |
| eye_height_mV | mV | 257.0 | closed | 405.9 |
| eye_height_2p5Gbps_mV | mV | 385.8 | 317.0 | 407.6 |
| eye_height_5Gbps_mV | mV | 385.6 | 305.0 | 407.6 |
| eye_height_8Gbps_mV | mV | 381.4 | closed | 407.1 |
| eye_height_10Gbps_mV | mV | 257.0 | closed | 405.9 |
| eye_height_12p5Gbps_mV | mV | closed | closed | 394.0 |
| eye_height_16Gbps_mV | mV | closed | closed | 214.4 |
| eye_width_ps | ps | 65.03 | closed | 93.31 |
| eye_width_2p5Gbps_ps | ps | 391.6 | 386.8 | 395.4 |
| eye_width_5Gbps_ps | ps | 191.3 | 175.6 | 195.5 |
| eye_width_8Gbps_ps | ps | 108.6 | closed | 119.9 |
| eye_width_10Gbps_ps | ps | 65.03 | closed | 93.31 |
| eye_width_12p5Gbps_ps | ps | closed | closed | 67.52 |
| eye_width_16Gbps_ps | ps | closed | closed | 26.46 |
| max_rate_Gbps | Gbps | 10.50 | 6.500 | 16.00 |
| tail_current_mA | mA | 7.714 | 6.140 | 8.432 |
| predriver_current_mA | mA | 1.374 | 0.8021 | 1.765 |
| output_stage_current_mA | mA | 6.521 | 5.081 | 7.729 |
| power_predriver_mW | mW | 1.649 | 0.8663 | 2.330 |
| power_output_stage_mW | mW | 7.825 | 5.488 | 10.20 |
| power_total_mW | mW | 9.474 | 6.354 | 12.53 |
| energy_per_bit_pJ | pJ | 0.9474 | 0.6354 | 1.253 |
| delay_A_to_TX_ps | ps | 129.1 | 200.3 | 87.57 |
| delay_A_to_TX_rise_ps | ps | 126.3 | 196.3 | 86.52 |
| delay_A_to_TX_fall_ps | ps | 131.8 | 204.4 | 88.62 |
| inv1_delay_ps | ps | 25.24 | 39.90 | 16.68 |
| inv1_delay_rise_ps | ps | 24.61 | 38.83 | 16.30 |
| inv1_delay_fall_ps | ps | 25.87 | 40.97 | 17.05 |
| area_um2 | um2 | 533.4 | 533.4 | 533.4 |
| a_capacitance_fF | fF | 43.13 | 41.13 | 45.25 |
| ref_input_capacitance_fF | fF | 12.66 | 11.89 | 13.48 |
| skew_rise_ps | ps | -48.92 | -76.00 | -32.56 |
| skew_fall_ps | ps | -38.16 | -58.01 | -27.28 |

## Other netlist form: multi_finger

| figure | unit | typical (mos_tt, res_typ, 1.20 V, 27 C) | slow (mos_ss, res_wcs, 1.08 V, 125 C) | fast (mos_ff, res_bcs, 1.32 V, -40 C) |
|---|---|---:|---:|---:|
| settled_swing_mVppd | mVppd | 386.5 | 318.1 | 407.8 |
| dc_swing_mVppd | mVppd | 385.7 | 317.0 | 407.4 |
| eye_height_mV | mV | 375.8 | closed | 406.4 |
| eye_height_2p5Gbps_mV | mV | 385.8 | 317.1 | 407.5 |
| eye_height_5Gbps_mV | mV | 385.7 | 315.6 | 407.6 |
| eye_height_8Gbps_mV | mV | 384.6 | 139.5 | 407.2 |
| eye_height_10Gbps_mV | mV | 375.8 | closed | 406.4 |
| eye_height_12p5Gbps_mV | mV | 214.0 | closed | 403.3 |
| eye_height_16Gbps_mV | mV | closed | closed | 368.5 |
| eye_width_ps | ps | 85.63 | closed | 95.94 |
| eye_width_2p5Gbps_ps | ps | 393.8 | 390.1 | 396.6 |
| eye_width_5Gbps_ps | ps | 193.8 | 187.0 | 196.6 |
| eye_width_8Gbps_ps | ps | 116.3 | 62.59 | 121.6 |
| eye_width_10Gbps_ps | ps | 85.63 | closed | 95.94 |
| eye_width_12p5Gbps_ps | ps | 43.15 | closed | 74.48 |
| eye_width_16Gbps_ps | ps | closed | closed | 48.12 |
| max_rate_Gbps | Gbps | 13.00 | 7.500 | 16.00 |
| tail_current_mA | mA | 7.714 | 6.140 | 8.432 |
| predriver_current_mA | mA | 1.202 | 0.7595 | 1.431 |
| output_stage_current_mA | mA | 6.761 | 5.007 | 7.829 |
| power_predriver_mW | mW | 1.443 | 0.8203 | 1.889 |
| power_output_stage_mW | mW | 8.113 | 5.407 | 10.33 |
| power_total_mW | mW | 9.556 | 6.228 | 12.22 |
| energy_per_bit_pJ | pJ | 0.9556 | 0.6228 | 1.222 |
| delay_A_to_TX_ps | ps | 109.3 | 169.3 | 74.65 |
| delay_A_to_TX_rise_ps | ps | 107.8 | 166.4 | 74.29 |
| delay_A_to_TX_fall_ps | ps | 110.9 | 172.2 | 75.02 |
| inv1_delay_ps | ps | 25.24 | 39.90 | 16.68 |
| inv1_delay_rise_ps | ps | 24.61 | 38.83 | 16.30 |
| inv1_delay_fall_ps | ps | 25.87 | 40.97 | 17.05 |
| area_um2 | um2 | 533.4 | 533.4 | 533.4 |
| a_capacitance_fF | fF | 38.63 | 36.64 | 40.75 |
| ref_input_capacitance_fF | fF | 12.66 | 11.89 | 13.48 |
| skew_rise_ps | ps | -43.81 | -67.51 | -29.50 |
| skew_fall_ps | ps | -33.21 | -51.14 | -23.61 |

## Bench check: stimulus eye at A (x VDD), sign-off runs

| rate | typical | slow | fast |
|---|---:|---:|---:|
| 2p5Gbps | 1.000 | 1.000 | 1.000 |
| 5Gbps | 1.000 | 0.997 | 1.000 |
| 6p5Gbps | - | 0.996 | - |
| 7Gbps | - | 0.994 | - |
| 8Gbps | 0.997 | 0.989 | 0.999 |
| 10Gbps | 0.995 | 0.976 | 0.997 |
| 10p5Gbps | 0.994 | - | - |
| 11Gbps | 0.993 | - | - |
| 12p5Gbps | 0.988 | 0.963 | 0.996 |
| 16Gbps | 0.972 | 0.947 | 0.993 |
