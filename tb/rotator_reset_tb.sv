// ----------------------------------------------------------------------------
// rotator_reset_tb.sv  unknown controls around power-down, gate level
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module rotator_reset_tb;

    localparam int PERIOD_PS    = 1600;
    localparam int SAMPLE_PS    = 100;
    localparam int PD_PS        = 20000;
    localparam int AFTER_PS     = 30000;
    localparam int CASES        = 3;
    localparam int REPORT_LIMIT = 20;

    // Three copies, each from flip-flops that start unknown: code_clk running,
    // stopped low and stopped high around pd.
    logic [4:0]  code;
    logic        pd;
    logic        clock_free;
    logic [2:0]  clock_run;
    logic [2:0]  clock_level;
    wire  [16*CASES-1:0] ctrl;

    initial clock_free = 1'b0;
    always #(PERIOD_PS / 2) clock_free = ~clock_free;

    for (genvar i = 0; i < CASES; i++) begin : copy
        wire code_clk = clock_run[i] ? clock_free : clock_level[i];

        rotator_logic dut (
            .code     (code),
            .code_clk (code_clk),
            .pd       (pd),
            .ctrl     (ctrl[16 * i +: 16])
        );
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int unknown_before;
    int unknown_outputs;
    int on_in_pd;
    int instants;
    int reported;

    task automatic sample(input bit in_pd, input string phase);
        for (int i = 0; i < CASES; i++) begin
            for (int b = 0; b < 16; b++) begin
                logic value = ctrl[16 * i + b];
                if ($isunknown(value)) begin
                    unknown_outputs++;
                    if (reported++ < REPORT_LIMIT)
                        $display("FAIL %0t ps: case %0d, control %0d unknown %s", $time, i, b, phase);
                end else if (in_pd && value !== 1'b0) begin
                    on_in_pd++;
                    if (reported++ < REPORT_LIMIT)
                        $display("FAIL %0t ps: case %0d, control %0d on %s", $time, i, b, phase);
                end
            end
        end
        instants++;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        code        = 5'd19;
        pd          = 1'b0;
        clock_run   = 3'b001;
        clock_level = 3'b100;

        // unknown state, running copy clocked
        #(4 * PERIOD_PS + 300);
        unknown_before = 0;
        for (int b = 0; b < 16 * CASES; b++)
            if ($isunknown(ctrl[b]))
                unknown_before++;

        // pd asserted; checked from 1 ps after the edge of pd
        pd = 1'b1;
        #1;
        repeat (PD_PS / SAMPLE_PS) begin
            sample(1, "while pd is high");
            #(SAMPLE_PS);
        end

        // release; the stopped copies start their clocks later
        pd = 1'b0;
        #1;
        repeat (PERIOD_PS * 5 / SAMPLE_PS) begin
            sample(0, "after release");
            #(SAMPLE_PS);
        end
        clock_run = 3'b111;
        repeat (AFTER_PS / SAMPLE_PS) begin
            sample(0, "after release");
            #(SAMPLE_PS);
        end

        $display("unknown_before_pd = %0d", unknown_before);
        $display("instants = %0d", instants);
        $display("on_in_pd = %0d", on_in_pd);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
