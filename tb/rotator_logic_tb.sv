// ----------------------------------------------------------------------------
// rotator_logic_tb.sv  self-checking testbench of the code logic
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module rotator_logic_tb;

    // Timing of the netlist under test. The zero-delay views change every
    // control on the clock edge itself, so both limits are 0 there.
    parameter int SETTLE_PS      = 0;       // clock edge or pd to first control change
    parameter int SPREAD_PS      = 0;       // first to last control change of one edge

    // Setup window sweep. The zero-delay views have no window of their own, so
    // the code bits reach the register SKEW_PS apart to open one.
    parameter int SKEW_PS        = 10;
    parameter int WINDOW_LOW_PS  = -40;
    parameter int WINDOW_HIGH_PS = 0;
    parameter int SWEEP_LOW_PS   = -200;
    parameter int SWEEP_HIGH_PS  = 200;
    parameter int SWEEP_STEP_PS  = 5;

    parameter int PD_STEP_PS     = 50;

    localparam int PERIOD_PS     = 1600;
    localparam int CODE_DELAY_PS = 480;     // code valid 30% of the period after the edge
    localparam int LOG_SIZE      = 4096;
    localparam int REPORT_LIMIT  = 20;

    // ------------------------------------------------------------------------
    // Array structure
    // ------------------------------------------------------------------------

    // control bit 4*g+k: g = +I, -I, +Q, -Q; k = groups of 1, 2, 3 and 8 units
    localparam logic [15:0] GROUP_UNITS      = 16'h8321;  // 4 bits a group, k = 0 lowest
    localparam int          TOTAL_UNITS      = 26;
    localparam int          BUFFER_MIN_UNITS = 12;
    localparam int          BUFFER_MAX_UNITS = 14;
    localparam real         LSB_DEG          = 11.25;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic [4:0]  code;
    logic        code_clk;
    logic        pd;
    wire  [15:0] ctrl;

    // The routed netlist of the flow holds the drivers as well.
`ifdef CONTROL_TOP
    rotator_control dut (
        .code     (code),
        .code_clk (code_clk),
        .pd       (pd),
        .en       (ctrl)
    );
`else
    rotator_logic dut (
        .code     (code),
        .code_clk (code_clk),
        .pd       (pd),
        .ctrl     (ctrl)
    );
`endif

`ifdef SDF_FILE
    initial $sdf_annotate(`SDF_FILE, dut);
`endif

    initial code_clk = 1'b0;
    always #(PERIOD_PS / 2) code_clk = ~code_clk;

    // ------------------------------------------------------------------------
    // Failure counts
    // ------------------------------------------------------------------------

    int failures_mapping;
    int failures_transition;
    int failures_pd;
    int failures_window;
    int failures_unknown;
    int reported;

    task automatic report(input string message);
        if (reported < REPORT_LIMIT)
            $display("FAIL %0t ps: %s", $time, message);
        reported++;
    endtask

    // ------------------------------------------------------------------------
    // Control event log
    // ------------------------------------------------------------------------

    logic [15:0] log_value [0:LOG_SIZE-1];
    longint      log_time  [0:LOG_SIZE-1];
    int          log_count;
    logic [15:0] log_start;

    always @(ctrl) begin
        if (log_count < LOG_SIZE) begin
            log_value[log_count] = ctrl;
            log_time[log_count]  = $time;
        end
        log_count++;
    end

    task automatic log_clear;
        log_count = 0;
        log_start = ctrl;
    endtask

    // Bursts: changes within SPREAD_PS of the first one count as one step.
    // Within a time step only the last value counts, because zero-delay
    // cells update one bit after another in the same instant.
    logic [15:0] burst_value  [0:LOG_SIZE-1];
    longint      burst_time   [0:LOG_SIZE-1];
    logic [15:0] burst_mask   [0:LOG_SIZE-1];
    bit          burst_repeat [0:LOG_SIZE-1];
    int          burst_count;
    bit          burst_unknown;
    longint      spread_max;

    task automatic log_bursts;
        logic [15:0] previous;
        logic [15:0] value;
        logic [15:0] toggled;

        burst_count   = 0;
        burst_unknown = $isunknown(log_start);
        previous      = log_start;
        if (log_count > LOG_SIZE) begin
            report($sformatf("event log overflow, %0d events", log_count));
            failures_transition++;
        end

        for (int i = 0; i < log_count && i < LOG_SIZE; i++) begin
            if ($isunknown(log_value[i]))
                burst_unknown = 1;
            if (i + 1 < log_count && i + 1 < LOG_SIZE && log_time[i + 1] == log_time[i])
                continue;
            value = log_value[i];
            if (value === previous)
                continue;
            toggled = value ^ previous;
            if (burst_count == 0 || log_time[i] > burst_time[burst_count - 1] + SPREAD_PS) begin
                burst_time[burst_count]   = log_time[i];
                burst_mask[burst_count]   = '0;
                burst_repeat[burst_count] = 0;
                burst_count++;
            end
            if (log_time[i] - burst_time[burst_count - 1] > spread_max)
                spread_max = log_time[i] - burst_time[burst_count - 1];
            if ((burst_mask[burst_count - 1] & toggled) != 0)
                burst_repeat[burst_count - 1] = 1;
            burst_mask[burst_count - 1]  |= toggled;
            burst_value[burst_count - 1]  = value;
            previous = value;
        end
    endtask

    // Index of the rising edge at or before a time, and the time since it.
    function automatic longint edge_index(input longint time_ps);
        return (time_ps - PERIOD_PS / 2) / PERIOD_PS;
    endfunction

    function automatic longint edge_offset(input longint time_ps);
        return time_ps - PERIOD_PS / 2 - edge_index(time_ps) * PERIOD_PS;
    endfunction

    function automatic bit on_edge(input int burst);
        return edge_offset(burst_time[burst]) >= 0 && edge_offset(burst_time[burst]) <= SETTLE_PS;
    endfunction

    // ------------------------------------------------------------------------
    // Mapping rules
    // ------------------------------------------------------------------------

    logic [15:0] pattern [0:31];

    function automatic int group_units(input logic [15:0] controls, input int group);
        int units = 0;
        for (int k = 0; k < 4; k++)
            if (controls[4 * group + k])
                units += GROUP_UNITS[4 * k +: 4];
        return units;
    endfunction

    // Every code: 26 units on, 12 to 14 on each input buffer, and the net
    // weights within half an LSB of the ideal phase.
    task automatic check_mapping(input int code_value, input logic [15:0] controls);
        int  plus_i, minus_i, plus_q, minus_q;
        real phase, error;

        if ($isunknown(controls)) begin
            report($sformatf("code %0d: unknown controls %b", code_value, controls));
            failures_mapping++;
            return;
        end

        plus_i  = group_units(controls, 0);
        minus_i = group_units(controls, 1);
        plus_q  = group_units(controls, 2);
        minus_q = group_units(controls, 3);

        if (plus_i + minus_i + plus_q + minus_q != TOTAL_UNITS) begin
            report($sformatf("code %0d: %0d units on, not %0d", code_value,
                             plus_i + minus_i + plus_q + minus_q, TOTAL_UNITS));
            failures_mapping++;
        end

        if (plus_i + minus_i < BUFFER_MIN_UNITS || plus_i + minus_i > BUFFER_MAX_UNITS ||
            plus_q + minus_q < BUFFER_MIN_UNITS || plus_q + minus_q > BUFFER_MAX_UNITS) begin
            report($sformatf("code %0d: %0d I units and %0d Q units on", code_value,
                             plus_i + minus_i, plus_q + minus_q));
            failures_mapping++;
        end

        phase = $atan2(real'(plus_q - minus_q), real'(plus_i - minus_i)) * 180.0 / 3.14159265358979;
        error = phase - code_value * LSB_DEG;
        while (error > 180.0)   error -= 360.0;
        while (error <= -180.0) error += 360.0;
        if (plus_i == minus_i && plus_q == minus_q)
            error = 180.0;
        if (error > LSB_DEG / 2 || error < -LSB_DEG / 2) begin
            report($sformatf("code %0d: net weights (%0d, %0d) give %.2f deg, %.2f deg off",
                             code_value, plus_i - minus_i, plus_q - minus_q, phase, error));
            failures_mapping++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    task automatic wait_edges(input int count);
        repeat (count) @(posedge code_clk);
    endtask

    task automatic apply_code(input int code_value);
        @(posedge code_clk);
        #(CODE_DELAY_PS) code = code_value[4:0];
    endtask

    // Bit i of the code changes SKEW_PS * i after the first, in the given order.
    task automatic apply_code_skewed(input int code_value, input bit reversed);
        for (int step = 0; step < 5; step++) begin
            int bit_index = reversed ? 4 - step : step;
            code[bit_index] = code_value[bit_index];
            if (step < 4 && SKEW_PS > 0)
                #(SKEW_PS);
        end
    endtask

    // ------------------------------------------------------------------------
    // Code table
    // ------------------------------------------------------------------------

    task automatic learn_patterns;
        for (int c = 0; c < 32; c++) begin
            apply_code(c);
            wait_edges(3);
            #(PERIOD_PS / 2);
            pattern[c] = ctrl;
            check_mapping(c, ctrl);
        end
    endtask

    // ------------------------------------------------------------------------
    // Transitions of every code pair
    // ------------------------------------------------------------------------

    task automatic check_transition(input int from, input int to);
        apply_code(from);
        wait_edges(3);
        log_clear;
        if (log_start !== pattern[from]) begin
            report($sformatf("code %0d holds %h, not its pattern %h", from, log_start, pattern[from]));
            failures_transition++;
        end

        apply_code(to);
        wait_edges(3);
        #(PERIOD_PS / 2);
        log_bursts;

        if (burst_unknown) begin
            report($sformatf("%0d to %0d: unknown control value", from, to));
            failures_unknown++;
        end
        if (ctrl !== pattern[to]) begin
            report($sformatf("%0d to %0d: ends at %h, not %h", from, to, ctrl, pattern[to]));
            failures_transition++;
        end else if (from == to && burst_count != 0) begin
            report($sformatf("%0d to %0d: %0d control changes", from, to, burst_count));
            failures_transition++;
        end else if (from != to && (burst_count != 1 || burst_repeat[0] || !on_edge(0))) begin
            report($sformatf("%0d to %0d: %0d steps, repeated bit %0d, %0d ps after the edge",
                             from, to, burst_count, burst_repeat[0], edge_offset(burst_time[0])));
            failures_transition++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Power-down at every clock phase
    // ------------------------------------------------------------------------

    task automatic check_power_down(input int phase_ps, input int held, input int during);
        longint assert_time, release_time;

        apply_code(held);
        wait_edges(3);
        log_clear;

        // assertion
        @(posedge code_clk);
        #(phase_ps) pd = 1'b1;
        assert_time = $time;
        wait_edges(1);
        #(CODE_DELAY_PS) code = during[4:0];
        wait_edges(4);
        log_bursts;

        if (burst_unknown) begin
            report($sformatf("pd at %0d ps: unknown control value while asserted", phase_ps));
            failures_unknown++;
        end
        if (burst_count != 1 || burst_value[0] !== 16'h0000 || burst_repeat[0] ||
            burst_time[0] < assert_time || burst_time[0] > assert_time + SETTLE_PS) begin
            report($sformatf("pd at %0d ps: %0d steps while asserted, first %h %0d ps after pd",
                             phase_ps, burst_count, burst_value[0], burst_time[0] - assert_time));
            failures_pd++;
        end

        // release
        log_clear;
        @(posedge code_clk);
        #(phase_ps) pd = 1'b0;
        release_time = $time;
        wait_edges(7);
        log_bursts;

        if (burst_unknown) begin
            report($sformatf("pd released at %0d ps: unknown control value", phase_ps));
            failures_unknown++;
        end
        if (burst_count != 2 ||
            burst_value[0] !== pattern[0] || burst_repeat[0] ||
            burst_time[0] < release_time || burst_time[0] > release_time + SETTLE_PS ||
            burst_value[1] !== pattern[during] || burst_repeat[1] || !on_edge(1)) begin
            report($sformatf("pd released at %0d ps: %0d steps, first %h %0d ps after release, then %h",
                             phase_ps, burst_count, burst_value[0], burst_time[0] - release_time,
                             burst_value[1]));
            failures_pd++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Code edge across the setup window
    // ------------------------------------------------------------------------

    int window_first_ps;
    int window_last_ps;

    // The register takes the new code on edge 1 or the old one and then the
    // new on edge 2. Inside the window it may take a mix of the two codes'
    // bits, which must show as that code's own pattern.
    task automatic check_window(input int from, input int to, input int offset_ps, input bit reversed);
        longint code_edge;
        int     captured;
        bit     in_window, ok;

        apply_code(from);
        wait_edges(3);
        log_clear;

        @(posedge code_clk);
        code_edge = edge_index($time);
        #(PERIOD_PS + offset_ps);
        apply_code_skewed(to, reversed);
        wait_edges(4);
        log_bursts;

        in_window = offset_ps >= WINDOW_LOW_PS && offset_ps <= WINDOW_HIGH_PS;
        ok = !burst_unknown && ctrl === pattern[to];
        for (int i = 0; i < burst_count; i++)
            ok &= !burst_repeat[i] && on_edge(i);

        captured = to;
        if (ok && burst_count == 1) begin
            if (edge_index(burst_time[0]) == code_edge + 3)
                captured = from;
            else
                ok = edge_index(burst_time[0]) == code_edge + 2;
        end else if (ok && burst_count == 2) begin
            captured = -1;
            for (int c = 0; c < 32; c++)
                if (burst_value[0] === pattern[c])
                    captured = c;
            ok = captured >= 0 && ((captured ^ from) & (captured ^ to)) == 0 &&
                 edge_index(burst_time[0]) == code_edge + 2 &&
                 edge_index(burst_time[1]) == code_edge + 3;
        end else begin
            ok = 0;
        end

        if (ok && !in_window && !(offset_ps < WINDOW_LOW_PS ? captured == to : captured == from))
            ok = 0;

        if (ok && captured != (offset_ps < 0 ? to : from)) begin
            if (offset_ps < window_first_ps) window_first_ps = offset_ps;
            if (offset_ps > window_last_ps)  window_last_ps  = offset_ps;
        end

        if (burst_unknown)
            failures_unknown++;
        if (!ok) begin
            report($sformatf("%0d to %0d, code edge %0d ps from the clock: %0d steps, first %h",
                             from, to, offset_ps, burst_count, burst_value[0]));
            failures_window++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // pairs that change many bits, 5 bits a code
    localparam int WINDOW_PAIRS = 8;
    localparam logic [39:0] WINDOW_FROM = {5'd3, 5'd10, 5'd21, 5'd7,  5'd0,  5'd31, 5'd16, 5'd15};
    localparam logic [39:0] WINDOW_TO   = {5'd28, 5'd21, 5'd10, 5'd24, 5'd31, 5'd0,  5'd15, 5'd16};

    int failures;

    initial begin
        code = 5'd0;
        pd   = 1'b1;
        log_clear;
        wait_edges(4);
        if (ctrl !== 16'h0000) begin
            report($sformatf("controls %b in power-down from the start", ctrl));
            failures_unknown++;
        end

        #(PERIOD_PS / 3) pd = 1'b0;
        wait_edges(6);

        learn_patterns;
        $display("mapping: 32 codes checked");

        for (int from = 0; from < 32; from++)
            for (int to = 0; to < 32; to++)
                check_transition(from, to);
        $display("transitions: 1024 code pairs checked");

        for (int step = 0; step * PD_STEP_PS < PERIOD_PS; step++)
            check_power_down(step * PD_STEP_PS, 1 + (step * 7) % 31, 1 + (step * 11 + 5) % 31);
        $display("power-down: %0d clock phases checked", (PERIOD_PS + PD_STEP_PS - 1) / PD_STEP_PS);

        window_first_ps = SWEEP_HIGH_PS + 1;
        window_last_ps  = SWEEP_LOW_PS - 1;
        for (int pair = 0; pair < WINDOW_PAIRS; pair++)
            for (int offset = SWEEP_LOW_PS; offset <= SWEEP_HIGH_PS; offset += SWEEP_STEP_PS)
                check_window(WINDOW_FROM[5 * pair +: 5], WINDOW_TO[5 * pair +: 5], offset, pair % 2);
        $display("setup window: %0d code pairs, %0d to %0d ps in %0d ps steps",
                 WINDOW_PAIRS, SWEEP_LOW_PS, SWEEP_HIGH_PS, SWEEP_STEP_PS);
        if (window_first_ps <= window_last_ps)
            $display("setup window: mixed or early capture from %0d to %0d ps", window_first_ps, window_last_ps);

        failures = failures_mapping + failures_transition + failures_pd + failures_window + failures_unknown;
        $display("failures_mapping    = %0d", failures_mapping);
        $display("failures_transition = %0d", failures_transition);
        $display("failures_pd         = %0d", failures_pd);
        $display("failures_window     = %0d", failures_window);
        $display("failures_unknown    = %0d", failures_unknown);
        $display("control_spread_ps = %0d", spread_max);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
