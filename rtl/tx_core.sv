// Transmit logic of the lane: training schedule, PRBS7 words and the driver segment register.
module tx_core #(
    parameter int unsigned IDLE_FIRST  = 12288,
    parameter int unsigned PRBS_FIRST  = 161792,
    parameter int unsigned IDLE_SECOND = 12288,
    parameter int unsigned PRBS_SECOND = 8192,
    parameter int unsigned ALIGN_WORDS = 4,
    parameter logic [15:0] ALIGN_WORD  = 16'hFF00,
    parameter logic [6:0]  SEED        = 7'h7F,
    parameter logic [9:0]  SEG_RESET   = 10'h1EF
) (
    input  logic        clk250,
    input  logic        clk125,     // word phase is counted on clk250
    input  logic        rst_n,

    input  logic        reg_write,
    input  logic [1:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic [7:0]  d,
    output logic        idle,
    output logic [9:0]  seg
);

    typedef enum logic [2:0] {
        PHASE_IDLE_FIRST, PHASE_PRBS_FIRST, PHASE_IDLE_SECOND,
        PHASE_PRBS_SECOND, PHASE_ALIGN, PHASE_DATA
    } phase_t;

    phase_t      phase;
    logic [17:0] count;
    logic        count_last;        // count ends the phase at the next word tick
    logic        count_carry;       // the low half of count is all ones
    logic        half;
    logic [6:0]  lfsr;
    logic [15:0] word;
    logic        word_idle;
    logic [7:0]  byte_next;         // the byte d takes at the next falling edge
    logic [7:0]  low_next;          // low byte of the word loaded at this tick

    // PRBS7
    // b[n] = b[n-6] ^ b[n-7], history[0] is the latest bit and word[0] leaves first.
    function automatic logic [22:0] prbs_word(input logic [6:0] history);
        logic [6:0]  state;
        logic [15:0] bits;
        state = history;
        for (int i = 0; i < 16; i++) begin
            bits[i] = state[5] ^ state[6];
            state   = {state[5:0], bits[i]};
        end
        return {state, bits};
    endfunction

    function automatic logic [17:0] phase_length(input phase_t which);
        case (which)
            PHASE_IDLE_FIRST:  return 18'(IDLE_FIRST);
            PHASE_PRBS_FIRST:  return 18'(PRBS_FIRST);
            PHASE_IDLE_SECOND: return 18'(IDLE_SECOND);
            PHASE_PRBS_SECOND: return 18'(PRBS_SECOND);
            PHASE_ALIGN:       return 18'(ALIGN_WORDS);
            default:           return 18'h3FFFF;
        endcase
    endfunction

    logic [22:0] prbs_next;
    assign prbs_next = prbs_word(lfsr);

    assign low_next = (phase == PHASE_IDLE_FIRST || phase == PHASE_IDLE_SECOND) ? 8'd0
                    : (phase == PHASE_ALIGN) ? ALIGN_WORD[7:0] : prbs_next[7:0];

    // Kept as nets, so synthesis cannot fold half into the carry chains.
    (* keep *) logic [8:0] count_low_next;
    (* keep *) logic [8:0] count_high_next;
    assign count_low_next  = count[8:0] + 9'd1;
    assign count_high_next = count[17:9] + 9'd1;

    // SCHEDULE AND WORD SPLIT
    // Reset sets idle asynchronously, so the driver idles before the tx_ser dividers run.
    // The end of a phase and the carry into the high half of count are found in the
    // clock between word ticks, when count and phase hold, so the tick's clock only
    // increments two halves.
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= PHASE_IDLE_FIRST;
            count       <= '0;
            count_last  <= 1'b0;
            count_carry <= 1'b0;
            half        <= 1'b0;
            lfsr        <= SEED;
            word        <= '0;
            word_idle   <= 1'b1;
            byte_next   <= '0;
            idle        <= 1'b1;
        end else begin
            half      <= ~half;
            byte_next <= half ? low_next : word[15:8];
            if (!half) begin
                idle        <= word_idle;
                count_last  <= count == phase_length(phase) - 18'd1;
                count_carry <= &count[8:0];
            end else begin
                case (phase)
                    PHASE_IDLE_FIRST, PHASE_IDLE_SECOND: begin
                        word      <= '0;
                        word_idle <= 1'b1;
                    end
                    PHASE_ALIGN: begin
                        word      <= ALIGN_WORD;
                        word_idle <= 1'b0;
                    end
                    default: begin
                        word      <= prbs_next[15:0];
                        lfsr      <= prbs_next[22:16];
                        word_idle <= 1'b0;
                    end
                endcase

                if (phase != PHASE_DATA && count_last) begin
                    count <= '0;
                    phase <= phase_t'(phase + 3'd1);
                end else if (phase != PHASE_DATA) begin
                    count[8:0] <= count_low_next;
                    if (count_carry) count[17:9] <= count_high_next;
                end
            end
        end
    end

    // SERIALISER BYTES
    // tx_ser takes d on the falling clk250, so d leaves from the falling edge before,
    // a whole period ahead, and not from the rising edge half a period ahead. The
    // rising edge before prepares the byte in byte_next, so the half period between
    // them holds no logic and the bytes reach tx_ser at the same edges as before.
    always_ff @(negedge clk250 or negedge rst_n) begin
        if (!rst_n) d <= '0;
        else        d <= byte_next;
    end

    // REGISTERS
    // Segment n idles high and n + 5 low, so a write sets both from bit n and idle stays balanced.
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            seg <= SEG_RESET;
        end else if (reg_write && reg_addr == 2'd0) begin
            for (int pair = 0; pair < 5; pair++) begin
                seg[pair]     <= reg_wdata[pair];
                seg[pair + 5] <= reg_wdata[pair];
            end
        end
    end

    // A read returns the register addressed at the clock before.
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                2'd0:    reg_rdata <= {6'd0, seg};
                2'd1:    reg_rdata <= {13'd0, phase};
                default: reg_rdata <= '0;
            endcase
        end
    end

endmodule
