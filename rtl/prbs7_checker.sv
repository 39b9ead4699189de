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
    // The window's count is kept as a low nibble and a high part that takes the
    // nibble's carry or borrow a clock later, and ones is their sum a clock after.
    logic [2:0]        error_nibbles [2];
    logic [2:0]        new_nibbles [2];
    logic [2:0]        old_nibbles [2];
    logic [3:0]        chunk_errors;
    logic [3:0]        new_ones, old_ones;
    logic signed [4:0] ones_change;
    logic              mismatch_seen;
    logic [3:0]        ones_low;
    logic [2:0]        ones_high;
    logic signed [1:0] ones_carry;
    logic signed [5:0] ones_sum;

    assign ones_sum = $signed({2'b00, ones_low}) + 6'(ones_change);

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
            ones_low      <= '0;
            ones_high     <= '0;
            ones_carry    <= '0;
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
            ones_low   <= ones_sum[3:0];
            ones_carry <= ones_sum[5:4];
            ones_high  <= ones_high + 3'(ones_carry);
            ones       <= {ones_high + 3'(ones_carry), ones_low};
            valid      <= full && ones >= 7'd32;
        end
    end

    // COUNTERS
    // checked (0) and errors (1) are split into a low part and three slices above
    // it. The low part has a seventh bit, and a set bit 6 is passed up at the next
    // clock, so the slices load from flip-flops alone. Each slice's increment and
    // all-ones flag are prepared a clock ahead, and a read adds the pending carry
    // by choosing the prepared slices, so it never sees a carry in flight. The low
    // part reaches 64 at most once in eight clocks, after the slices' figures are
    // ready again. Both counts stop once the slices are full and the low part
    // reaches 56, short of wrapping.
    localparam int SLICES = 3;
    localparam int SLICE  = 9;                  // the top slice uses eight of its bits

    logic [6:0]       count_low   [2];
    logic [SLICE-1:0] count_slice [2][SLICES];
    logic [SLICE-1:0] slice_next  [2][SLICES];
    logic             slice_full  [2][SLICES];
    logic [3:0]       count_add   [2];
    logic [6:0]       low_sum     [2];
    logic             count_full  [2];
    logic [31:0]      count_value [2];

    assign count_add[0] = 4'd8;
    assign count_add[1] = chunk_errors;

    for (genvar c = 0; c < 2; c++) begin : g_count
        logic [SLICE-1:0] carried [SLICES];     // the slices with the pending carry added

        assign count_full[c] = slice_full[c][0] & slice_full[c][1] & slice_full[c][2];
        assign low_sum[c]    = {1'b0, count_low[c][5:0]} + 7'(count_add[c]);

        assign carried[0] = slice_next[c][0];
        assign carried[1] = slice_full[c][0] ? slice_next[c][1] : count_slice[c][1];
        assign carried[2] = (slice_full[c][0] & slice_full[c][1]) ? slice_next[c][2] : count_slice[c][2];
        assign count_value[c] = count_low[c][6]
            ? {carried[2][SLICE-2:0], carried[1], carried[0], count_low[c][5:0]}
            : {count_slice[c][2][SLICE-2:0], count_slice[c][1], count_slice[c][0], count_low[c][5:0]};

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
                end else begin
                    if (count_low[c][6]) begin
                        for (int k = 0; k < SLICES; k++) count_slice[c][k] <= carried[k];
                    end
                    if (valid && !(count_full[c] && &count_low[c][5:3])) count_low[c] <= low_sum[c];
                    else                                                  count_low[c][6] <= 1'b0;
                end
            end
        end
    end

    assign checked = count_value[0];
    assign errors  = count_value[1];

endmodule
