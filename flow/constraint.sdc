current_design lane_logic

# CLOCKS
# tx_ser and rx_deser divide the two dies' clocks and drive these ports.
create_clock -name tx_clk250 -period 4.0 [get_ports tx_clk250]
create_clock -name tx_clk125 -period 8.0 [get_ports tx_clk125]
create_clock -name rx_clk250 -period 4.0 [get_ports rx_clk250]
create_clock -name rx_clk125 -period 8.0 [get_ports rx_clk125]

# The transmit and receive sides run on unrelated clocks and share no path.
set_clock_groups -asynchronous \
    -group {tx_clk250 tx_clk125} \
    -group {rx_clk250 rx_clk125}

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVE AND LOAD
# One logic input and its route a port, as in the deser_timing deck.
set_input_transition 0.15 [all_inputs]
set_load 0.015 [all_outputs]

# CELL TIMING (ns)
# One SDC serves every Liberty corner, so each figure is the worse of the ss and ff runs.
# rx_deser: latest dq or eq change after the falling clk250 (deser_timing deck, clk_to_q_ps)
set deser_clk_to_data_ss 0.16107    ;# ss, commit 2afeef8
set deser_clk_to_data_ff 0.11791    ;# ff, commit 2afeef8
# tx_ser: setup and hold of d[7:0] at its capture flip-flops against the falling clk250
# (the tx_ser_capture deck, signoff sim signoff/lane.toml tx_ser_capture, setup_ps and hold_ps). A negative
# hold lets d change that long ahead of the edge.
set ser_setup_ss 0.2544             ;# ss, commit 2afeef8
set ser_setup_ff 0.1647             ;# ff, commit 2afeef8
set ser_hold_ss -0.1183             ;# ss, commit 2afeef8
set ser_hold_ff -0.0478             ;# ff, commit 2afeef8

set deser_clk_to_data [expr {max($deser_clk_to_data_ss, $deser_clk_to_data_ff)}]
set ser_setup [expr {max($ser_setup_ss, $ser_setup_ff)}]
set ser_hold [expr {max($ser_hold_ss, $ser_hold_ff)}]

# CELL PORTS
# The cells launch and capture on the falling clk250 at their own clock output, which is this
# port's edge, so the logic's clock tree counts against these budgets and no latency is
# credited. The deck gives the latest change only, so hold takes no credit for the cells' delay.
set deser_data [get_ports {dq[*] eq[*]}]
set_input_delay -clock rx_clk250 -clock_fall -max $deser_clk_to_data $deser_data
set_input_delay -clock rx_clk250 -clock_fall -min 0.0 $deser_data

set ser_data [get_ports {d[*]}]
set_output_delay -clock tx_clk250 -clock_fall -max $ser_setup $ser_data
set_output_delay -clock tx_clk250 -clock_fall -min [expr {-$ser_hold}] $ser_data

# HOST AND CONTROL PORTS
# Registers, resets, status and the analog controls have no measured budget. Each side of a
# port gets a quarter of the clk250 period.
set quarter 1.0
set tx_inputs [get_ports {tx_rst_n tx_reg_write tx_reg_addr[*] tx_reg_wdata[*]}]
set tx_outputs [get_ports {tx_reg_rdata[*] idle seg[*]}]
set rx_inputs [get_ports {rx_rst_n rx_reg_addr[*]}]
set rx_outputs [get_ports {rx_reg_rdata[*] dly[*] wt[*] thr[*] trim_de[*] trim_ee[*] trim_do[*] \
    trim_eo[*] code[*] word[*] word_valid train_done train_pass train_fail}]

set_input_delay -clock tx_clk250 -max $quarter $tx_inputs
set_input_delay -clock tx_clk250 -min 0.0 $tx_inputs
set_output_delay -clock tx_clk250 -max $quarter $tx_outputs
set_output_delay -clock tx_clk250 -min 0.0 $tx_outputs
set_input_delay -clock rx_clk250 -max $quarter $rx_inputs
set_input_delay -clock rx_clk250 -min 0.0 $rx_inputs
set_output_delay -clock rx_clk250 -max $quarter $rx_outputs
set_output_delay -clock rx_clk250 -min 0.0 $rx_outputs

# WORD TICK
# rx_core's sequencer, loop filter and word figures load only at the word tick, every second
# rx_clk250 edge, and between themselves they see only registers that also load then. Their
# paths to each other therefore have two periods, and hold is checked at the launching edge.
# Every other path into these registers (the histories, the first-chunk registers, the
# checker, half and its copies) keeps one period.
set tick_registers {
    state cause second timer elapsed dly_code wt_code thr_code thr_search thr_loop thr_held
    code_bin integral phase_acc loops_on thr_votes pass_words cal_step cal_reading
    cal_high_first cal_live_first cal_edge cal_quiet cal_high_seen cal_low_seen trim_codes
    cal_count cal_above cal_near cal_gap cal_code detect_words detect_hits point search_bit
    search_inside margin margin_last best_margin margin_point best_pending best_valid best_map
    best_count best_dly best_wt best_code pick_row pick_before pick_found pick_column
    pick_seen pick_bits pick_ones pick_rank pick_middle offset align_offset align_seen
    align_window word_votes word_ones word_beyond loop_phase loop_level phase_drive
    clean_words word word_valid
}
# The sequencer and the best map load on registered copies of half, which keep their enables
# off half's fanout. The copies load at every edge and are not tick registers.
# flow/tick_check.py takes them as equal to half and proves that they stay so.
set tick_copies {
    step_tick map_tick
}
# The netlist keeps each register's name with its indices, which STA escapes.
set tick_cells [get_cells -regexp [format {rx\.(%s)(\\?\[[0-9]+\\?\])*\$_.*} [join $tick_registers |]]]
set_multicycle_path 2 -setup -from $tick_cells -to $tick_cells
set_multicycle_path 1 -hold -from $tick_cells -to $tick_cells
