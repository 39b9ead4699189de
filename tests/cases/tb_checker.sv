`timescale 1ns/1ps
// prbs7_checker test: clean counts, injected errors, carries between the counters' slices and saturation.
module tb_checker #(
    parameter int unsigned FLIPS = 5
) ();

    logic        clk250 = 1'b0;
    logic        rst_n  = 1'b0;
    logic        clear  = 1'b1;
    logic [14:0] stream = '0;

    wire         valid, clean;
    wire  [31:0] checked, errors;
    wire  [6:0]  ones;

    prbs7_checker dut (
        .clk250(clk250), .rst_n(rst_n), .stream(stream), .clear(clear),
        .valid(valid), .clean(clean), .checked(checked), .errors(errors), .ones(ones)
    );

    always #2 clk250 = ~clk250;

    // STIMULUS
    // PRBS7 as tx_core sends it, b[n] = b[n-6] ^ b[n-7], eight bits a clock, with
    // single bits flipped on request.
    logic [6:0] sent     = 7'h7F;
    logic [6:0] received = 7'h7F;
    logic       flip     = 1'b0;
    integer     counted  = 0;        // clocks the checker should count

    task automatic next_chunk();
        logic [14:0] bits;
        bits[6:0] = sent;
        for (int i = 7; i < 15; i++) bits[i] = bits[i - 6] ^ bits[i - 7];
        sent = bits[14:8];
        if (flip) bits[10] = ~bits[10];
        stream   = {bits[14:7], received};
        received = bits[14:8];
    endtask

    always @(posedge clk250) if (rst_n && !clear && valid) counted <= counted + 1;

    task automatic clocks(input int count);
        repeat (count) begin
            @(negedge clk250);
            next_chunk();
        end
    endtask

    initial begin
        clocks(4);
        rst_n = 1'b1;
        clocks(40);
        $display("valid %0d", valid);

        // Clean stream, long enough to carry out of the low part several times
        @(negedge clk250) clear = 1'b0;
        counted = 0;
        clocks(100);
        $display("clean_ones %0d", ones);
        $display("clean_checked %0d", checked);
        $display("clean_expected %0d", 8 * counted);
        $display("clean_errors %0d", errors);

        // Isolated flipped bits, each read wrong three times by the prediction
        @(negedge clk250) clear = 1'b1;
        clocks(2);
        @(negedge clk250) clear = 1'b0;
        for (int n = 0; n < FLIPS; n++) begin
            flip = 1'b1;
            clocks(1);
            flip = 1'b0;
            clocks(9);
        end
        clocks(4);
        $display("flip_errors %0d", errors);
        $display("flip_clean %0d", clean);

        // Carry from the low part through two full slices
        @(negedge clk250);
        dut.count_low[0] = 6'd0;
        dut.count_slice[0][0] = 9'h1FF;
        dut.count_slice[0][1] = 9'h1FF;
        dut.count_slice[0][2] = 9'h000;
        clocks(12);
        $display("carry_checked %h", checked);

        // Saturation just below the top of both counts
        @(negedge clk250);
        dut.count_low[0] = 6'd0;
        dut.count_low[1] = 6'd0;
        for (int k = 0; k < 3; k++) begin
            dut.count_slice[0][k] = 9'h0FF | (k < 2 ? 9'h100 : 9'h000);
            dut.count_slice[1][k] = 9'h0FF | (k < 2 ? 9'h100 : 9'h000);
        end
        for (int n = 0; n < 30; n++) begin
            flip = 1'b1;
            clocks(1);
            flip = 1'b0;
            clocks(3);
        end
        clocks(4);
        $display("top_checked %h", checked);
        $display("top_errors %h", errors);
        $finish;
    end

endmodule
