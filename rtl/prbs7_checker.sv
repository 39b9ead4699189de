// PRBS7 checker that predicts each received bit from the seven before it.
module prbs7_checker (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic [7:0]  bits,       // bits[0] received first
    input  logic        clear,
    output logic        valid,      // last 127 bits hold at least 32 ones
    output logic [31:0] checked,
    output logic [31:0] errors,
    output logic [3:0]  chunk_errors,
    output logic [6:0]  ones
);

    localparam int WINDOW = 127;

    logic [6:0]        history;     // history[6] is the latest bit
    logic [WINDOW-1:0] window;      // window[0] is the oldest bit
    logic [4:0]        fill;

    logic [14:0] stream;
    logic [7:0]  mismatch;
    logic [3:0]  new_ones;
    logic [3:0]  old_ones;
    logic [6:0]  ones_next;
    logic        full;

    // PREDICTION
    assign stream = {bits, history};
    for (genvar i = 0; i < 8; i++) begin : g_predict
        assign mismatch[i] = stream[i + 7] ^ stream[i + 1] ^ stream[i];
    end

    assign new_ones     = (4'(bits[0]) + 4'(bits[1]) + 4'(bits[2]) + 4'(bits[3]) + 4'(bits[4]) + 4'(bits[5]) + 4'(bits[6]) + 4'(bits[7]));
    assign old_ones     = (4'(window[0]) + 4'(window[1]) + 4'(window[2]) + 4'(window[3]) + 4'(window[4]) + 4'(window[5]) + 4'(window[6]) + 4'(window[7]));
    assign chunk_errors = (4'(mismatch[0]) + 4'(mismatch[1]) + 4'(mismatch[2]) + 4'(mismatch[3]) + 4'(mismatch[4]) + 4'(mismatch[5]) + 4'(mismatch[6]) + 4'(mismatch[7]));
    assign ones_next    = ones + 7'(new_ones) - 7'(old_ones);

    assign full = (fill == 5'd16);

    // WINDOW AND COUNTS
    // The window starts from zeros, so its count is exact while it fills.
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            window  <= '0;
            fill    <= '0;
            ones    <= '0;
            valid   <= 1'b0;
            checked <= '0;
            errors  <= '0;
        end else begin
            history <= bits[7:1];
            window  <= {bits, window[WINDOW-1:8]};
            ones    <= ones_next;
            if (!full) fill <= fill + 5'd1;
            valid   <= full && ones_next >= 7'd32;

            if (clear) begin
                checked <= '0;
                errors  <= '0;
            end else if (valid) begin
                if (checked <= 32'hFFFF_FFF7) checked <= checked + 32'd8;
                if (errors <= 32'hFFFF_FFF0) errors <= errors + 32'(chunk_errors);
            end
        end
    end

endmodule
