// Writes of tx_core's segment register, read back on seg.
`timescale 1ns / 1ps
module tb_seg;
    logic        clk250 = 0, rst_n = 0, reg_write = 0;
    logic [1:0]  reg_addr = 0;
    logic [15:0] reg_wdata = 0, reg_rdata;
    logic [7:0]  d;
    logic        idle;
    logic [9:0]  seg;

    tx_core dut (.clk250(clk250), .clk125(1'b0), .rst_n(rst_n), .reg_write(reg_write),
                 .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
                 .d(d), .idle(idle), .seg(seg));

    always #2 clk250 = ~clk250;

    task automatic write(input logic [15:0] value);
        @(negedge clk250) begin reg_write = 1; reg_addr = 2'd0; reg_wdata = value; end
        @(negedge clk250) reg_write = 0;
    endtask

    initial begin
        #3 $display("reset %b", seg);
        #8 rst_n = 1;
        write(16'h0005);
        $display("write 00101 %b", seg);
        write(16'h03F2);
        $display("write 10010 %b", seg);
        $finish;
    end
endmodule
