# CMOS2CML_X1: measured figures

Measured values only, after extraction; columns are corners (MOS models, resistor models, VDD, temperature). The word closed is a closed eye.

## Sign-off netlist form: per_finger

| figure | unit | typical (mos_tt, res_typ, 1.20 V, 27 C) | slow (mos_ss, res_wcs, 1.08 V, 125 C) | fast (mos_ff, res_bcs, 1.32 V, -40 C) |
|---|---|---:|---:|---:|
| settled_swing_mVppd | mVppd | 420.3 | 335.7 | 448.8 |
| dc_swing_mVppd | mVppd | 418.8 | 335.0 | 448.0 |
| eye_height_mV | mV | 267.9 | closed | 446.0 |
| eye_height_2p5Gbps_mV | mV | 419.0 | 335.0 | 448.1 |
| eye_height_5Gbps_mV | mV | 418.8 | 319.6 | 448.2 |
| eye_height_8Gbps_mV | mV | 409.9 | closed | 447.6 |
| eye_height_10Gbps_mV | mV | 267.9 | closed | 446.0 |
| eye_height_12p5Gbps_mV | mV | closed | closed | 433.4 |
| eye_height_16Gbps_mV | mV | closed | closed | 220.9 |
| eye_width_ps | ps | 65.00 | closed | 93.00 |
| eye_width_2p5Gbps_ps | ps | 392.0 | 387.0 | 396.0 |
| eye_width_5Gbps_ps | ps | 192.0 | 175.0 | 196.0 |
| eye_width_8Gbps_ps | ps | 109.0 | closed | 120.0 |
| eye_width_10Gbps_ps | ps | 65.00 | closed | 93.00 |
| eye_width_12p5Gbps_ps | ps | closed | closed | 67.00 |
| eye_width_16Gbps_ps | ps | closed | closed | 25.79 |
| max_rate_Gbps | Gbps | 10.50 | 6.500 | 16.00 |
| tail_current_mA | mA | 8.377 | 6.488 | 9.271 |
| predriver_current_mA | mA | 1.378 | 0.8036 | 1.774 |
| output_stage_current_mA | mA | 7.039 | 5.354 | 8.465 |
| power_predriver_mW | mW | 1.654 | 0.8679 | 2.341 |
| power_output_stage_mW | mW | 8.447 | 5.782 | 11.17 |
| power_total_mW | mW | 10.10 | 6.650 | 13.51 |
| energy_per_bit_pJ | pJ | 1.010 | 0.6650 | 1.351 |
| delay_A_to_TX_ps | ps | 129.1 | 200.4 | 87.55 |
| delay_A_to_TX_rise_ps | ps | 126.5 | 196.5 | 86.56 |
| delay_A_to_TX_fall_ps | ps | 131.7 | 204.3 | 88.54 |
| inv1_delay_ps | ps | 25.24 | 39.90 | 16.67 |
| inv1_delay_rise_ps | ps | 24.61 | 38.83 | 16.30 |
| inv1_delay_fall_ps | ps | 25.87 | 40.97 | 17.05 |
| area_um2 | um2 | 533.4 | 533.4 | 533.4 |
| a_capacitance_fF | fF | 43.13 | 41.13 | 45.25 |
| ref_input_capacitance_fF | fF | 12.66 | 11.89 | 13.48 |
| skew_rise_ps | ps | -49.45 | -76.56 | -32.95 |
| skew_fall_ps | ps | -37.43 | -57.14 | -26.87 |

## Other netlist form: multi_finger

| figure | unit | typical (mos_tt, res_typ, 1.20 V, 27 C) | slow (mos_ss, res_wcs, 1.08 V, 125 C) | fast (mos_ff, res_bcs, 1.32 V, -40 C) |
|---|---|---:|---:|---:|
| settled_swing_mVppd | mVppd | 419.6 | 336.0 | 448.4 |
| dc_swing_mVppd | mVppd | 418.8 | 335.0 | 448.0 |
| eye_height_mV | mV | 399.9 | closed | 447.1 |
| eye_height_2p5Gbps_mV | mV | 418.9 | 335.0 | 448.1 |
| eye_height_5Gbps_mV | mV | 418.9 | 333.1 | 448.1 |
| eye_height_8Gbps_mV | mV | 417.4 | 142.5 | 447.7 |
| eye_height_10Gbps_mV | mV | 399.9 | closed | 447.1 |
| eye_height_12p5Gbps_mV | mV | 220.4 | closed | 443.2 |
| eye_height_16Gbps_mV | mV | closed | closed | 399.8 |
| eye_width_ps | ps | 86.00 | closed | 96.00 |
| eye_width_2p5Gbps_ps | ps | 394.0 | 390.0 | 397.0 |
| eye_width_5Gbps_ps | ps | 194.0 | 187.0 | 197.0 |
| eye_width_8Gbps_ps | ps | 116.0 | 62.00 | 121.0 |
| eye_width_10Gbps_ps | ps | 86.00 | closed | 96.00 |
| eye_width_12p5Gbps_ps | ps | 43.00 | closed | 75.00 |
| eye_width_16Gbps_ps | ps | closed | closed | 48.61 |
| max_rate_Gbps | Gbps | 13.00 | 7.500 | 16.00 |
| tail_current_mA | mA | 8.377 | 6.488 | 9.271 |
| predriver_current_mA | mA | 1.208 | 0.7611 | 1.439 |
| output_stage_current_mA | mA | 7.313 | 5.278 | 8.581 |
| power_predriver_mW | mW | 1.449 | 0.8220 | 1.899 |
| power_output_stage_mW | mW | 8.776 | 5.700 | 11.33 |
| power_total_mW | mW | 10.22 | 6.522 | 13.23 |
| energy_per_bit_pJ | pJ | 1.022 | 0.6522 | 1.323 |
| delay_A_to_TX_ps | ps | 109.4 | 169.4 | 74.67 |
| delay_A_to_TX_rise_ps | ps | 108.0 | 166.6 | 74.36 |
| delay_A_to_TX_fall_ps | ps | 110.8 | 172.2 | 74.98 |
| inv1_delay_ps | ps | 25.24 | 39.90 | 16.68 |
| inv1_delay_rise_ps | ps | 24.61 | 38.83 | 16.30 |
| inv1_delay_fall_ps | ps | 25.87 | 40.97 | 17.05 |
| area_um2 | um2 | 533.4 | 533.4 | 533.4 |
| a_capacitance_fF | fF | 38.63 | 36.64 | 40.75 |
| ref_input_capacitance_fF | fF | 12.66 | 11.89 | 13.48 |
| skew_rise_ps | ps | -44.23 | -67.95 | -29.81 |
| skew_fall_ps | ps | -32.66 | -50.48 | -23.30 |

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
