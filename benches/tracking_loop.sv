// ----------------------------------------------------------------------------
// tracking_loop.sv  bang-bang phase tracking loop around the rotator
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// Only one input and one output vector are used because the co-simulation
// bridge keeps port order reliably for vectors alone.
module tracking_loop #(
    parameter int THRESHOLD = 4
) (
    input  wire [3:0] in,
    output wire [4:0] out
);

    wire rst_n     = in[3];
    wire code_clk  = in[2];
    wire rotated   = in[1];
    wire reference = in[0];

    // ------------------------------------------------------------------------
    // Phase detector
    // ------------------------------------------------------------------------

    // The reference is sampled on every rising edge of the rotated clock. A
    // high reference means the rotated edge is late, so the code must fall.
    logic late;

    always_ff @(posedge rotated or negedge rst_n)
        if (!rst_n) late <= 1'b0;
        else        late <= reference;

    // two stages into the code_clk domain
    logic [1:0] late_sync;

    always_ff @(posedge code_clk or negedge rst_n)
        if (!rst_n) late_sync <= 2'b00;
        else        late_sync <= {late_sync[0], late};

    // ------------------------------------------------------------------------
    // Up/down accumulator and code register
    // ------------------------------------------------------------------------

    logic signed [7:0] accumulator;
    logic signed [7:0] next;
    logic        [4:0] code;

    assign next = late_sync[1] ? accumulator - 8'sd1 : accumulator + 8'sd1;

    always_ff @(posedge code_clk or negedge rst_n)
        if (!rst_n) begin
            accumulator <= '0;
            code        <= '0;
        end else if (next >= THRESHOLD) begin
            accumulator <= '0;
            code        <= code + 5'd1;
        end else if (next <= -THRESHOLD) begin
            accumulator <= '0;
            code        <= code - 5'd1;
        end else begin
            accumulator <= next;
        end

    assign out = code;

endmodule
