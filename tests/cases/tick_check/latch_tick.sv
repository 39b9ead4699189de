// Word-tick accumulator whose sum is a latch open while the tick is high.
module latch_tick (
    input  logic       clk250,
    input  logic       rst_n,
    input  logic [3:0] step,
    output logic [7:0] total
);

    logic       half, tick;
    logic [7:0] sum;
    logic [3:0] history [2];

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) half <= 1'b0;
        else        half <= ~half;
    end
    assign tick = half;

    always_latch if (tick) sum = {step, step};

    always_ff @(posedge clk250) begin
        if (tick) begin
            history[0] <= step;
            history[1] <= history[0];
        end
    end

    assign total = sum ^ {history[1], history[0]};

endmodule
