// khogro logic cosimulation wrapper

// Pack the ports into one vector each way, because vlnggen reorders ports
module khogro_cosim (
    input  logic [29:0] in_bits,
    output logic [21:0] out_bits
);

    khogro_logic logic_core (
        .ref_clk     (in_bits[0]),
        .rst_n       (in_bits[1]),
        .cal_req     (in_bits[2]),
        .raw_mode    (in_bits[3]),
        .ph          (in_bits[18:4]),
        .cnt         (in_bits[26:19]),
        .sb          (in_bits[27]),
        .done        (in_bits[28]),
        .tog         (in_bits[29]),
        .ring_rst    (out_bits[0]),
        .cal_sel     (out_bits[1]),
        .cal_start_d (out_bits[2]),
        .cal_stop_d  (out_bits[3]),
        .code        (out_bits[18:4]),
        .valid       (out_bits[19]),
        .cal_done    (out_bits[20]),
        .overrange   (out_bits[21])
    );

endmodule
