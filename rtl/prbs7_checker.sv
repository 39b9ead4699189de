// PRBS7 checker that predicts each received bit from the seven before it.
module prbs7_checker (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic [14:0] stream,     // newest chunk in [14:7], the seven bits before it in [6:0]
    input  logic        clear,
    output logic        valid,      // last 127 bits hold at least 32 ones
    output logic        clean,      // valid, and no error in the chunk of two clocks before
    output logic [31:0] checked,
    output logic [31:0] errors,
    output logic [6:0]  ones
);

    localparam int WINDOW = 127;

    logic [WINDOW-1:0] window;      // window[0] is the oldest bit
    logic [4:0]        fill;
    logic              full;

    function automatic logic [2:0] nibble_ones(input logic [3:0] bits);
        return 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
    endfunction

    // PREDICTION
    logic [7:0] mismatch;
    for (genvar i = 0; i < 8; i++) begin : g_predict
        assign mismatch[i] = stream[i + 7] ^ stream[i + 1] ^ stream[i];
    end

    // COUNT PIPELINE
    // Nibbles, then chunks, then the change of the window's count, one clock each.
    logic [2:0]        error_nibbles [2];
    logic [2:0]        new_nibbles [2];
    logic [2:0]        old_nibbles [2];
    logic [3:0]        chunk_errors;
    logic [3:0]        new_ones, old_ones;
    logic signed [4:0] ones_change;
    logic              mismatch_seen;

    assign full  = (fill == 5'd16);
    assign clean = valid && !mismatch_seen;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            window        <= '0;
            fill          <= '0;
            mismatch_seen <= 1'b0;
            for (int n = 0; n < 2; n++) begin
                error_nibbles[n] <= '0;
                new_nibbles[n]   <= '0;
                old_nibbles[n]   <= '0;
            end
            chunk_errors  <= '0;
            new_ones      <= '0;
            old_ones      <= '0;
            ones_change   <= '0;
            ones          <= '0;
            valid         <= 1'b0;
        end else begin
            window <= {stream[14:7], window[WINDOW-1:8]};
            if (!full) fill <= fill + 5'd1;

            mismatch_seen    <= |mismatch;
            error_nibbles[0] <= nibble_ones(mismatch[3:0]);
            error_nibbles[1] <= nibble_ones(mismatch[7:4]);
            new_nibbles[0]   <= nibble_ones(stream[10:7]);
            new_nibbles[1]   <= nibble_ones(stream[14:11]);
            old_nibbles[0]   <= nibble_ones(window[3:0]);
            old_nibbles[1]   <= nibble_ones(window[7:4]);

            chunk_errors <= 4'(error_nibbles[0]) + 4'(error_nibbles[1]);
            new_ones     <= 4'(new_nibbles[0]) + 4'(new_nibbles[1]);
            old_ones     <= 4'(old_nibbles[0]) + 4'(old_nibbles[1]);
            ones_change  <= 5'(new_ones) - 5'(old_ones);

            // The window starts from zeros, so its count is exact while it fills.
            ones  <= ones + 7'(ones_change);
            valid <= full && ones >= 7'd32;
        end
    end

    // COUNTERS
    // checked (0) and errors (1) are split into a six-bit low part and three slices
    // above it. Each slice's increment and all-ones flag are prepared a clock ahead,
    // so no clock carries through more than the low part, and a read never sees a
    // carry in flight. A low part wraps at most once in eight clocks, after the
    // slices' figures are ready again. Both counts stop short of wrapping.
    localparam int SLICES = 3;
    localparam int SLICE  = 9;                  // top slice holds the remaining eight bits

    logic [5:0]       count_low   [2];
    logic [SLICE-1:0] count_slice [2][SLICES];
    logic [SLICE-1:0] slice_next  [2][SLICES];
    logic             slice_full  [2][SLICES];
    logic [6:0]       low_sum     [2];
    logic             count_full  [2];

    assign low_sum[0] = 7'(count_low[0]) + 7'd8;
    assign low_sum[1] = 7'(count_low[1]) + 7'(chunk_errors);

    for (genvar c = 0; c < 2; c++) begin : g_count
        assign count_full[c] = slice_full[c][0] & slice_full[c][1] & slice_full[c][2];

        always_ff @(posedge clk250 or negedge rst_n) begin
            if (!rst_n) begin
                count_low[c] <= '0;
                for (int k = 0; k < SLICES; k++) begin
                    count_slice[c][k] <= '0;
                    slice_next[c][k]  <= SLICE'(1);
                    slice_full[c][k]  <= 1'b0;
                end
            end else begin
                for (int k = 0; k < SLICES; k++) begin
                    slice_next[c][k] <= count_slice[c][k] + SLICE'(1);
                    slice_full[c][k] <= (k == SLICES - 1) ? &count_slice[c][k][SLICE-2:0]
                                                          : &count_slice[c][k];
                end

                if (clear) begin
                    count_low[c] <= '0;
                    for (int k = 0; k < SLICES; k++) count_slice[c][k] <= '0;
                end else if (valid && (!low_sum[c][6] || !count_full[c])) begin
                    count_low[c] <= low_sum[c][5:0];
                    if (low_sum[c][6]) begin
                        count_slice[c][0] <= slice_next[c][0];
                        if (slice_full[c][0]) count_slice[c][1] <= slice_next[c][1];
                        if (slice_full[c][0] && slice_full[c][1]) count_slice[c][2] <= slice_next[c][2];
                    end
                end
            end
        end
    end

    assign checked = {count_slice[0][2][SLICE-2:0], count_slice[0][1], count_slice[0][0], count_low[0]};
    assign errors  = {count_slice[1][2][SLICE-2:0], count_slice[1][1], count_slice[1][0], count_low[1]};

endmodule
