# Written for the tests: a pair of figure sets that agree (rounded from a 5 Gb/s typical run of the
# hand-written CMOS2CML_X1), with rise and fall delays far enough apart that a swap must show.
[prbs]
swing_mVppd = 437.0
sense = 1
eye_height_mV = 416.0
eye_width_ps = 197.0
max_rate_Gbps = 5.0
supply_current_mA = 8.40
tail_current_mA = 8.10
total_power_mW = 10.08
predriver_power_mW = 0.311
output_stage_power_mW = 9.72
delay_tx_rise_ps = 120.0
delay_tx_fall_ps = 100.0
delay_tx_ps = 110.0
delay_rx_beyond_line_rise_ps = 127.0
delay_rx_beyond_line_fall_ps = 104.0
delay_rx_beyond_line_ps = 115.5
ref_inv_rise_ps = 24.6
ref_inv_fall_ps = 30.9
ref_inv_delay_ps = 27.75

[independent]
swing_mVppd = 419.0
sense = 1
eye_height_mV = 432.0
eye_width_ps = 198.0
max_rate_Gbps = 5.0
supply_current_mA = 8.64
tail_current_mA = 8.38
total_power_mW = 10.37
predriver_power_mW = 0.313
output_stage_power_mW = 10.05
delay_tx_rise_ps = 126.0
delay_tx_fall_ps = 101.0
delay_tx_ps = 113.5
delay_rx_beyond_line_rise_ps = 128.3
delay_rx_beyond_line_fall_ps = 103.0
delay_rx_beyond_line_ps = 115.65
ref_inv_rise_ps = 24.6
ref_inv_fall_ps = 30.9
ref_inv_delay_ps = 27.75
