# The demo block's constraints. Written by exitswing/timing_setup.py from spec.toml [demo],
# which says why each value is what it is; do not edit (python3 -m exitswing.timing_setup).
# Units: ns and pF, the kit's sg13g2_stdcell Liberty units.
create_clock -name core_clock -period 1.25 [get_ports clk]
set_input_delay -clock core_clock 0.25 [all_inputs -no_clocks]
set_output_delay -clock core_clock 0.25 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.1 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 0.25 [current_design]
set_max_capacitance 0.035 [current_design]
set_max_fanout 8 [current_design]
