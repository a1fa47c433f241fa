# CML2CMOS_X1: measured figures

Measured values only, after extraction; columns are corners (MOS models, resistor models, VDD, temperature). The word closed is a closed eye.

## Sign-off netlist form: per_finger

| figure | unit | typical (mos_tt, res_typ, 1.20 V, 27 C) | slow (mos_ss, res_wcs, 1.08 V, 125 C) | fast (mos_ff, res_bcs, 1.32 V, -40 C) |
|---|---|---:|---:|---:|
| eye_height_Y_fraction | fraction | closed | closed | 0.9976 |
| eye_width_Y_ps | ps | closed | closed | 77.85 |
| max_rate_150mVppd_Gbps | Gbps | 9.500 | 6.000 | 12.00 |
| max_rate_300mVppd_Gbps | Gbps | 11.50 | 7.500 | 14.00 |
| supply_current_mA | mA | 1.887 | 1.241 | 2.698 |
| delay_fall_FO1_ps | ps | 150.6 | 188.0 | 114.2 |
| delay_fall_FO4_ps | ps | 165.2 | 207.4 | 124.1 |
| delay_rise_FO1_ps | ps | 158.1 | 191.6 | 124.9 |
| delay_rise_FO4_ps | ps | 180.0 | 221.8 | 139.6 |
| inv1_delay_fall_FO1_ps | ps | 25.80 | 40.94 | 16.95 |
| inv1_delay_fall_FO4_ps | ps | 79.40 | 122.1 | 52.88 |
| inv1_delay_rise_FO1_ps | ps | 24.54 | 38.80 | 16.20 |
| inv1_delay_rise_FO4_ps | ps | 72.49 | 113.0 | 49.30 |
| area_um2 | um2 | 675.0 | 675.0 | 675.0 |
| amplifier_current_mA | mA | 0.853 | 0.5444 | 1.273 |
| bit_errors_bits | bits | 24.00 | 16.00 | 0.000 |
| duty_cycle_distortion_UI | UI | -0.07508 | -0.02868 | -0.1067 |
| latency_ps | ps | 144.0 | 180.0 | 116.0 |
| min_swing_mVppd | mVppd | 165.0 | 315.0 | 75.00 |
| preamp1_current_mA | mA | 0.4877 | 0.3265 | 0.6936 |
| preamp2_current_mA | mA | 0.5051 | 0.3434 | 0.7214 |
| reference_current_mA | mA | 0.1038 | 0.07336 | 0.1422 |

## Other netlist form: multi_finger

| figure | unit | typical (mos_tt, res_typ, 1.20 V, 27 C) | slow (mos_ss, res_wcs, 1.08 V, 125 C) | fast (mos_ff, res_bcs, 1.32 V, -40 C) |
|---|---|---:|---:|---:|
| eye_height_Y_fraction | fraction | 0.6388 | 0.6768 | 0.9997 |
| eye_width_Y_ps | ps | 67.59 | 90.59 | 87.39 |
| max_rate_150mVppd_Gbps | Gbps | 11.00 | 7.000 | 13.50 |
| max_rate_300mVppd_Gbps | Gbps | 13.00 | 9.000 | 16.00 |
| supply_current_mA | mA | 1.888 | 1.240 | 2.689 |
| delay_fall_FO1_ps | ps | 130.5 | 162.9 | 99.15 |
| delay_fall_FO4_ps | ps | 144.0 | 181.1 | 108.3 |
| delay_rise_FO1_ps | ps | 137.1 | 166.4 | 108.3 |
| delay_rise_FO4_ps | ps | 158.2 | 195.7 | 122.4 |
| inv1_delay_fall_FO1_ps | ps | 25.80 | 40.94 | 16.95 |
| inv1_delay_fall_FO4_ps | ps | 79.40 | 122.1 | 52.88 |
| inv1_delay_rise_FO1_ps | ps | 24.54 | 38.80 | 16.20 |
| inv1_delay_rise_FO4_ps | ps | 72.49 | 113.0 | 49.30 |
| area_um2 | um2 | 675.0 | 675.0 | 675.0 |
| amplifier_current_mA | mA | 0.853 | 0.5444 | 1.273 |
| bit_errors_bits | bits | 0.000 | 0.000 | 0.000 |
| duty_cycle_distortion_UI | UI | -0.06625 | -0.02779 | -0.09147 |
| latency_ps | ps | 129.0 | 161.0 | 104.0 |
| min_swing_mVppd | mVppd | 110.0 | 205.0 | 45.00 |
| preamp1_current_mA | mA | 0.4877 | 0.3265 | 0.6936 |
| preamp2_current_mA | mA | 0.5051 | 0.3434 | 0.7214 |
| reference_current_mA | mA | 0.1038 | 0.07336 | 0.1422 |
