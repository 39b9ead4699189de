# WORD TICK
set tick_registers {
    sum
}
