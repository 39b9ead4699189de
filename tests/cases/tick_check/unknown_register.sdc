# WORD TICK
set tick_registers {
    sum history carry
}
set tick_cells [get_cells -regexp [format {(%s)(\\?\[[0-9]+\\?\])*\$_.*} [join $tick_registers |]]]
set_multicycle_path 2 -setup -from $tick_cells -to $tick_cells
set_multicycle_path 1 -hold -from $tick_cells -to $tick_cells
