// ----------------------------------------------------------------------------
// rotator_logic_cosim.v  vector-port wrapper of the gate netlist
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// Only one input and one output vector are used because the co-simulation
// bridge keeps port order reliably for vectors alone.
module rotator_logic_cosim (
    input  wire [6:0]  in,
    output wire [15:0] out
);

    rotator_logic core (
        .code     (in[4:0]),
        .code_clk (in[5]),
        .pd       (in[6]),
        .ctrl     (out)
    );

endmodule
