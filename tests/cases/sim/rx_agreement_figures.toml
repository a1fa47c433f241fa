# RX figures and their independent counterparts, written for tests/test_rx_gates.py: the schematic
# cells/CML2CMOS_X1/CML2CMOS_X1.spice (md5 0c9e8eb3...) at fast, the one corner where its eye is open
# at the corner's rate and swing; the duty-cycle distortion pair is the same run's slow corner's
# (-0.119 UI: at fast it is 0.0003 UI, too near zero for a sign swap to show). bit_errors: the
# per_finger extraction's typical corner (issue 32: 24 over two periods, 12 in the supply-current
# bench's one period), the only count here that is not 0.
[figures]
sense = 1
bit_errors = 24
error_free = true
duty_cycle_distortion_UI = -0.118774
supply_current_mA = 1.67548
eye_height_Y_fraction = 0.999937
eye_width_Y_ps = 82.5156
min_swing_mVppd = 100
max_rate_150mVppd_Gbps = 11
max_rate_300mVppd_Gbps = 12.5
delay_rise_FO1_ps = 140.367
delay_fall_FO1_ps = 140.401
inv1_delay_rise_FO1_ps = 16.1981
inv1_delay_fall_FO1_ps = 16.9524
delay_rise_FO4_ps = 146.85
delay_fall_FO4_ps = 147.167
inv1_delay_rise_FO4_ps = 49.2999
inv1_delay_fall_FO4_ps = 52.8771

[independent]
sense = 1
bit_errors = 24
error_free = true
duty_cycle_distortion_UI = -0.118819
supply_current_mA = 1.67548
eye_height_Y_fraction = 0.999977
eye_width_Y_ps = 83
min_swing_mVppd = 100
max_rate_150mVppd_Gbps = 11
max_rate_300mVppd_Gbps = 12.5
delay_rise_FO1_ps = 140.367
delay_fall_FO1_ps = 140.401
inv1_delay_rise_FO1_ps = 16.1981
inv1_delay_fall_FO1_ps = 16.9524
delay_rise_FO4_ps = 146.85
delay_fall_FO4_ps = 147.167
inv1_delay_rise_FO4_ps = 49.2999
inv1_delay_fall_FO4_ps = 52.8771

# the fast corner's own duty-cycle distortion pair (the same run): the smallest this schematic has
[dcd_fast]
figure = 0.000331202
independent = 0.000331355
