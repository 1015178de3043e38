`timescale 1ns/100ps

module vfc_counter_cosim (
    input  logic [3:0]  in,
    output logic [16:0] out
);

    // in = {clk, rst_n, start, fin}, out = {done, count}
    vfc_counter counter (
        .clk         (in[3]),
        .rst_n       (in[2]),
        .start       (in[1]),
        .gate_cycles (12'd100),
        .fin         (in[0]),
        .count       (out[15:0]),
        .done        (out[16])
    );

endmodule
