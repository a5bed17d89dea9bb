`timescale 1ns / 1ps

// one vector each way, since d_cosim maps ports by position
module decoder_cosim (
    input  logic [9:0]  in,
    output logic [18:0] out
);

    decoder dut (
        .rst_n (in[9]),
        .clk   (in[8]),
        .code  (in[7:0]),
        .therm (out[18:4]),
        .bin   (out[3:0])
    );

endmodule
