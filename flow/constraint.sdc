current_design trim_logic

create_clock -name clk -period 100 [get_ports clk]
set_input_transition 1.0 [get_ports {clk en}]

# the wrapper's inverters drive the inputs, and each output drives an sg13g2_buf_1 of 2.2 fF
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {bias_ok_n cmp_i_n cmp_q_n}]
set_load 0.0022 [all_outputs]

# En and bias_ok set the reset at once and at any time, and only its release, through the
# synchroniser on clk, is timed.
set_input_delay -clock clk 0 [get_ports {en bias_ok_n}]
set_false_path -from [get_ports {en bias_ok_n}]

# The comparators are strobed on the falling edge and hold their decision until the next strobe.
# They are given 40 ns of that half cycle to decide, and the codes take the answer on the rising
# edge.
set_input_delay -clock clk -clock_fall -max 40 [get_ports {cmp_i_n cmp_q_n}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {cmp_i_n cmp_q_n}]

# The codes, and the decision window that gates the strobe, change on the rising edge and must
# settle within 10 ns, which leaves the dacs and the tias 40 ns before the strobe on the falling edge.
set_output_delay -clock clk -clock_fall -max 40 [get_ports {code_i[*] code_q[*] strobe}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {code_i[*] code_q[*] strobe}]
set_output_delay -clock clk -max 50 [get_ports {cmp_en ready}]
set_output_delay -clock clk -min 0 [get_ports {cmp_en ready}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
