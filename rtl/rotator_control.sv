// ----------------------------------------------------------------------------
// rotator_control.sv  code logic with its control drivers
// ----------------------------------------------------------------------------

module rotator_control (
    input  logic [4:0]  code,
    input  logic        code_clk,
    input  logic        pd,
    output logic [15:0] en
);

    logic [15:0] ctrl;

    rotator_logic logic_core (
        .code     (code),
        .code_clk (code_clk),
        .pd       (pd),
        .ctrl     (ctrl)
    );

    rotator_drivers drivers (
        .ctrl (ctrl),
        .en   (en)
    );

endmodule
