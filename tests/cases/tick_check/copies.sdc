# WORD TICK
set tick_registers {
    sum history
}
set tick_copies {
    copy
}
