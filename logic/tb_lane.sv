`timescale 1ns/1ps
// Training testbench top: clocks, reset release per side and monitors around lane_logic.
module tb_lane #(
    parameter int unsigned CAL_SETTLE     = 8,
    parameter int unsigned CAL_READ       = 64,
    parameter int unsigned CAL_TIMEOUT    = 8192,
    parameter int unsigned DETECT_TIMEOUT = 20480,
    parameter int unsigned LOCK_CLOCKS    = 4096,
    parameter int unsigned SWEEP_SETTLE   = 384,
    parameter int unsigned THR_SETTLE     = 4,
    parameter int unsigned SEARCH_WORDS   = 32,
    parameter int unsigned SKEW           = 4096,
    parameter logic [6:0]  SEED           = 7'h7F,
    parameter int unsigned TX_RELEASE     = 16,   // clk250 periods
    parameter int unsigned RX_RELEASE     = 16,
    parameter int unsigned BATCH          = 4     // clk250 periods a harness call
) ();

    // CLOCKS AND RESETS
    // One clock serves both sides: the model's latency stands for the forwarded clock path.
    logic clk250 = 1'b0;
    logic clk125 = 1'b0;
    always #2 clk250 = ~clk250;
    always #4 clk125 = ~clk125;

    // Both resets fall at 0.5 ns, so the falling-edge d register is reset by the
    // edge itself and not only at its first clock, where the model reads d.
    logic tx_rst_n = 1'b1;
    logic rx_rst_n = 1'b1;
    initial begin
        #0.5 tx_rst_n = 1'b0;
        repeat (TX_RELEASE) @(posedge clk250);
        #1 tx_rst_n = 1'b1;
    end
    initial begin
        #0.5 rx_rst_n = 1'b0;
        repeat (RX_RELEASE) @(posedge clk250);
        #1 rx_rst_n = 1'b1;
    end

    // MODEL PORTS
    // The harness trades BATCH periods at a time: it reads the transmitted
    // bytes of the last batch and writes the slicer bytes of the next one.
    // Every decision therefore reaches rx_core BATCH periods late, a fixed
    // latency that the lane's own latency absorbs.
    wire  [7:0]  d;
    wire         idle;
    logic [15:0]         rx_in = '0;        // eq, dq
    logic [16*BATCH-1:0] rx_batch = '0;
    logic [9*BATCH-1:0]  tx_batch = '0;
    logic                batch = 1'b0;
    integer              slot = 0;

    always @(negedge clk250) begin
        tx_batch <= {idle, d, tx_batch[9*BATCH-1:9]};
        rx_in    <= rx_batch[16*slot +: 16];
        slot     <= (slot == BATCH - 1) ? 0 : slot + 1;
    end

    initial begin
        forever begin
            repeat (BATCH) @(negedge clk250);
            #1 batch = ~batch;
        end
    end
    wire  [9:0]  seg;
    wire  [3:0]  dly, wt;
    wire  [5:0]  thr, code;
    wire  [4:0]  trim_de, trim_ee, trim_do, trim_eo;
    wire  [15:0] word;
    wire         word_valid, train_done, train_pass, train_fail;
    wire  [31:0] rx_reg_rdata;
    wire  [15:0] tx_reg_rdata;

    lane_logic #(
        .CAL_SETTLE(CAL_SETTLE), .CAL_READ(CAL_READ), .CAL_TIMEOUT(CAL_TIMEOUT),
        .DETECT_TIMEOUT(DETECT_TIMEOUT), .LOCK_CLOCKS(LOCK_CLOCKS),
        .SWEEP_SETTLE(SWEEP_SETTLE), .THR_SETTLE(THR_SETTLE), .SEARCH_WORDS(SEARCH_WORDS),
        .SKEW(SKEW), .SEED(SEED)
    ) dut (
        .tx_clk250(clk250), .tx_clk125(clk125), .tx_rst_n(tx_rst_n),
        .tx_reg_write(1'b0), .tx_reg_addr(2'd0), .tx_reg_wdata(16'd0), .tx_reg_rdata(tx_reg_rdata),
        .d(d), .idle(idle), .seg(seg),
        .rx_clk250(clk250), .rx_clk125(clk125), .rx_rst_n(rx_rst_n),
        .dq(rx_in[7:0]), .eq(rx_in[15:8]), .rx_reg_addr(3'd0), .rx_reg_rdata(rx_reg_rdata),
        .dly(dly), .wt(wt), .thr(thr),
        .trim_de(trim_de), .trim_ee(trim_ee), .trim_do(trim_do), .trim_eo(trim_eo),
        .code(code), .word(word), .word_valid(word_valid),
        .train_done(train_done), .train_pass(train_pass), .train_fail(train_fail)
    );

    // Packed for the harness, so a period costs few reads.
    wire [52:0] codes  = {train_fail, train_pass, train_done, seg, trim_eo, trim_do, trim_ee, trim_de,
                          code, thr, wt, dly};

    // Words sent and received after training passes, for the word-boundary check.
    logic [15:0] tx_words [0:127];
    logic [15:0] rx_words [0:63];
    integer      tx_count = 0;
    integer      rx_count = 0;

    always @(posedge clk250) begin
        if (train_pass && dut.tx.half && tx_count < 128) begin
            tx_words[tx_count] <= dut.tx.word;
            tx_count <= tx_count + 1;
        end
        if (word_valid && !dut.rx.half && rx_count < 64) begin
            rx_words[rx_count] <= word;
            rx_count <= rx_count + 1;
        end
    end

    // MONITORS
    // thr must be 0 at every calibration read, and the code must move by at most one step.
    integer calibration_thr_misses = 0;
    integer calibration_reads      = 0;
    integer code_jumps             = 0;
    integer code_steps             = 0;
    integer rx_periods             = 0;
    logic [5:0] code_last = '0;
    logic [5:0] code_step, code_flip;

    function automatic logic [5:0] gray_to_binary(input logic [5:0] gray);
        return gray ^ (gray >> 1) ^ (gray >> 2) ^ (gray >> 3) ^ (gray >> 4) ^ (gray >> 5);
    endfunction

    always @(posedge clk250) begin
        if (rx_rst_n) begin
            if (!train_done) rx_periods <= rx_periods + 1;
            if (dut.rx.state == 4'd0 && dut.rx.cal_reading) begin
                calibration_reads <= calibration_reads + 1;
                if (thr != 6'd0) calibration_thr_misses <= calibration_thr_misses + 1;
            end
            if (code != code_last) begin
                code_steps <= code_steps + 1;
                // Icarus 13 miscounts $countones of an expression, so one flipped bit is checked as a power of two.
                code_step = gray_to_binary(code) - gray_to_binary(code_last);
                code_flip = code ^ code_last;
                if ((code_flip & (code_flip - 6'd1)) != 6'd0 || (code_step != 6'd1 && code_step != 6'd63))
                    code_jumps <= code_jumps + 1;
            end
            code_last <= code;
        end
    end

endmodule
