// loris_ctrl for ngspice's d_cosim, with its pins packed into one input and one output vector

`timescale 1ns / 1ps

module loris_ctrl_cosim (
    input  wire [4:0] pins_in,
    output wire [1:0] pins_out
);

    // The d_cosim shim lists the ports in its own order, so each direction is one vector whose
    // MSB is the first node of its bracket: [clk rst_n test long bs] and [sdo sdo_valid].
    loris_ctrl ctrl (
        .clk(pins_in[4]),
        .rst_n(pins_in[3]),
        .test(pins_in[2]),
        .long_window(pins_in[1]),
        .bs(pins_in[0]),
        .sdo(pins_out[1]),
        .sdo_valid(pins_out[0])
    );

endmodule
