// Trim register wrapper for d_cosim
`timescale 1ns / 1ps

// d_cosim gives the first node of a bracket to the most significant bit
module amris_trim_reg_cosim (
    input  logic [3:0] in,
    output logic [7:0] out
);

    amris_trim_reg register (
        .rst_n(in[3]),
        .sclk (in[2]),
        .sdi  (in[1]),
        .load (in[0]),
        .sdo  (out[7]),
        .trim (out[6:0])
    );

endmodule
