// Packs the counter's ports into one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module ilona_counter_cosim (
    input  logic [19:0] stimulus,  // clk_ref, rst_n, clk_div, start, n_cycles[15:0]
    output logic [24:0] result     // count[23:0], done
);

    ilona_counter counter (
        .clk_ref  (stimulus[19]),
        .rst_n    (stimulus[18]),
        .clk_div  (stimulus[17]),
        .start    (stimulus[16]),
        .n_cycles (stimulus[15:0]),
        .count    (result[24:1]),
        .done     (result[0])
    );

endmodule
