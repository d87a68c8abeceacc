// khogro ring reading

module khogro_reading #(
    parameter int LAG = 2
) (
    input  logic [14:0] ph,
    input  logic [7:0]  cnt,
    input  logic        sb,
    output logic [4:0]  phase,
    output logic [12:0] reading
);

    localparam int STEPS = 30;
    localparam int WINDOW = 7;

    logic [4:0] rotated;
    logic [7:0] periods;

    // Count the ring position, 0 just after p0 rises
    always_comb begin
        logic [14:0] thermometer;
        logic [4:0]  ones;
        thermometer = ph ^ 15'b010_1010_1010_1010;
        ones = '0;
        for (int i = 0; i < 15; i++) ones = ones + 5'(thermometer[i]);
        phase = thermometer[0] ? ones - 5'd1 : 5'd29 - ones;
    end

    // Rotate the phase so that it wraps where the settled count changes
    assign rotated = (phase >= 5'(LAG)) ? phase - 5'(LAG) : phase + 5'(STEPS - LAG);

    // Correct the count from the Schmitt output near the wrap
    always_comb begin
        periods = cnt;
        if (rotated < 5'(WINDOW) && !sb) periods = cnt + 8'd1;
        else if (rotated >= 5'(STEPS - WINDOW) && sb) periods = cnt - 8'd1;
    end

    assign reading = 13'(periods) * 13'(STEPS) + 13'(rotated);

endmodule
