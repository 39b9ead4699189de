// Word-tick accumulator whose sum and history load on copies of the tick.
module copy_tick (
    input  logic       clk250,
    input  logic       rst_n,
    input  logic [3:0] step,
    output logic [7:0] total
);

    logic       half, tick;
    logic [1:0] copy;
    logic [3:0] step_held;
    logic [7:0] sum;
    logic [3:0] history;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            half      <= 1'b0;
            copy      <= 2'b00;
            step_held <= '0;
        end else begin
            half      <= ~half;
            copy      <= ~copy;
            step_held <= step;
        end
    end
    assign tick = half;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            sum     <= '0;
            history <= '0;
        end else begin
            if (copy[0]) sum <= sum + 8'(step_held);
            if (copy[1]) history <= step_held;
        end
    end

    assign total = sum ^ {history, history};

endmodule
