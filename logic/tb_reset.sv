`timescale 1ns/1ps
// Reset test: every output of lane_logic must be known while reset is held and after it.
module tb_reset ();

    logic clk250 = 1'b0;
    logic clk125 = 1'b0;
    logic tx_rst_n = 1'b1;
    logic rx_rst_n = 1'b1;
    logic [7:0] dq = 8'bx;
    logic [7:0] eq = 8'bx;

    wire [7:0]  d;
    wire        idle;
    wire [9:0]  seg;
    wire [15:0] tx_reg_rdata;
    wire [31:0] rx_reg_rdata;
    wire [3:0]  dly, wt;
    wire [5:0]  thr, code;
    wire [4:0]  trim_de, trim_ee, trim_do, trim_eo;
    wire [15:0] word;
    wire        word_valid, train_done, train_pass, train_fail;

    lane_logic dut (
        .tx_clk250(clk250), .tx_clk125(clk125), .tx_rst_n(tx_rst_n),
        .tx_reg_write(1'b0), .tx_reg_addr(2'd0), .tx_reg_wdata(16'd0), .tx_reg_rdata(tx_reg_rdata),
        .d(d), .idle(idle), .seg(seg),
        .rx_clk250(clk250), .rx_clk125(clk125), .rx_rst_n(rx_rst_n),
        .dq(dq), .eq(eq), .rx_reg_addr(3'd0), .rx_reg_rdata(rx_reg_rdata),
        .dly(dly), .wt(wt), .thr(thr),
        .trim_de(trim_de), .trim_ee(trim_ee), .trim_do(trim_do), .trim_eo(trim_eo),
        .code(code), .word(word), .word_valid(word_valid),
        .train_done(train_done), .train_pass(train_pass), .train_fail(train_fail)
    );

    wire [150:0] outputs = {d, idle, seg, tx_reg_rdata, rx_reg_rdata, dly, wt, thr,
                            trim_de, trim_ee, trim_do, trim_eo, code, word,
                            word_valid, train_done, train_pass, train_fail};
    logic [150:0] unknown = '0;

    task automatic sample();
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    endtask

    // CHECKS
    // Reset is asserted with the clocks stopped, then held while they run with
    // unknown inputs, then released with known inputs.
    initial begin
        #1 tx_rst_n = 1'b0;
        rx_rst_n = 1'b0;
        #1 sample();

        repeat (40) begin
            #2 clk250 = ~clk250;
            if (clk250) clk125 = ~clk125;
            sample();
        end

        dq = 8'h00;
        eq = 8'h00;
        #1 tx_rst_n = 1'b1;
        rx_rst_n = 1'b1;
        repeat (400) begin
            #2 clk250 = ~clk250;
            if (clk250) clk125 = ~clk125;
            sample();
        end

        $display("reset_checked_outputs = %0d", $bits(outputs));
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
