// Word-tick accumulator whose sum and history load only at the tick.
module on_tick (
    input  logic       clk250,
    input  logic       rst_n,
    input  logic [3:0] step,
    output logic [7:0] total
);

    logic       half, tick;
    logic       armed;
    logic [3:0] step_held;
    logic [7:0] sum, next_sum;
    logic [3:0] history [2];

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            half      <= 1'b0;
            armed     <= 1'b0;
            step_held <= '0;
        end else begin
            half      <= ~half;
            armed     <= armed | (step == 4'd15);
            step_held <= step;
        end
    end
    assign tick = half;

    assign next_sum = sum + 8'(step_held);

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            sum        <= '0;
            history[0] <= '0;
            history[1] <= '0;
        end else if (tick) begin
            sum        <= armed ? next_sum : sum;
            history[0] <= step_held;
            history[1] <= history[0];
        end
    end

    assign total = sum ^ {history[1], history[0]};

endmodule
