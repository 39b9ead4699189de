// Top of the lane logic for the flow, tx_core and rx_core on unrelated clocks.
module lane_logic #(
    parameter int unsigned CAL_SETTLE     = 8,
    parameter int unsigned CAL_READ       = 64,
    parameter int unsigned CAL_TIMEOUT    = 8192,
    parameter int unsigned DETECT_TIMEOUT = 20480,
    parameter int unsigned LOCK_CLOCKS    = 4096,
    parameter int unsigned SWEEP_SETTLE   = 384,
    parameter int unsigned THR_SETTLE     = 4,
    parameter int unsigned SEARCH_WORDS   = 32,
    parameter int unsigned SKEW           = 4096,
    parameter logic [6:0]  SEED           = 7'h7F
) (
    input  logic        tx_clk250,
    input  logic        tx_clk125,
    input  logic        tx_rst_n,
    input  logic        tx_reg_write,
    input  logic [1:0]  tx_reg_addr,
    input  logic [15:0] tx_reg_wdata,
    output logic [15:0] tx_reg_rdata,
    output logic [7:0]  d,
    output logic        idle,
    output logic [9:0]  seg,

    input  logic        rx_clk250,
    input  logic        rx_clk125,
    input  logic        rx_rst_n,
    input  logic [7:0]  dq,
    input  logic [7:0]  eq,
    input  logic [2:0]  rx_reg_addr,
    output logic [31:0] rx_reg_rdata,
    output logic [3:0]  dly,
    output logic [3:0]  wt,
    output logic [5:0]  thr,
    output logic [4:0]  trim_de,
    output logic [4:0]  trim_ee,
    output logic [4:0]  trim_do,
    output logic [4:0]  trim_eo,
    output logic [5:0]  code,
    output logic [15:0] word,
    output logic        word_valid,
    output logic        train_done,
    output logic        train_pass,
    output logic        train_fail
);

    // SCHEDULE
    // Each transmit phase covers the receiver's longest step for it and the reset skew.
    localparam int unsigned SEARCH_CLOCKS = 6 * (THR_SETTLE + SEARCH_WORDS);
    localparam int unsigned SWEEP_CLOCKS  = 256 * (SWEEP_SETTLE + SEARCH_CLOCKS);
    localparam logic [15:0] ALIGN_WORD    = 16'hFF00;

    tx_core #(
        .IDLE_FIRST(CAL_TIMEOUT + SKEW),
        .PRBS_FIRST(LOCK_CLOCKS + SWEEP_CLOCKS + SKEW),
        .IDLE_SECOND(CAL_TIMEOUT + SKEW),
        .PRBS_SECOND(LOCK_CLOCKS + SKEW),
        .ALIGN_WORDS(4),
        .ALIGN_WORD(ALIGN_WORD),
        .SEED(SEED)
    ) tx (
        .clk250(tx_clk250), .clk125(tx_clk125), .rst_n(tx_rst_n),
        .reg_write(tx_reg_write), .reg_addr(tx_reg_addr), .reg_wdata(tx_reg_wdata),
        .reg_rdata(tx_reg_rdata), .d(d), .idle(idle), .seg(seg)
    );

    rx_core #(
        .CAL_SETTLE(CAL_SETTLE),
        .CAL_READ(CAL_READ),
        .CAL_TIMEOUT(CAL_TIMEOUT),
        .DETECT_TIMEOUT(DETECT_TIMEOUT),
        .LOCK_CLOCKS(LOCK_CLOCKS),
        .SWEEP_SETTLE(SWEEP_SETTLE),
        .THR_SETTLE(THR_SETTLE),
        .SEARCH_WORDS(SEARCH_WORDS),
        .ALIGN_WORD(ALIGN_WORD)
    ) rx (
        .clk250(rx_clk250), .clk125(rx_clk125), .rst_n(rx_rst_n), .dq(dq), .eq(eq),
        .reg_addr(rx_reg_addr), .reg_rdata(rx_reg_rdata),
        .dly(dly), .wt(wt), .thr(thr),
        .trim_de(trim_de), .trim_ee(trim_ee), .trim_do(trim_do), .trim_eo(trim_eo),
        .code(code), .word(word), .word_valid(word_valid),
        .train_done(train_done), .train_pass(train_pass), .train_fail(train_fail)
    );

endmodule
