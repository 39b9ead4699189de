// Receive logic of the lane: word merge, PRBS7 checker, training sequencer and registers.
module rx_core #(
    parameter int unsigned CAL_SETTLE     = 8,
    parameter int unsigned CAL_READ       = 64,
    parameter int unsigned CAL_TIMEOUT    = 8192,
    parameter int unsigned CAL_CHECK_TRIM = 10,     // near DETECT_LEVEL's 32 mV in trim steps
    parameter int unsigned DETECT_LEVEL   = 8,
    parameter int unsigned DETECT_WORDS   = 16,
    parameter int unsigned DETECT_HITS    = 8,
    parameter int unsigned DETECT_TIMEOUT = 20480,
    parameter int unsigned LOCK_CLOCKS    = 4096,
    parameter int unsigned CLEAN_WORDS    = 256,
    parameter int unsigned QUIET_WORDS    = 32,     // words with no one beyond DETECT_LEVEL before the second calibration
    parameter int unsigned SWEEP_SETTLE   = 384,
    parameter int unsigned THR_SETTLE     = 4,
    parameter int unsigned SEARCH_WORDS   = 32,
    parameter int unsigned ALIGN_TIMEOUT  = 8192,
    parameter logic [15:0] ALIGN_WORD     = 16'hFF00,
    parameter logic [3:0]  DLY_RESET      = 4'd8,
    parameter logic [3:0]  WT_RESET       = 4'd6,
    parameter int unsigned KP_SHIFT       = 3,
    parameter int unsigned KI_SHIFT       = 6,
    parameter int unsigned PHASE_STEP     = 128,
    parameter int unsigned THR_VOTES      = 32
) (
    input  logic        clk250,
    input  logic        clk125,     // word phase is counted on clk250
    input  logic        rst_n,

    input  logic [7:0]  dq,         // dq[0] received first, even indices are even samples
    input  logic [7:0]  eq,

    input  logic [2:0]  reg_addr,
    output logic [31:0] reg_rdata,

    output logic [3:0]  dly,
    output logic [3:0]  wt,
    output logic [5:0]  thr,
    output logic [4:0]  trim_de,
    output logic [4:0]  trim_ee,
    output logic [4:0]  trim_do,
    output logic [4:0]  trim_eo,
    output logic [5:0]  code,       // Gray coded

    output logic [15:0] word,
    output logic        word_valid,
    output logic        train_done,
    output logic        train_pass,
    output logic        train_fail
);

    typedef enum logic [3:0] {
        S_CAL, S_DETECT, S_LOCK, S_SETTLE, S_SEARCH, S_MOVE, S_ALIGN, S_PASS, S_FAIL, S_PICK,
        S_QUIET
    } state_t;

    typedef enum logic [2:0] {
        CAUSE_NONE, CAUSE_OFFSET, CAUSE_CAL_TIMEOUT, CAUSE_NO_DATA,
        CAUSE_THR_RANGE, CAUSE_LOCK, CAUSE_ALIGN
    } cause_t;

    state_t      state;
    cause_t      cause;
    logic        second;            // second calibration and final lock
    logic [3:0]  pass_words;        // word clocks since pass, up to 15
    logic        half;
    logic [17:0] timer;             // word clocks in the current step
    logic [17:0] elapsed;           // word clocks in the current step with its time-out

    // RESET
    // Reset is asserted at once and released on the second clk250 edge, so that no
    // flip-flop leaves reset near an edge. Two edges keep the word phase of half.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // HISTORIES
    // Bit 0 is the oldest. The loops judge the middle chunk, which has both neighbours.
    logic [23:0] data_hist;
    logic [23:0] error_hist;
    logic [31:0] word_hist;

    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            data_hist  <= '0;
            error_hist <= '0;
            word_hist  <= '0;
            half       <= 1'b0;
        end else begin
            data_hist  <= {dq, data_hist[23:8]};
            error_hist <= {eq, error_hist[23:8]};
            word_hist  <= {dq, word_hist[31:8]};
            half       <= ~half;
        end
    end

    // TICK COPIES
    // The sequencer and the best map load on copies of half, so that their enables do not
    // hang on half's own fanout, which keeps the word figures. Each copy toggles from its
    // own output and leaves reset with half, so it equals half at every edge (tick_copies
    // in the SDC). Copies loaded from half itself would be merged into one by synthesis.
    logic [3:0] step_tick;              // sequencer
    logic [3:0] map_tick;               // best map, a quarter each

    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            step_tick <= '0;
            map_tick  <= '0;
        end else begin
            step_tick <= ~step_tick;
            map_tick  <= ~map_tick;
        end
    end

    // CHUNK FIGURES
    logic              chunk_inside;     // a one lies between vref and vthr
    logic              chunk_beyond;     // an error slicer reports beyond thr

    logic [7:0] phase_up, phase_down, level_up, level_down;

    for (genvar i = 0; i < 8; i++) begin : g_bit
        localparam int K = 8 + i;
        wire pattern_a = data_hist[K] & data_hist[K-1] & ~data_hist[K+1];
        wire pattern_b = data_hist[K] & ~data_hist[K-1] & data_hist[K+1];
        assign phase_up[i]   = (pattern_a & error_hist[K]) | (pattern_b & ~error_hist[K]);
        assign phase_down[i] = (pattern_a & ~error_hist[K]) | (pattern_b & error_hist[K]);
        assign level_up[i]   = data_hist[K] & error_hist[K];
        assign level_down[i] = data_hist[K] & ~error_hist[K];
    end

    assign chunk_beyond = |error_hist[23:16];

    // The middle chunk was the newest a clock before, so its inside flag is
    // registered from there and costs the search no logic.
    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) chunk_inside <= 1'b0;
        else          chunk_inside <= |(data_hist[23:16] & ~error_hist[23:16]);
    end

    // Vote counts take two clk250 stages, nibbles then chunks, so a chunk's counts
    // arrive exactly one word clock late and keep their place in the word.
    function automatic logic [2:0] nibble_ones(input logic [3:0] bits);
        return 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
    endfunction

    logic [7:0]  votes [4];              // phase up, phase down, level up, level down
    logic [3:0]  samples [4];            // de, ee, do, eo
    logic [2:0]  nibble_votes [4][2];
    logic [2:0]  nibble_samples [4];
    logic [3:0]  chunk_votes [4];
    logic [2:0]  chunk_ones [4];         // de, ee, do, eo ones among four samples

    assign votes[0]   = phase_up;
    assign votes[1]   = phase_down;
    assign votes[2]   = level_up;
    assign votes[3]   = level_down;
    assign samples[0] = {data_hist[22], data_hist[20], data_hist[18], data_hist[16]};
    assign samples[1] = {error_hist[22], error_hist[20], error_hist[18], error_hist[16]};
    assign samples[2] = {data_hist[23], data_hist[21], data_hist[19], data_hist[17]};
    assign samples[3] = {error_hist[23], error_hist[21], error_hist[19], error_hist[17]};

    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            for (int f = 0; f < 4; f++) begin
                nibble_votes[f][0] <= '0;
                nibble_votes[f][1] <= '0;
                nibble_samples[f]  <= '0;
                chunk_votes[f]     <= '0;
                chunk_ones[f]      <= '0;
            end
        end else begin
            for (int f = 0; f < 4; f++) begin
                nibble_votes[f][0] <= nibble_ones(votes[f][3:0]);
                nibble_votes[f][1] <= nibble_ones(votes[f][7:4]);
                nibble_samples[f]  <= nibble_ones(samples[f]);
                chunk_votes[f]     <= 4'(nibble_votes[f][0]) + 4'(nibble_votes[f][1]);
                chunk_ones[f]      <= nibble_samples[f];
            end
        end
    end

    // WORD FIGURES
    // The first chunk of a word is kept, and the tick registers both chunks' votes as
    // they are. Their sums are taken in the word clock after the tick, because an adder
    // between the second chunk's counts and the tick's registers does not fit one clk250
    // period at ss and -40 C. The samples come from the newest chunk, so the word's ones
    // are summed a clock ahead of the tick instead. beyond is registered at the tick and
    // used at the next one. inside needs no count and reaches the search without delay.
    logic [3:0] first_votes [4];
    logic [3:0] ahead_ones [4];          // ones of both chunks of the coming word
    logic       first_inside, first_beyond;

    logic [3:0] word_votes [4][2];       // first and second chunk
    logic [3:0] word_ones [4];
    logic       word_inside, word_beyond;
    logic       tick;

    assign word_inside = first_inside | chunk_inside;

    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            first_inside <= 1'b0;
            first_beyond <= 1'b0;
            for (int f = 0; f < 4; f++) begin
                first_votes[f] <= '0;
                ahead_ones[f]  <= '0;
            end
        end else if (!half) begin
            first_inside <= chunk_inside;
            first_beyond <= chunk_beyond;
            for (int f = 0; f < 4; f++) begin
                first_votes[f] <= chunk_votes[f];
                ahead_ones[f]  <= 4'(chunk_ones[f]) + 4'(nibble_samples[f]);
            end
        end
    end

    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            word_beyond <= 1'b0;
            for (int f = 0; f < 4; f++) begin
                word_votes[f][0] <= '0;
                word_votes[f][1] <= '0;
                word_ones[f]     <= '0;
            end
        end else if (tick) begin
            word_beyond <= first_beyond | chunk_beyond;
            for (int f = 0; f < 4; f++) begin
                word_votes[f][0] <= first_votes[f];
                word_votes[f][1] <= chunk_votes[f];
                word_ones[f]     <= ahead_ones[f];
            end
        end
    end

    assign tick = half;

    logic [4:0] word_count [4];          // votes of the word
    for (genvar f = 0; f < 4; f++) begin : g_word
        assign word_count[f] = 5'(word_votes[f][0]) + 5'(word_votes[f][1]);
    end

    logic signed [5:0] word_phase, word_level;
    assign word_phase = 6'(word_count[0]) - 6'(word_count[1]);  // Mueller-Muller, positive means sample later
    assign word_level = 6'(word_count[2]) - 6'(word_count[3]);  // ones beyond thr less ones inside it

    // PRBS7 CHECKER
    // It reads the newest chunk from the history, and its verdict on a chunk comes
    // two clocks late, which keeps the chunk's place in the word.
    logic        checker_valid;
    logic [31:0] checker_bits, checker_errors;
    logic [6:0]  checker_ones;
    logic [8:0]  clean_words;
    logic        chunk_clean, first_clean;

    prbs7_checker prbs_check (
        .clk250(clk250), .rst_n(reset_n), .stream(data_hist[23:9]), .clear(pass_words != 4'd15),
        .valid(checker_valid), .clean(chunk_clean), .checked(checker_bits),
        .errors(checker_errors), .ones(checker_ones)
    );

    // Consecutive words with a valid window and no error, for the final lock.
    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            first_clean <= 1'b0;
            clean_words <= '0;
        end else if (!half) begin
            first_clean <= chunk_clean;
        end else if (first_clean && chunk_clean) begin
            if (clean_words != 9'h1FF) clean_words <= clean_words + 9'd1;
        end else begin
            clean_words <= '0;
        end
    end

    // SEQUENCER REGISTERS
    // The analog codes are copied to the ports a clock later, so the ports see flip-flops of their own.
    logic [3:0]  dly_code, wt_code;
    logic [5:0]  thr_code;
    logic [19:0] trim_codes;        // eo, do, ee, de
    logic [5:0]  thr_loop;          // adapted threshold
    logic [5:0]  thr_held;          // adapted threshold kept through the second calibration
    logic [5:0]  code_bin;
    logic signed [11:0] integral;
    logic signed [12:0] phase_acc;
    logic        loops_on;
    logic signed [7:0] thr_votes;

    logic [2:0]  cal_step;          // 0 reads trim 0, 1 trim 31, 2 to 6 the search bits, 7 the data check
    logic        cal_reading;
    logic [11:0] cal_count [4];
    logic [4:0]  cal_code [4];
    logic [3:0]  cal_high_first;    // mostly ones at trim 0
    logic [3:0]  cal_live_first;    // read at trim 0 toggled
    logic [3:0]  cal_edge;          // toggled at one end code only
    logic        cal_quiet;         // the data check found the line idle
    logic [3:0]  cal_high_seen;
    logic [3:0]  cal_low_seen;

    logic [4:0]  detect_words;
    logic [4:0]  detect_hits;

    logic [7:0]  point;             // sweep point, dly in the high nibble
    logic [2:0]  search_bit;
    logic        search_inside;
    logic [5:0]  margin;
    logic [5:0]  margin_last;
    logic [7:0]  margin_point;      // sweep point of margin_last
    logic        best_pending;      // margin_last is still to be judged against best_margin
    logic [5:0]  best_margin;
    logic        best_valid;
    logic [255:0] best_map;         // sweep points at the best margin
    logic [8:0]  best_count;
    logic [3:0]  best_dly, best_wt;
    logic [5:0]  best_code;
    logic [3:0]  pick_row;          // dly row under scan
    logic [8:0]  pick_before;       // best points in the rows before it
    logic        pick_found;        // pick_row holds the middle point, wt is being found
    logic [3:0]  pick_column;
    logic [4:0]  pick_seen;         // best points of the row left of pick_column

    logic [3:0]  offset;            // word boundary
    logic [3:0]  align_offset;
    logic        align_seen;

    // The increments and the best map's next state are kept as nets, so synthesis
    // cannot fold half into their logic and half reaches the registers through a
    // multiplexer.
    (* keep *) logic [17:0]  timer_plus;
    (* keep *) logic [17:0]  elapsed_plus;
    (* keep *) logic         best_raise;        // margin_last beats the best margin
    (* keep *) logic         best_join;         // margin_last equals it
    (* keep *) logic [255:0] best_map_next;
    (* keep *) logic [8:0]   best_count_judged;
    logic [255:0] point_map;
    assign timer_plus      = timer + 18'd1;
    assign elapsed_plus    = elapsed + 18'd1;
    assign point_map       = 256'd1 << margin_point;
    assign best_raise      = best_pending && (!best_valid || margin_last > best_margin);
    assign best_join       = best_pending && !best_raise && margin_last == best_margin;
    assign best_map_next   = best_raise ? point_map : best_join ? best_map | point_map : best_map;
    assign best_count_judged = best_raise ? 9'd1 : best_join ? best_count + 9'd1 : best_count;

    // Each tick copy of the best map loads a quarter of it.
    localparam int MAP_QUARTER = 64;

    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            best_map <= '0;
        end else begin
            for (int g = 0; g < 4; g++)
                if (map_tick[g])
                    best_map[g*MAP_QUARTER +: MAP_QUARTER] <= best_map_next[g*MAP_QUARTER +: MAP_QUARTER];
        end
    end

    // The loops' steps are kept as nets for the same reason, so that each loop's sum
    // only selects among them and does not run through an incrementer.
    (* keep *) logic [5:0] code_up, code_down;
    (* keep *) logic [5:0] thr_up, thr_down;
    assign code_up   = code_bin + 6'd1;
    assign code_down = code_bin - 6'd1;
    assign thr_up    = thr_loop + 6'd1;
    assign thr_down  = thr_loop - 6'd1;

    // Phase filter: proportional and integral paths into an accumulator that
    // steps the code by one when it crosses a step. The word's phase is
    // registered first, and the accumulator takes the integral of the word
    // before, so the integral's clamp and the accumulator's sum share no clock.
    // The two terms are added as the phase and the integral are registered
    // (phase_drive, after the sequencer), so the accumulator's clock holds one adder.
    localparam logic signed [12:0] STEP = 13'(PHASE_STEP);

    logic signed [5:0]  loop_phase;
    logic signed [12:0] phase_drive;    // proportional and integral terms of the next sum
    logic signed [12:0] phase_sum;
    logic signed [11:0] integral_clamped;

    // The threshold loop takes the word's level from a register of its own, as the
    // phase filter takes its phase, so that the level's sum and the loop's sum share
    // no clock.
    localparam logic signed [7:0] THR_LIMIT = 8'(THR_VOTES);
    logic signed [5:0] loop_level;
    logic signed [7:0] thr_sum;
    assign thr_sum = thr_votes + 8'(loop_level);

    always_comb begin
        integral_clamped = integral + 12'(loop_phase);
        if (integral_clamped > 12'sd1023) integral_clamped = 12'sd1023;
        if (integral_clamped < -12'sd1023) integral_clamped = -12'sd1023;
        phase_sum = phase_acc + phase_drive;
    end

    // Alignment word at every boundary of the last 32 bits, taken from the history
    // as it stood at the tick before. A boundary keeps its place from word to word.
    logic [31:0] align_window;
    logic [15:0] align_hit;
    for (genvar p = 0; p < 16; p++) begin : g_align
        assign align_hit[p] = align_window[p +: 16] == ALIGN_WORD;
    end

    logic [3:0] align_first;
    always_comb begin
        align_first = '0;
        if (align_hit != 16'd0)
            for (int p = 15; p >= 0; p--) if (align_hit[p]) align_first = 4'(p);
    end

    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            loop_phase   <= '0;
            loop_level   <= '0;
            align_window <= '0;
        end else if (tick) begin
            loop_phase   <= word_phase;
            loop_level   <= word_level;
            align_window <= word_hist;
        end
    end

    // PLATEAU MIDDLE
    // The row holding the middle best point in sweep order, then the middle best point of that row.
    function automatic logic [4:0] row_ones(input logic [15:0] bits);
        row_ones = '0;
        for (int i = 0; i < 16; i++) row_ones = row_ones + 5'(bits[i]);
    endfunction

    // The row is loaded and counted at successive ticks.
    logic [15:0] pick_bits;
    logic [4:0]  pick_ones;
    logic [3:0]  pick_rank;
    logic [8:0]  pick_middle;

    // Both are registered at every tick. best_count is final a word clock after the sweep's
    // last point and pick_ones two after a row is chosen, and a row is judged four on.
    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            pick_rank   <= '0;
            pick_middle <= '0;
        end else if (step_tick[3]) begin
            pick_rank   <= 4'((pick_ones - 5'd1) >> 1);
            pick_middle <= (best_count - 9'd1) >> 1;
        end
    end

    // CALIBRATION AND SEARCH STEPS
    // A read waits the counts' latency on top of CAL_SETTLE, so it judges the same
    // samples as it would with no pipeline.
    localparam int unsigned FIGURE_WORDS = 2;   // word clocks from samples to their counts

    logic [11:0] read_count [4];
    logic [3:0]  read_high, read_low, read_major, read_live;
    logic [3:0]  both_ends, one_end;
    logic [4:0]  check_trim [4];
    logic [4:0]  sar_bit;
    logic [4:0]  sar_kept [4];
    logic [5:0]  search_found;

    // A read's majority needs the last word's ones on top of the count. The count's
    // distance from the majority is registered with it (after the sequencer), so that
    // the last word only meets a 4-bit comparison (a word holds at most 8 ones).
    localparam logic [11:0] MAJORITY = 12'(CAL_READ * 4);

    logic [3:0] cal_above;              // count above the majority
    logic [3:0] cal_near;               // count within a word's ones of it
    logic [3:0] cal_gap [4];            // ones still needed when near

    for (genvar s = 0; s < 4; s++) begin : g_read
        assign read_count[s] = cal_count[s] + 12'(word_ones[s]);
        assign read_high[s]  = cal_high_seen[s] | (word_ones[s] != 4'd0);
        assign read_low[s]   = cal_low_seen[s] | (word_ones[s] != 4'd8);
        assign read_major[s] = cal_above[s] | (cal_near[s] && word_ones[s] >= cal_gap[s]);
        assign sar_kept[s]   = (read_major[s] == cal_high_first[s]) ? cal_code[s] | sar_bit : cal_code[s];
        assign check_trim[s] = read_live[s] ? 5'(31 - CAL_CHECK_TRIM)
                             : cal_live_first[s] ? 5'(CAL_CHECK_TRIM) : 5'd16;
    end
    assign read_live = read_high & read_low;
    assign both_ends = cal_live_first & read_live;
    assign one_end   = cal_live_first | read_live;
    assign sar_bit      = 5'd1 << (3'd6 - cal_step);

    // The search's thr has a register of its own, so the word's inside flag
    // reaches it through two gates and not through every write of thr_code.
    logic [5:0] thr_search;
    logic [5:0] thr_applied;
    logic       search_turn;            // a search step ends with another bit to try
    assign search_found = (search_inside | word_inside) ? margin : thr_search;
    assign search_turn  = state == S_SEARCH && search_bit != 3'd0
                          && timer == 18'(THR_SETTLE + SEARCH_WORDS) - 18'd1;
    assign thr_applied  = (state == S_SEARCH) ? thr_search : thr_code;

    // SEQUENCER
    // The next state is worked out in full and kept as nets ahead of the tick's
    // multiplexer, so that synthesis cannot fold the tick into it. Each register
    // then loads through one multiplexer from a copy of the tick (step_tick).
    (* keep *) state_t state_next;
    (* keep *) cause_t cause_next;
    (* keep *) logic second_next;
    (* keep *) logic [17:0] timer_next;
    (* keep *) logic [17:0] elapsed_next;
    (* keep *) logic [3:0] dly_code_next;
    (* keep *) logic [3:0] wt_code_next;
    (* keep *) logic [5:0] thr_code_next;
    (* keep *) logic [5:0] thr_search_next;
    (* keep *) logic [5:0] thr_loop_next;
    (* keep *) logic [5:0] thr_held_next;
    (* keep *) logic [5:0] code_bin_next;
    (* keep *) logic signed [11:0] integral_next;
    (* keep *) logic signed [12:0] phase_acc_next;
    (* keep *) logic loops_on_next;
    (* keep *) logic signed [7:0] thr_votes_next;
    (* keep *) logic [3:0] pass_words_next;
    (* keep *) logic [2:0] cal_step_next;
    (* keep *) logic cal_reading_next;
    (* keep *) logic [3:0] cal_high_first_next;
    (* keep *) logic [3:0] cal_live_first_next;
    (* keep *) logic [3:0] cal_edge_next;
    (* keep *) logic cal_quiet_next;
    (* keep *) logic [3:0] cal_high_seen_next;
    (* keep *) logic [3:0] cal_low_seen_next;
    (* keep *) logic [19:0] trim_codes_next;
    (* keep *) logic [11:0] cal_count_next[4];
    (* keep *) logic [4:0] cal_code_next[4];
    (* keep *) logic [4:0] detect_words_next;
    (* keep *) logic [4:0] detect_hits_next;
    (* keep *) logic [7:0] point_next;
    (* keep *) logic [2:0] search_bit_next;
    (* keep *) logic search_inside_next;
    (* keep *) logic [5:0] margin_next;
    (* keep *) logic [5:0] margin_last_next;
    (* keep *) logic [7:0] margin_point_next;
    (* keep *) logic best_pending_next;
    (* keep *) logic [5:0] best_margin_next;
    (* keep *) logic best_valid_next;
    (* keep *) logic [8:0] best_count_next;
    (* keep *) logic [3:0] pick_row_next;
    (* keep *) logic [8:0] pick_before_next;
    (* keep *) logic pick_found_next;
    (* keep *) logic [3:0] pick_column_next;
    (* keep *) logic [4:0] pick_seen_next;
    (* keep *) logic [15:0] pick_bits_next;
    (* keep *) logic [4:0] pick_ones_next;
    (* keep *) logic [3:0] best_dly_next;
    (* keep *) logic [3:0] best_wt_next;
    (* keep *) logic [5:0] best_code_next;
    (* keep *) logic [3:0] offset_next;
    (* keep *) logic [3:0] align_offset_next;
    (* keep *) logic align_seen_next;

    always_comb begin
        state_next          = state;
        cause_next          = cause;
        second_next         = second;
        timer_next          = timer;
        elapsed_next        = elapsed;
        dly_code_next       = dly_code;
        wt_code_next        = wt_code;
        thr_code_next       = thr_code;
        thr_search_next     = thr_search;
        thr_loop_next       = thr_loop;
        thr_held_next       = thr_held;
        code_bin_next       = code_bin;
        integral_next       = integral;
        phase_acc_next      = phase_acc;
        loops_on_next       = loops_on;
        thr_votes_next      = thr_votes;
        pass_words_next     = pass_words;
        cal_step_next       = cal_step;
        cal_reading_next    = cal_reading;
        cal_high_first_next = cal_high_first;
        cal_live_first_next = cal_live_first;
        cal_edge_next       = cal_edge;
        cal_quiet_next      = cal_quiet;
        cal_high_seen_next  = cal_high_seen;
        cal_low_seen_next   = cal_low_seen;
        trim_codes_next     = trim_codes;
        detect_words_next   = detect_words;
        detect_hits_next    = detect_hits;
        point_next          = point;
        search_bit_next     = search_bit;
        search_inside_next  = search_inside;
        margin_next         = margin;
        margin_last_next    = margin_last;
        margin_point_next   = margin_point;
        best_pending_next   = best_pending;
        best_margin_next    = best_margin;
        best_valid_next     = best_valid;
        best_count_next     = best_count;
        pick_row_next       = pick_row;
        pick_before_next    = pick_before;
        pick_found_next     = pick_found;
        pick_column_next    = pick_column;
        pick_seen_next      = pick_seen;
        pick_bits_next      = pick_bits;
        pick_ones_next      = pick_ones;
        best_dly_next       = best_dly;
        best_wt_next        = best_wt;
        best_code_next      = best_code;
        offset_next         = offset;
        align_offset_next   = align_offset;
        align_seen_next     = align_seen;
        for (int s = 0; s < 4; s++) begin
            cal_count_next[s] = cal_count[s];
            cal_code_next[s]  = cal_code[s];
        end

            timer_next     = timer_plus;
            elapsed_next   = elapsed_plus;
            pick_bits_next = best_map[{pick_row, 4'd0} +: 16];
            pick_ones_next = row_ones(pick_bits);

            // BEST POINTS
            // A point's margin joins the best map at the word clock after its search,
            // so the word's inside flag only reaches margin registers at the search's end.
            best_pending_next = 1'b0;
            best_count_next   = best_count_judged;
            if (best_raise) begin
                best_valid_next  = 1'b1;
                best_margin_next = margin_last;
            end

            // LOOPS
            if (loops_on) begin
                integral_next = integral_clamped;
                if (phase_sum >= STEP) begin
                    code_bin_next  = code_up;
                    phase_acc_next = (phase_sum >= 2 * STEP) ? STEP : phase_sum - STEP;
                end else if (phase_sum <= -STEP) begin
                    code_bin_next  = code_down;
                    phase_acc_next = (phase_sum <= -2 * STEP) ? -STEP : phase_sum + STEP;
                end else begin
                    phase_acc_next = phase_sum;
                end

                // Sign-sign votes of the ones are summed, so thr settles within a code of their median.
                if (thr_sum >= THR_LIMIT && thr_loop != 6'd63) begin
                    thr_loop_next  = thr_up;
                    thr_code_next  = thr_up;
                    thr_votes_next = '0;
                end else if (thr_sum <= -THR_LIMIT && thr_loop != 6'd0) begin
                    thr_loop_next  = thr_down;
                    thr_code_next  = thr_down;
                    thr_votes_next = '0;
                end else begin
                    thr_votes_next = thr_sum;
                end

                if (thr_loop == 6'd0 || thr_loop == 6'd63) begin
                    state_next    = S_FAIL;
                    cause_next    = CAUSE_THR_RANGE;
                    loops_on_next = 1'b0;
                end
            end

            case (state)
                // OFFSET CALIBRATION
                // Each read lets the trims settle, then counts every slicer's ones.
                // A slicer whose trip lies within noise of idle at an end code toggles there,
                // so a toggle at one end only is taken as live input only if the data check
                // confirms it. A quiet line then gets fresh end reads, judged by majority.
                S_CAL: begin
                    thr_code_next = '0;
                    if (!cal_reading) begin
                        if (timer >= 18'(CAL_SETTLE + FIGURE_WORDS) - 18'd1) begin
                            cal_reading_next   = 1'b1;
                            timer_next         = '0;
                            cal_high_seen_next = '0;
                            cal_low_seen_next  = '0;
                            for (int s = 0; s < 4; s++) cal_count_next[s] = '0;
                        end
                    end else if (timer != 18'(CAL_READ) - 18'd1) begin
                        for (int s = 0; s < 4; s++) cal_count_next[s] = read_count[s];
                        cal_high_seen_next = read_high;
                        cal_low_seen_next  = read_low;
                    end else begin
                        cal_reading_next = 1'b0;
                        timer_next       = '0;
                        case (cal_step)
                            3'd0: begin
                                cal_high_first_next = read_major;
                                cal_live_first_next = read_live;
                                cal_step_next       = 3'd1;
                                trim_codes_next     = {4{5'd31}};
                            end
                            3'd1: begin
                                if (both_ends != 4'h0) begin
                                    cal_step_next   = 3'd0;
                                    cal_quiet_next  = 1'b0;
                                    trim_codes_next = '0;
                                end else if (one_end != 4'h0 && !cal_quiet) begin
                                    cal_step_next   = 3'd7;
                                    cal_edge_next   = one_end;
                                    trim_codes_next = {check_trim[3], check_trim[2], check_trim[1], check_trim[0]};
                                end else if ((cal_high_first ^ read_major) != 4'hF) begin
                                    state_next = S_FAIL;
                                    cause_next = CAUSE_OFFSET;
                                end else begin
                                    cal_step_next = 3'd2;
                                    for (int s = 0; s < 4; s++) cal_code_next[s] = '0;
                                    trim_codes_next = {4{5'd16}};
                                end
                            end
                            // Data check: the toggling slicers read CAL_CHECK_TRIM codes inward,
                            // where an idle line reads constant.
                            3'd7: begin
                                cal_step_next   = 3'd0;
                                cal_quiet_next  = (read_live & cal_edge) == 4'h0;
                                trim_codes_next = '0;
                            end
                            default: begin
                                for (int s = 0; s < 4; s++) cal_code_next[s] = sar_kept[s];
                                if (cal_step != 3'd6) begin
                                    cal_step_next   = cal_step + 3'd1;
                                    trim_codes_next = {sar_kept[3] | (sar_bit >> 1), sar_kept[2] | (sar_bit >> 1),
                                                  sar_kept[1] | (sar_bit >> 1), sar_kept[0] | (sar_bit >> 1)};
                                end else begin
                                    trim_codes_next   = {sar_kept[3], sar_kept[2], sar_kept[1], sar_kept[0]};
                                    state_next        = S_DETECT;
                                    elapsed_next      = '0;
                                    detect_words_next = '0;
                                    detect_hits_next  = '0;
                                    thr_code_next     = 6'(DETECT_LEVEL);
                                end
                            end
                        endcase
                    end

                    if (elapsed >= 18'(CAL_TIMEOUT)) begin
                        state_next = S_FAIL;
                        cause_next = CAUSE_CAL_TIMEOUT;
                    end
                end

                // WAIT FOR DATA
                S_DETECT: begin
                    thr_code_next     = 6'(DETECT_LEVEL);
                    detect_words_next = detect_words + 5'd1;
                    detect_hits_next  = detect_hits + 5'(word_beyond);
                    if (detect_words == 5'(DETECT_WORDS) - 5'd1) begin
                        detect_words_next = '0;
                        detect_hits_next  = '0;
                        if (detect_hits + 5'(word_beyond) >= 5'(DETECT_HITS)) begin
                            state_next    = S_LOCK;
                            timer_next    = '0;
                            elapsed_next  = '0;
                            loops_on_next = 1'b1;
                            thr_code_next = thr_loop;
                        end
                    end
                    if (elapsed >= 18'(DETECT_TIMEOUT)) begin
                        state_next = S_FAIL;
                        cause_next = CAUSE_NO_DATA;
                    end
                end

                // CLOCK RECOVERY
                S_LOCK: begin
                    if (timer == 18'(LOCK_CLOCKS) - 18'd1) begin
                        timer_next = '0;
                        if (!second) begin
                            state_next    = S_SETTLE;
                            point_next    = '0;
                            dly_code_next = 4'd0;
                            wt_code_next  = 4'd0;
                        end else if (clean_words >= 9'(CLEAN_WORDS)) begin
                            state_next   = S_ALIGN;
                            elapsed_next = '0;
                        end else begin
                            state_next    = S_FAIL;
                            cause_next    = CAUSE_LOCK;
                            loops_on_next = 1'b0;
                        end
                    end
                end

                // SWEEP OF DLY AND WT
                S_SETTLE: begin
                    if (timer == 18'(SWEEP_SETTLE) - 18'd1) begin
                        state_next         = S_SEARCH;
                        timer_next         = '0;
                        loops_on_next      = 1'b0;
                        search_bit_next    = 3'd5;
                        search_inside_next = 1'b0;
                        margin_next        = '0;
                        thr_search_next    = 6'd32;
                    end
                end

                // Largest thr with no one inside it, one bit at a time with the loops held.
                S_SEARCH: begin
                    if (timer >= 18'(THR_SETTLE)) search_inside_next = search_inside | word_inside;
                    if (timer == 18'(THR_SETTLE + SEARCH_WORDS) - 18'd1) begin
                        margin_next        = search_found;
                        search_inside_next = 1'b0;
                        timer_next         = '0;
                        if (search_bit != 3'd0) begin
                            search_bit_next = search_bit - 3'd1;
                        end else begin
                            margin_last_next  = search_found;
                            margin_point_next = point;
                            best_pending_next = 1'b1;
                            thr_code_next     = thr_loop;
                            loops_on_next     = 1'b1;
                            if (point == 8'd255) begin
                                state_next       = S_PICK;
                                loops_on_next    = 1'b0;
                                pick_row_next    = '0;
                                pick_before_next = '0;
                                pick_found_next  = 1'b0;
                            end else begin
                                state_next    = S_SETTLE;
                                point_next    = point + 8'd1;
                                dly_code_next = (point + 8'd1) >> 4;
                                wt_code_next  = 4'(point + 8'd1);
                            end
                        end
                    end
                end

                // Equal margins go to the middle of their plateau: the dly row first,
                // then one wt column a word clock along that row. A row is judged three
                // word clocks after it is chosen, once its bits and count are registered
                // from a best map that holds the last point.
                S_PICK: begin
                    if (!pick_found) begin
                        if (timer == 18'd3) begin
                            timer_next = '0;
                            if (pick_before + 9'(pick_ones) > pick_middle) begin
                                pick_found_next  = 1'b1;
                                pick_column_next = '0;
                                pick_seen_next   = '0;
                            end else begin
                                pick_row_next    = pick_row + 4'd1;
                                pick_before_next = pick_before + 9'(pick_ones);
                            end
                        end
                    end else begin
                        pick_column_next = pick_column + 4'd1;
                        if (pick_bits[pick_column]) begin
                            pick_seen_next = pick_seen + 5'd1;
                            if (pick_seen == 5'(pick_rank)) begin
                                state_next    = S_MOVE;
                                timer_next    = '0;
                                loops_on_next = 1'b1;
                                best_dly_next = pick_row;
                                best_wt_next  = pick_column;
                                dly_code_next = pick_row;
                                wt_code_next  = pick_column;
                            end
                        end
                    end
                end

                // The loops settle at the chosen point, whose code and thr were not kept in the sweep.
                S_MOVE: begin
                    if (timer == 18'(SWEEP_SETTLE) - 18'd1) begin
                        state_next     = S_QUIET;
                        second_next    = 1'b1;
                        loops_on_next  = 1'b0;
                        best_code_next = code_bin;
                        thr_held_next  = thr_loop;
                        thr_code_next  = 6'(DETECT_LEVEL);
                        timer_next     = '0;
                        elapsed_next   = '0;
                        integral_next  = '0;
                        phase_acc_next = '0;
                    end
                end

                // WAIT FOR THE IDLE LINE
                // The second calibration needs the transmitter's second idle phase. A trim
                // whose end codes lie beyond the data's swing reads constant at both ends with
                // data on the line, so the calibration itself cannot tell data from idle.
                // Live input is found by amplitude, as in the wait for data: with the first
                // calibration's trims and thr at the detection level, nearly every word of
                // data has a one beyond thr, and an idle line has none. QUIET_WORDS words in
                // a row with none start the calibration.
                S_QUIET: begin
                    thr_code_next = 6'(DETECT_LEVEL);
                    if (word_beyond) begin
                        timer_next = '0;
                    end else if (timer == 18'(QUIET_WORDS) - 18'd1) begin
                        state_next       = S_CAL;
                        thr_code_next    = '0;
                        trim_codes_next  = '0;
                        timer_next       = '0;
                        elapsed_next     = '0;
                        cal_step_next    = '0;
                        cal_reading_next = 1'b0;
                        cal_quiet_next   = 1'b0;
                    end
                    if (elapsed >= 18'(DETECT_TIMEOUT)) begin
                        state_next = S_FAIL;
                        cause_next = CAUSE_CAL_TIMEOUT;
                    end
                end

                // WORD BOUNDARY
                S_ALIGN: begin
                    if (align_hit != 16'd0) begin
                        align_seen_next   = 1'b1;
                        align_offset_next = align_first;
                        if (align_seen && align_hit[align_offset]) begin
                            offset_next = align_offset;
                            state_next  = S_PASS;
                        end
                    end else begin
                        align_seen_next = 1'b0;
                    end
                    if (elapsed >= 18'(ALIGN_TIMEOUT)) begin
                        state_next    = S_FAIL;
                        cause_next    = CAUSE_ALIGN;
                        loops_on_next = 1'b0;
                    end
                end

                // The checker counts once the alignment words have left its history.
                S_PASS: if (pass_words != 4'd15) pass_words_next = pass_words + 4'd1;

                S_FAIL: loops_on_next = 1'b0;

                default: ;
            endcase

            if (search_turn) thr_search_next = search_found | (6'd1 << (search_bit - 3'd1));
    end

    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            state          <= S_CAL;
            cause          <= CAUSE_NONE;
            second         <= 1'b0;
            timer          <= '0;
            elapsed        <= '0;
            dly_code       <= DLY_RESET;
            wt_code        <= WT_RESET;
            thr_code       <= '0;
            thr_search     <= '0;
            thr_loop       <= 6'(DETECT_LEVEL);
            thr_held       <= '0;
            code_bin       <= '0;
            integral       <= '0;
            phase_acc      <= '0;
            loops_on       <= 1'b0;
            thr_votes      <= '0;
            pass_words     <= '0;
            cal_step       <= '0;
            cal_reading    <= 1'b0;
            cal_high_first <= '0;
            cal_live_first <= '0;
            cal_edge       <= '0;
            cal_quiet      <= 1'b0;
            cal_high_seen  <= '0;
            cal_low_seen   <= '0;
            trim_codes     <= '0;
            for (int s = 0; s < 4; s++) begin
                cal_count[s] <= '0;
                cal_code[s]  <= '0;
            end
            detect_words   <= '0;
            detect_hits    <= '0;
            point          <= '0;
            search_bit     <= '0;
            search_inside  <= 1'b0;
            margin         <= '0;
            margin_last    <= '0;
            margin_point   <= '0;
            best_pending   <= 1'b0;
            best_margin    <= '0;
            best_valid     <= 1'b0;
            best_count     <= '0;
            pick_row       <= '0;
            pick_before    <= '0;
            pick_found     <= 1'b0;
            pick_column    <= '0;
            pick_seen      <= '0;
            pick_bits      <= '0;
            pick_ones      <= '0;
            best_dly       <= DLY_RESET;
            best_wt        <= WT_RESET;
            best_code      <= '0;
            offset         <= '0;
            align_offset   <= '0;
            align_seen     <= 1'b0;
        end else begin
            if (step_tick[0]) begin
                state          <= state_next;
                cause          <= cause_next;
                second         <= second_next;
                timer          <= timer_next;
                elapsed        <= elapsed_next;
                dly_code       <= dly_code_next;
                wt_code        <= wt_code_next;
                thr_code       <= thr_code_next;
                thr_search     <= thr_search_next;
                thr_loop       <= thr_loop_next;
                thr_held       <= thr_held_next;
                code_bin       <= code_bin_next;
                integral       <= integral_next;
            end
            if (step_tick[1]) begin
                phase_acc      <= phase_acc_next;
                loops_on       <= loops_on_next;
                thr_votes      <= thr_votes_next;
                pass_words     <= pass_words_next;
                cal_step       <= cal_step_next;
                cal_reading    <= cal_reading_next;
                cal_high_first <= cal_high_first_next;
                cal_live_first <= cal_live_first_next;
                cal_edge       <= cal_edge_next;
                cal_quiet      <= cal_quiet_next;
                cal_high_seen  <= cal_high_seen_next;
                cal_low_seen   <= cal_low_seen_next;
                trim_codes     <= trim_codes_next;
                for (int s = 0; s < 4; s++) cal_count[s] <= cal_count_next[s];
            end
            if (step_tick[2]) begin
                for (int s = 0; s < 4; s++) cal_code[s] <= cal_code_next[s];
                detect_words   <= detect_words_next;
                detect_hits    <= detect_hits_next;
                point          <= point_next;
                search_bit     <= search_bit_next;
                search_inside  <= search_inside_next;
                margin         <= margin_next;
                margin_last    <= margin_last_next;
                margin_point   <= margin_point_next;
            end
            if (step_tick[3]) begin
                best_pending   <= best_pending_next;
                best_margin    <= best_margin_next;
                best_valid     <= best_valid_next;
                best_count     <= best_count_next;
                pick_row       <= pick_row_next;
                pick_before    <= pick_before_next;
                pick_found     <= pick_found_next;
                pick_column    <= pick_column_next;
                pick_seen      <= pick_seen_next;
                pick_bits      <= pick_bits_next;
                pick_ones      <= pick_ones_next;
                best_dly       <= best_dly_next;
                best_wt        <= best_wt_next;
                best_code      <= best_code_next;
                offset         <= offset_next;
                align_offset   <= align_offset_next;
                align_seen     <= align_seen_next;
            end
        end
    end

    // PHASE DRIVE
    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) phase_drive <= '0;
        else if (tick) phase_drive <= (13'(word_phase) <<< KP_SHIFT) + 13'(integral_next >>> KI_SHIFT);
    end

    // MAJORITY DISTANCE
    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            cal_above <= '0;
            cal_near  <= '0;
            for (int s = 0; s < 4; s++) cal_gap[s] <= '0;
        end else if (step_tick[1]) begin
            for (int s = 0; s < 4; s++) begin
                cal_above[s] <= cal_count_next[s] > MAJORITY;
                cal_near[s]  <= cal_count_next[s] + 12'd8 > MAJORITY;
                cal_gap[s]   <= 4'(MAJORITY + 12'd1 - cal_count_next[s]);
            end
        end
    end

    // OUTPUTS
    // Received words leave from the tick's copy of the history, a word clock late.
    // dly and wt are held as their difference from the reset codes, so that their
    // flip-flops reset to zero. The library's set flip-flop is about 0.6 ns slower
    // from the clock at ss and -40 C, which the ports' quarter period cannot spare.
    logic [3:0] dly_change, wt_change;
    assign dly = dly_change ^ DLY_RESET;
    assign wt  = wt_change ^ WT_RESET;

    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            dly_change <= '0;
            wt_change  <= '0;
            thr        <= '0;
            trim_de    <= '0;
            trim_ee    <= '0;
            trim_do    <= '0;
            trim_eo    <= '0;
            code       <= '0;
            word       <= '0;
            word_valid <= 1'b0;
            train_done <= 1'b0;
            train_pass <= 1'b0;
            train_fail <= 1'b0;
        end else begin
            dly_change <= dly_code ^ DLY_RESET;
            wt_change  <= wt_code ^ WT_RESET;
            thr        <= thr_applied;
            {trim_eo, trim_do, trim_ee, trim_de} <= trim_codes;
            code       <= code_bin ^ (code_bin >> 1);
            train_done <= state == S_PASS || state == S_FAIL;
            train_pass <= state == S_PASS;
            train_fail <= state == S_FAIL;
            if (tick) begin
                word       <= align_window[offset +: 16];
                word_valid <= state == S_PASS;
            end
        end
    end

    // REGISTERS
    // A read returns the register addressed two clocks before. The address is
    // registered on its own first, so the port's hold delay serves three flip-flops.
    // thr and the training status are read from copies of their port registers.
    // Synthesis merges each copy with its port register, so they give no separate
    // flip-flop in the routed design.
    logic [2:0]  read_address;
    logic [31:0] read_value;
    logic [5:0]  thr_read;
    logic [2:0]  train_read;            // fail, pass, done

    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            thr_read   <= '0;
            train_read <= '0;
        end else begin
            thr_read   <= thr_applied;
            train_read <= {state == S_FAIL, state == S_PASS, state == S_PASS || state == S_FAIL};
        end
    end

    always_comb begin
        case (read_address)
            3'd0:    read_value = {16'd0, 2'd0, offset, 3'(cause), train_read, state};
            3'd1:    read_value = {12'd0, dly_code, wt_code, thr_read, code_bin};
            3'd2:    read_value = {12'd0, trim_codes};
            3'd3:    read_value = checker_bits;
            3'd4:    read_value = checker_errors;
            3'd5:    read_value = {23'd0, checker_ones, checker_valid, thr_held};
            3'd6:    read_value = {2'd0, best_margin, best_code, best_dly, best_wt, margin_last, 6'(point >> 2)};
            default: read_value = '0;
        endcase
    end

    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            read_address <= '0;
            reg_rdata    <= '0;
        end else begin
            read_address <= reg_addr;
            reg_rdata    <= read_value;
        end
    end

endmodule
