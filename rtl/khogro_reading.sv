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

    // Frozen ring state of one phase, as a thermometer
    function automatic logic [14:0] ideal_state(input logic [4:0] position);
        if (position < 5'd15) return 15'((32'd1 << (position + 5'd1)) - 32'd1);
        return 15'(((32'd1 << (5'd29 - position)) - 32'd1) << (position - 5'd14));
    endfunction

    // Count differing nodes
    function automatic logic [4:0] distance(input logic [14:0] a, input logic [14:0] b);
        logic [4:0] total;
        total = '0;
        for (int i = 0; i < 15; i++) total = total + 5'(a[i] ^ b[i]);
        return total;
    endfunction

    // Decode the ring position, 0 just after p0 rises
    // The count of ones places the edge, and the half period is the one whose frozen state lies nearer
    // to the reading. Nodes frozen mid-edge leave bubbles, and p0 alone misplaced a bubble at the wrap.
    always_comb begin
        logic [14:0] thermometer;
        logic [4:0]  ones;
        logic [4:0]  rising;
        logic [4:0]  falling;
        thermometer = ph ^ 15'b010_1010_1010_1010;
        ones = '0;
        for (int i = 0; i < 15; i++) ones = ones + 5'(thermometer[i]);
        rising = ones - 5'd1;
        falling = 5'd29 - ones;
        if (ones == 5'd0) phase = 5'd29;
        else if (distance(thermometer, ideal_state(rising)) <= distance(thermometer, ideal_state(falling))) phase = rising;
        else phase = falling;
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
