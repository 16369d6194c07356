// ----------------------------------------------------------------------------
// rotator_logic.sv  code register, decoder and control register
// ----------------------------------------------------------------------------

module rotator_logic (
    input  logic [4:0]  code,
    input  logic        code_clk,
    input  logic        pd,
    output logic [15:0] ctrl
);

    localparam logic [15:0] CTRL_RESET = 16'h770f;

    logic        pd_n;
    logic        clk_gated_n;
    logic        clk;
    logic [2:0]  release_sync;
    logic        rst_n;
    logic        ctrl_release;
    logic [1:0]  half_pd_n;
    logic [1:0]  half_rst_n;
    logic [4:0]  code_q;
    logic [15:0] ctrl_next;
    logic [15:0] ctrl_q;

    // ------------------------------------------------------------------------
    // Clock stop
    // ------------------------------------------------------------------------

    // The NAND is the first cell on code_clk, so nothing else toggles while
    // pd is asserted. The inverter after it drives all 25 flip-flops. pd_n
    // reaches only the NAND and the synchronizer.
    sg13g2_inv_1   pd_inverter    (.A(pd),          .Y(pd_n));
    sg13g2_nand2_1 clock_stop     (.A(code_clk),    .B(pd_n), .Y(clk_gated_n));
    sg13g2_inv_4   clock_inverter (.A(clk_gated_n), .Y(clk));

    // ------------------------------------------------------------------------
    // Reset release synchronizer
    // ------------------------------------------------------------------------

    // The first clock pulse after pd falls can be a runt. It reaches only
    // these stages and flip-flops that rst_n still holds in reset.
    always_ff @(posedge clk or negedge pd_n)
        if (!pd_n) release_sync <= 3'b000;
        else       release_sync <= {release_sync[1:0], 1'b1};

    assign rst_n = release_sync[1];

    // ctrl_release rises one edge after the control register has loaded the
    // code-0 pattern. The controls that reset to 0 wait for it, because their
    // flip-flops show 1 on Q_N until that load. Its edge turns those controls
    // on with the next code, so the last stage is a dfrbpq_2 to keep up with
    // Q_N under its eight loads.
    sg13g2_dfrbpq_2 release_flop (
        .CLK     (clk),
        .D       (release_sync[2]),
        .RESET_B (pd_n),
        .Q       (ctrl_release)
    );

    // ------------------------------------------------------------------------
    // Power-down gating and control reset, per half
    // ------------------------------------------------------------------------

    // Each half of the control register (I and Q) takes its own pd inverter
    // and reset gate, which keeps every net within the fanout limit of 8.
    // The control register resets only once ctrl_release is low, so a
    // control that resets to 0 cannot pulse on when pd rises, whatever the
    // delays of the synchronizer's reset. It leaves reset with rst_n.
    for (genvar h = 0; h < 2; h++) begin : half
        sg13g2_inv_1 pd_inverter (.A(pd),    .Y(half_pd_n[h]));
        sg13g2_or2_1 reset_gate  (.A(rst_n), .B(ctrl_release), .X(half_rst_n[h]));
    end

    // ------------------------------------------------------------------------
    // Code register
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) code_q <= 5'd0;
        else        code_q <= code;

    // ------------------------------------------------------------------------
    // Decoder
    // ------------------------------------------------------------------------

    // bit 4*g+k: g = +I, -I, +Q, -Q; k = groups of 1, 2, 3 and 8 units
    always_comb
        case (code_q)
            5'd0:    ctrl_next = 16'h770f;
            5'd1:    ctrl_next = 16'h680e;
            5'd2:    ctrl_next = 16'h590e;
            5'd3:    ctrl_next = 16'h4c0d;
            5'd4:    ctrl_next = 16'h2d1c;
            5'd5:    ctrl_next = 16'h0d4c;
            5'd6:    ctrl_next = 16'h0e59;
            5'd7:    ctrl_next = 16'h0e68;
            5'd8:    ctrl_next = 16'h0f77;
            5'd9:    ctrl_next = 16'h0e86;
            5'd10:   ctrl_next = 16'h0e95;
            5'd11:   ctrl_next = 16'h0dc4;
            5'd12:   ctrl_next = 16'h1cd2;
            5'd13:   ctrl_next = 16'h4cd0;
            5'd14:   ctrl_next = 16'h59e0;
            5'd15:   ctrl_next = 16'h68e0;
            5'd16:   ctrl_next = 16'h77f0;
            5'd17:   ctrl_next = 16'h86e0;
            5'd18:   ctrl_next = 16'h95e0;
            5'd19:   ctrl_next = 16'hc4d0;
            5'd20:   ctrl_next = 16'hd2c1;
            5'd21:   ctrl_next = 16'hd0c4;
            5'd22:   ctrl_next = 16'he095;
            5'd23:   ctrl_next = 16'he086;
            5'd24:   ctrl_next = 16'hf077;
            5'd25:   ctrl_next = 16'he068;
            5'd26:   ctrl_next = 16'he059;
            5'd27:   ctrl_next = 16'hd04c;
            5'd28:   ctrl_next = 16'hc12d;
            5'd29:   ctrl_next = 16'hc40d;
            5'd30:   ctrl_next = 16'h950e;
            default: ctrl_next = 16'h860e;
        endcase

    // ------------------------------------------------------------------------
    // Control register and power-down gating
    // ------------------------------------------------------------------------

    // Every control leaves through Q_N of a dfrbp_1 and one AND gate, so all
    // 16 bits see the same delay on rise and on fall. The flip-flop stores the
    // inverse, and a control whose reset value is 0 is gated by ctrl_release
    // instead of pd. Both are low in power-down.
    for (genvar i = 0; i < 16; i++) begin : control
        logic enable;

        assign enable = CTRL_RESET[i] ? half_pd_n[i / 8] : ctrl_release;

        sg13g2_dfrbp_1 flop (
            .CLK     (clk),
            .D       (~ctrl_next[i]),
            .RESET_B (half_rst_n[i / 8]),
            .Q       (),
            .Q_N     (ctrl_q[i])
        );

        // The 8-switch groups take and2_2 with data on the faster A input.
        // The others take data on B, which is about 10 ps slower. The
        // 1-switch groups take and2_2 as well, to drive their buf_16.
        if (i % 4 == 3) begin : wide
            sg13g2_and2_2 gate (.A(ctrl_q[i]), .B(enable), .X(ctrl[i]));
        end else if (i % 4 == 0) begin : single
            sg13g2_and2_2 gate (.A(enable), .B(ctrl_q[i]), .X(ctrl[i]));
        end else begin : narrow
            sg13g2_and2_1 gate (.A(enable), .B(ctrl_q[i]), .X(ctrl[i]));
        end
    end

endmodule
