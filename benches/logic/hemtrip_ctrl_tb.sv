// Self-checking testbench of the control logic around a behavioural analog side
`timescale 1ns / 1ps

module hemtrip_ctrl_tb;

    localparam realtime PERIOD = 1000.0;
    localparam real IREF = 500e-9;
    localparam real CODE_STEP = 4e-6;
    localparam real COPY_RATIO = 64.0 / 32.0;
    localparam int CAL_LIMIT = 64;
    localparam logic [5:0] MIDSCALE = 6'd32;
    localparam logic [4:0] CAL_CODE = 5'd8;

    // Arming as the architecture gives it: two-stage synchronisers and 16
    // cycles of bias settling. The bench places BLANK edges against these.
    localparam int SYNC_STAGES = 2;
    localparam int BIAS_CYCLES = 16;
    localparam int ARMING_CYCLES = SYNC_STAGES + BIAS_CYCLES + 4;

    // Rising edges from reset release to CAL_DONE, search and settling fixed
    localparam int DONE_EDGES = 55;

    // Rising edges after release at which each calibration state is entered
    localparam int STATE_COUNT = 8;

    function automatic int state_edge(int index);
        case (index)
            0: return 1;
            1: return 2;
            2: return 10;
            default: return 19 + 8 * (index - 3);
        endcase
    endfunction

    // Check groups
    localparam int MONITOR = 0, SEARCH = 1, LOAD = 2, RESET = 3, BLANK_EDGES = 4;
    localparam int TEST_GLITCH = 5, TEST_STATES = 6, PASS_FAIL = 7, CLOCK_GATE = 8, FREE_RUNNING = 9;
    localparam int GROUPS = 10;

    function automatic string group_name(int index);
        case (index)
            MONITOR: return "monitor";
            SEARCH: return "search";
            LOAD: return "trim_load";
            RESET: return "reset";
            BLANK_EDGES: return "blank_edges";
            TEST_GLITCH: return "test_glitch";
            TEST_STATES: return "test_states";
            PASS_FAIL: return "pass_fail";
            CLOCK_GATE: return "clock_gate";
            default: return "free_running";
        endcase
    endfunction

    function automatic string state_name(int index);
        return index < 2 ? $sformatf("idle, edge %0d", state_edge(index)) : $sformatf("search bit %0d", 7 - index);
    endfunction

    // Device and analog side
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic test = 1'b0;
    logic blank = 1'b0;
    logic trim_load = 1'b0;
    logic [4:0] code = 5'd8;
    logic [5:0] trim_i = 6'd0;
    wire cmp, foot_on, iso_on, cal_on, bias_en, cal_done, sensing;
    wire [4:0] dac_code;
    wire [5:0] trim;
    real e_mirror = 0.0, e_cal = 0.0, e_dac = 0.0;
    real offset = 0.0, hysteresis = 1e-9, domain_current = 0.0;

    always #(PERIOD / 2) clk = ~clk;

    hemtrip_ctrl dut (
        .clk(clk), .rst_n(rst_n), .test(test), .blank(blank), .code(code),
        .trim_load(trim_load), .trim_i(trim_i), .cmp(cmp),
        .foot_on(foot_on), .iso_on(iso_on), .cal_on(cal_on), .bias_en(bias_en),
        .dac_code(dac_code), .trim(trim), .cal_done(cal_done), .sensing(sensing)
    );

    // Free-running copy: its gate held open, it steps as the logic did before
    // the gate, and the logic must match it at every clock edge
    wire ref_foot_on, ref_iso_on, ref_cal_on, ref_bias_en, ref_cal_done, ref_sensing;
    wire [4:0] ref_dac_code;
    wire [5:0] ref_trim;

    hemtrip_ctrl reference (
        .clk(clk), .rst_n(rst_n), .test(test), .blank(blank), .code(code),
        .trim_load(trim_load), .trim_i(trim_i), .cmp(cmp),
        .foot_on(ref_foot_on), .iso_on(ref_iso_on), .cal_on(ref_cal_on), .bias_en(ref_bias_en),
        .dac_code(ref_dac_code), .trim(ref_trim), .cal_done(ref_cal_done), .sensing(ref_sensing)
    );

    initial force reference.clock_enable = 1'b1;

    hemtrip_analog_model #(.IREF(IREF)) analog (
        .foot_on(foot_on), .iso_on(iso_on), .cal_on(cal_on), .bias_en(bias_en),
        .dac_code(dac_code), .trim(trim),
        .e_mirror(e_mirror), .e_cal(e_cal), .e_dac(e_dac),
        .offset(offset), .hysteresis(hysteresis), .domain_current(domain_current),
        .cmp(cmp)
    );

    // Bookkeeping
    int checks [GROUPS];
    int failures [GROUPS];
    int group = MONITOR;
    int failures_shown = 0;
    int done_cycles_max = 0;
    int race_starts = 0, race_misses = 0;

    task automatic record(int in_group, bit ok, string what);
        checks[in_group]++;
        if (!ok) begin
            failures[in_group]++;
            if (failures_shown < 200)
                $display("FAIL %s at %0.3f us: %s", group_name(in_group), $realtime / 1000.0, what);
            failures_shown++;
        end
    endtask

    task automatic check(bit ok, string what);
        record(group, ok, what);
    endtask

    // Fixed-seed draws
    integer seed = 20260427;

    function automatic real uniform(real low, real high);
        return low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1.0e6;
    endfunction

    function automatic int pick(int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // Phase after a rising edge, clear of both edges
    function automatic realtime random_phase();
        return 20.0 + pick(961);
    endfunction

    // Case: errors that put the comparator's switching point in calibration at
    // trim `at`. The search must end on the last trim below it (ideal) where
    // it lies between a quarter and three quarters of a step past a code, or
    // beyond a rail, and within one step of ideal elsewhere, where hysteresis
    // may decide.
    real flip;
    int ideal;
    bit exact;

    task automatic set_case(real at);
        real copy;
        e_mirror = uniform(-0.06, 0.06);
        e_cal = uniform(-0.02, 0.02);
        offset = uniform(-3e-9, 3e-9);
        hysteresis = uniform(0.5e-9, 2e-9);
        copy = COPY_RATIO * IREF * (1.0 + e_cal) / (1.0 + e_mirror);
        e_dac = (copy - offset) / (COPY_RATIO * IREF * (0.75 + at / 128.0)) - 1.0;
        flip = at;
        ideal = at < 0 ? 0 : at > 63 ? 63 : int'($floor(at));
        exact = at < 0 || at > 63 || (at - $floor(at) > 0.25 && at - $floor(at) < 0.75);
    endtask

    // Monitors over the whole run
    bit monitoring = 1'b0;
    realtime blank_fell = -1.0;
    realtime sensing_rose;

    always @(negedge blank) blank_fell = $realtime;

    always @(posedge sensing) begin
        sensing_rose = $realtime;
        #0.001;
        if (monitoring) record(MONITOR, blank_fell == sensing_rose, "SENSING rose without a BLANK falling edge");
    end

    always @(foot_on, iso_on, cal_on, bias_en, cal_done, sensing, dac_code, trim, test, blank, rst_n, code) begin
        #0.001;
        if (monitoring) begin
            // Reduction rather than $isunknown, which Icarus gets wrong on a concatenation
            record(MONITOR, (^{foot_on, iso_on, cal_on, bias_en, cal_done, sensing, dac_code, trim}) !== 1'bx,
                   "an output is unknown");
            record(MONITOR, foot_on === !sensing, "FOOT_ON is not the inverse of SENSING");
            if (!foot_on)
                record(MONITOR, test && !blank && rst_n && cal_done && iso_on && bias_en && !cal_on,
                       "footer open outside a measurement");
            if (cal_on)
                record(MONITOR, foot_on && !iso_on && !cal_done && bias_en,
                       "calibration source on outside calibration");
            if (iso_on)
                record(MONITOR, test && cal_done && bias_en, "isolating switch on outside test mode");
            record(MONITOR, dac_code === (cal_done ? code : CAL_CODE), "DAC code is not CODE, or 8 in calibration");
        end
    end

    // Gated clock against CLK and against the free-running copy
    int gated_edges = 0, short_pulses = 0;
    int compared [GROUPS];
    int state_mismatches [GROUPS];
    int output_mismatches [GROUPS];
    realtime gated_rose = 0.0;

    always @(posedge dut.gated_clock) begin
        gated_edges++;
        gated_rose = $realtime;
    end

    always @(negedge dut.gated_clock)
        if (monitoring && ($realtime - gated_rose != PERIOD / 2 || clk !== 1'b0)) short_pulses++;

    function automatic logic [33:0] state_of(bit of_reference);
        if (of_reference)
            return {reference.reset_sync, reference.test_sync, reference.blank_sync, reference.load_sync,
                    reference.cmp_sync, reference.cal_state, reference.cycle, reference.bit_index, reference.trim,
                    reference.bias_count, reference.bias_ready, reference.blank_seen, reference.sense_edge};
        return {dut.reset_sync, dut.test_sync, dut.blank_sync, dut.load_sync, dut.cmp_sync, dut.cal_state,
                dut.cycle, dut.bit_index, dut.trim, dut.bias_count, dut.bias_ready, dut.blank_seen, dut.sense_edge};
    endfunction

    always @(negedge clk) begin
        #0.002;
        if (monitoring) begin
            compared[group]++;
            if (state_of(1'b0) !== state_of(1'b1)) begin
                state_mismatches[group]++;
                if (state_mismatches[group] <= 3)
                    $display("differs from the free-running copy at %0.3f us: %b against %b", $realtime / 1000.0,
                             state_of(1'b0), state_of(1'b1));
            end
        end
    end

    always @({foot_on, iso_on, cal_on, bias_en, dac_code, trim, cal_done, sensing},
             {ref_foot_on, ref_iso_on, ref_cal_on, ref_bias_en, ref_dac_code, ref_trim, ref_cal_done, ref_sensing}) begin
        #0.001;
        if (monitoring && {foot_on, iso_on, cal_on, bias_en, dac_code, trim, cal_done, sensing}
                          !== {ref_foot_on, ref_iso_on, ref_cal_on, ref_bias_en, ref_dac_code, ref_trim, ref_cal_done, ref_sensing})
            output_mismatches[group]++;
    end

    // Inputs moved at a clock edge itself, which off_edge keeps at none
    realtime last_clk_edge = -1.0;
    int edge_moves = 0;
    always @(posedge clk) last_clk_edge = $realtime;
    always @(test, rst_n, blank, trim_load)
        if (monitoring && $realtime == last_clk_edge) edge_moves++;

    // Time of the next gated edge within two periods, -1 if none
    task automatic next_gated_edge(output realtime at);
        int start = gated_edges;
        realtime limit = $realtime + 2 * PERIOD;
        while (gated_edges == start && $realtime < limit) #1;
        at = gated_edges == start ? -1.0 : gated_rose;
    endtask

    // Gated clock edges over whole periods, from any phase
    task automatic expect_clock(bit running, int periods, string what);
        int start = gated_edges;
        #(periods * PERIOD);
        check(gated_edges - start == (running ? periods : 0),
              $sformatf("%s: %0d gated clock edges in %0d periods", what, gated_edges - start, periods));
    endtask

    // Stimulus helpers
    task automatic after_edge(realtime phase);
        @(posedge clk);
        #(phase);
    endtask

    task automatic settle();
        #0.001;
    endtask

    // A quarter period past the edge. An input that moves at the clock edge
    // itself may be taken at that edge or the next, differently by the gated
    // logic and its free-running copy, so the bench moves none there.
    task automatic off_edge();
        #(PERIOD / 4);
    endtask

    task automatic expect_steady(logic expected, int periods, string what);
        bit ok = 1'b1;
        repeat (periods * 10) begin
            #(PERIOD / 10);
            if (sensing !== expected || foot_on !== !expected) ok = 1'b0;
        end
        check(ok, what);
    endtask

    task automatic expect_reset_outputs(string what);
        settle();
        check(foot_on === 1'b1 && sensing === 1'b0 && iso_on === 1'b0 && cal_on === 1'b0 && bias_en === 1'b0
              && cal_done === 1'b0 && trim === MIDSCALE && dac_code === CAL_CODE,
              {what, ": outputs not at their reset values at once"});
    endtask

    task automatic assert_reset();
        after_edge(random_phase());
        rst_n = 1'b0;
    endtask

    int edges_since_release = 0;
    always @(posedge clk) edges_since_release++;

    task automatic release_reset();
        after_edge(random_phase());
        rst_n = 1'b1;
        edges_since_release = 0;
    endtask

    // From release to CAL_DONE, with the calibration configuration held
    task automatic run_calibration(string what);
        bit held = 1'b1;
        while (cal_done !== 1'b1 && edges_since_release < CAL_LIMIT + 8) begin
            @(posedge clk);
            settle();
            if (cal_done !== 1'b1 && edges_since_release >= SYNC_STAGES)
                if (!(cal_on && bias_en && foot_on && !iso_on && !sensing && dac_code === CAL_CODE)) held = 1'b0;
        end
        check(held, {what, ": calibration configuration not held"});
        check(cal_done === 1'b1 && edges_since_release <= CAL_LIMIT,
              $sformatf("%s: CAL_DONE after %0d cycles", what, edges_since_release));
        if (edges_since_release > done_cycles_max) done_cycles_max = edges_since_release;
    endtask

    task automatic expect_done_edges(string what);
        check(edges_since_release == DONE_EDGES,
              $sformatf("%s: CAL_DONE after %0d cycles, %0d before the gate", what, edges_since_release, DONE_EDGES));
    endtask

    task automatic expect_trim(string what);
        int found = int'(trim);
        if (exact)
            check(trim === 6'(ideal), $sformatf("%s: trim %0d, ideal %0d (switching at %.2f)", what, found, ideal, flip));
        else
            check((^trim) !== 1'bx && found - ideal <= 1 && ideal - found <= 1,
                  $sformatf("%s: trim %0d, ideal %0d within a step (switching at %.2f)", what, found, ideal, flip));
    endtask

    task automatic calibrate(string what);
        assert_reset();
        repeat (2) @(posedge clk);
        release_reset();
        run_calibration(what);
        expect_trim(what);
    endtask

    // TEST high at a random phase; returns the first rising edge that samples it
    task automatic raise_test(output realtime first_edge);
        realtime previous;
        @(posedge clk);
        previous = $realtime;
        #(random_phase());
        test = 1'b1;
        first_edge = previous + PERIOD;
    endtask

    task automatic leave_test();
        after_edge(random_phase());
        test = 1'b0;
        blank = 1'b0;
        repeat (2) @(posedge clk);
    endtask

    // BLANK high long enough to arm, then low; sensing must start at the fall
    task automatic blank_pulse_starts(string what);
        after_edge(random_phase());
        blank = 1'b1;
        repeat (SYNC_STAGES + 2) @(posedge clk);
        #(random_phase());
        blank = 1'b0;
        settle();
        check(sensing === 1'b1 && foot_on === 1'b0, {what, ": BLANK high and fall after arming did not start sensing"});
    endtask

    task automatic enter_armed(bit falling);
        realtime first_edge;
        off_edge();
        blank = 1'b1;
        raise_test(first_edge);
        repeat (ARMING_CYCLES) @(posedge clk);
        if (falling) begin
            #(random_phase());
            blank = 1'b0;
            settle();
        end
    endtask

    // Search on every ideal code and beyond both rails
    task automatic search_cases();
        group = SEARCH;
        for (int n = 1; n <= 62; n++) begin
            set_case(n + 0.5);
            calibrate($sformatf("ideal %0d", n));
        end
        for (int i = 0; i < 4; i++) begin
            real beyond;
            beyond = i == 0 ? -3.5 : i == 1 ? -0.5 : i == 2 ? 63.5 : 66.5;
            set_case(beyond);
            calibrate($sformatf("beyond a rail, switching at %.1f", beyond));
        end
        for (int k = 0; k < 12; k++) begin
            int n = 1 + pick(62);
            set_case(n + 0.04);
            calibrate($sformatf("just above code %0d", n));
            set_case(n + 0.96);
            calibrate($sformatf("just below code %0d", n + 1));
        end

        // Normal mode once done
        #(2 * PERIOD);
        check(!cal_on && !bias_en && !iso_on && foot_on && !sensing && !cmp, "normal mode after calibration");
        trim_i = ~trim;
        #(3 * PERIOD);
        expect_trim("trim kept in normal mode");
    endtask

    // Stored trims, and the tester's own search through them
    task automatic load_cases();
        int values [10] = '{0, 1, 21, 32, 42, 62, 63, 0, 0, 0};
        group = LOAD;
        set_case(20.5);
        for (int k = 7; k < 10; k++) values[k] = pick(64);
        foreach (values[k]) begin
            bit held = 1'b1;
            int hold = 8 + pick(20);
            string what = $sformatf("TRIM_I %0d", values[k]);
            off_edge();
            trim_load = 1'b1;
            trim_i = 6'(values[k]);
            test = k == 3;
            assert_reset();
            repeat (2) @(posedge clk);
            release_reset();
            for (int edges = 1; edges <= hold; edges++) begin
                @(posedge clk);
                settle();
                if (edges >= SYNC_STAGES + 2
                    && !(cal_on && bias_en && foot_on && !iso_on && !cal_done && !sensing
                         && dac_code === CAL_CODE && trim === 6'(values[k])))
                    held = 1'b0;
            end
            check(held, {what, ": calibration configuration or trim not held while TRIM_LOAD is high"});
            #(random_phase());
            trim_load = 1'b0;
            repeat (SYNC_STAGES + 1) @(posedge clk);
            settle();
            check(cal_done === 1'b1 && !cal_on && trim === 6'(values[k]), {what, ": not taken once TRIM_LOAD fell"});
            #(random_phase());
            trim_i = ~trim_i;
            repeat (3) @(posedge clk);
            settle();
            check(trim === 6'(values[k]), {what, ": trim followed TRIM_I after CAL_DONE"});
            test = 1'b0;
        end

        // A tester steps TRIM_I and reads the comparator, away from the clock edge
        for (int k = 0; k < 3; k++) begin
            real at;
            int last_high = -1;
            bit followed = 1'b1, monotonic = 1'b1;
            at = k == 0 ? 9.5 : k == 1 ? 40.5 : 57.5;
            set_case(at);
            off_edge();
            trim_load = 1'b1;
            trim_i = 6'd0;
            assert_reset();
            repeat (2) @(posedge clk);
            release_reset();
            repeat (SYNC_STAGES + 2) @(posedge clk);
            for (int t = 0; t < 64; t++) begin
                after_edge(PERIOD / 2);
                trim_i = 6'(t);
                repeat (3) @(posedge clk);
                #(PERIOD / 2);
                if (trim !== 6'(t)) followed = 1'b0;
                if (cmp === 1'b1) begin
                    if (last_high != t - 1) monotonic = 1'b0;
                    last_high = t;
                end
            end
            check(followed, $sformatf("case %.1f: trim did not follow the stepped TRIM_I", at));
            check(monotonic, $sformatf("case %.1f: comparator not monotonic in the stepped trim", at));
            check(last_high == ideal, $sformatf("case %.1f: stepped trim finds %0d, ideal %0d", at, last_high, ideal));
            after_edge(random_phase());
            trim_load = 1'b0;
            repeat (SYNC_STAGES + 1) @(posedge clk);
        end
    endtask

    // RST_N in every state
    task automatic reset_cases();
        group = RESET;
        set_case(37.5);

        for (int i = 0; i < STATE_COUNT; i++) begin
            string what = $sformatf("RST_N in %s", state_name(i));
            assert_reset();
            repeat (2) @(posedge clk);
            release_reset();
            repeat (state_edge(i)) @(posedge clk);
            #(random_phase());
            rst_n = 1'b0;
            expect_reset_outputs(what);
            // Every other case a reset pulse shorter than a clock period
            if (i % 2) #(50.0 + pick(400));
            else repeat (1 + pick(3)) @(posedge clk);
            release_reset();
            run_calibration(what);
            expect_trim(what);
        end

        begin
            trim_load = 1'b1;
            trim_i = 6'd5;
            assert_reset();
            repeat (2) @(posedge clk);
            release_reset();
            repeat (10) @(posedge clk);
            #(random_phase());
            rst_n = 1'b0;
            expect_reset_outputs("RST_N in trim load");
            trim_load = 1'b0;
            release_reset();
            run_calibration("RST_N in trim load");
            expect_trim("RST_N in trim load, search after release");
        end

        begin
            repeat (5) @(posedge clk);
            #(random_phase());
            rst_n = 1'b0;
            expect_reset_outputs("RST_N when done");
            release_reset();
            run_calibration("RST_N when done");
            expect_trim("RST_N when done");
        end

        // Test mode states; TEST stays high through the pulse and the new calibration
        for (int state = 0; state < 3; state++) begin
            string what = state == 0 ? "RST_N while waiting" : state == 1 ? "RST_N while armed" : "RST_N while sensing";
            realtime first_edge;
            off_edge();
            blank = state != 0;
            raise_test(first_edge);
            repeat (state == 0 ? 5 : ARMING_CYCLES) @(posedge clk);
            if (state == 2) begin
                #(random_phase());
                blank = 1'b0;
                settle();
                check(sensing === 1'b1, {what, ": sensing did not start"});
            end
            #(random_phase());
            rst_n = 1'b0;
            expect_reset_outputs(what);
            if (state == 2) #(50.0 + pick(400));
            else repeat (1 + pick(3)) @(posedge clk);
            release_reset();
            run_calibration(what);
            expect_trim(what);
            if (blank) begin
                // BLANK held high through the reset: a fall before the bias has settled finds it unarmed
                repeat (4) @(posedge clk);
                #(random_phase());
                blank = 1'b0;
                settle();
                check(sensing === 1'b0, {what, ": BLANK fall before re-arming started sensing"});
            end
            expect_steady(1'b0, ARMING_CYCLES + 10, {what, ": footer opened after the reset without a BLANK edge"});
            blank_pulse_starts(what);
            leave_test();
        end
    endtask

    // BLANK edges moved across a clock period around the arming edge and in an armed state
    task automatic blank_cases();
        group = BLANK_EDGES;
        set_case(30.5);
        calibrate("before the BLANK sweeps");

        // BLANK high before TEST; its fall swept over a period around the arming edge
        for (int k = 0; k <= 20; k++) begin
            realtime first_edge, arming_edge, shift;
            shift = k < 20 ? -475.0 + 50.0 * k : 0.0;
            after_edge(random_phase());
            blank = 1'b1;
            raise_test(first_edge);
            arming_edge = first_edge + (SYNC_STAGES + BIAS_CYCLES) * PERIOD;
            #(arming_edge + shift - $realtime);
            blank = 1'b0;
            settle();
            if (shift < 0) check(sensing === 1'b0, $sformatf("fall %0.0f ns before the arming edge started sensing", -shift));
            else if (shift > 0) check(sensing === 1'b1, $sformatf("fall %0.0f ns after the arming edge did not start sensing", shift));
            else if (sensing) race_starts++;
            else race_misses++;
            expect_steady(sensing, 5, $sformatf("fall %0.0f ns from the arming edge: footer changed without a BLANK edge", shift));
            if (!sensing) blank_pulse_starts($sformatf("after a fall %0.0f ns from the arming edge", shift));
            #(random_phase());
            blank = 1'b1;
            settle();
            check(sensing === 1'b0 && foot_on === 1'b1, "BLANK rising did not close the footer at once");
            leave_test();
        end

        // BLANK rising after the bias has settled: rise phase and fall both swept
        for (int rise = 0; rise < 20; rise++)
            for (int fall = 0; fall < 20; fall++) begin
                realtime first_edge, arming_edge, shift, start;
                raise_test(first_edge);
                repeat (ARMING_CYCLES) @(posedge clk);
                start = $realtime;
                #(25.0 + 50.0 * rise);
                blank = 1'b1;
                arming_edge = start + PERIOD + SYNC_STAGES * PERIOD;
                shift = -475.0 + 50.0 * fall;
                #(arming_edge + shift - $realtime);
                blank = 1'b0;
                settle();
                if (shift < 0)
                    check(sensing === 1'b0, $sformatf("rise at %0.0f ns, fall %0.0f ns before arming started sensing",
                                                      25.0 + 50.0 * rise, -shift));
                else
                    check(sensing === 1'b1, $sformatf("rise at %0.0f ns, fall %0.0f ns after arming did not start sensing",
                                                      25.0 + 50.0 * rise, shift));
                expect_steady(sensing, 3, "footer changed after the fall without a BLANK edge");
                leave_test();
            end

        // Armed state: falls and rises at every phase of a period
        enter_armed(1'b0);
        for (int k = 0; k < 20; k++) begin
            after_edge(25.0 + 50.0 * k);
            blank = 1'b0;
            settle();
            check(sensing === 1'b1 && foot_on === 1'b0, $sformatf("armed, fall at %0.0f ns: sensing not started at once", 25.0 + 50.0 * k));
            after_edge(25.0 + 50.0 * ((7 * k) % 20));
            blank = 1'b1;
            settle();
            check(sensing === 1'b0 && foot_on === 1'b1, $sformatf("rise at %0.0f ns: footer not closed at once", 25.0 + 50.0 * ((7 * k) % 20)));
        end

        // Armed and sensing: BLANK pulses shorter than a period close and reopen the footer
        after_edge(random_phase());
        blank = 1'b0;
        for (int k = 1; k < 20; k++) begin
            after_edge(random_phase());
            blank = 1'b1;
            settle();
            check(sensing === 1'b0 && foot_on === 1'b1, $sformatf("%0d ns BLANK pulse: footer not closed at once", 50 * k));
            #(50.0 * k - 0.001);
            blank = 1'b0;
            settle();
            check(sensing === 1'b1, $sformatf("%0d ns BLANK pulse: sensing not restarted at its fall", 50 * k));
        end
        leave_test();

        // TEST high with BLANK low: no edge, no sensing
        begin
            realtime first_edge;
            raise_test(first_edge);
            expect_steady(1'b0, ARMING_CYCLES + 20, "TEST high with BLANK low opened the footer");
            leave_test();
        end

        // Unarmed: a BLANK pulse shorter than a period never starts sensing
        for (int k = 1; k < 20; k++) begin
            realtime first_edge;
            raise_test(first_edge);
            repeat (ARMING_CYCLES) @(posedge clk);
            #(random_phase());
            blank = 1'b1;
            #(50.0 * k);
            blank = 1'b0;
            settle();
            check(sensing === 1'b0, $sformatf("%0d ns BLANK pulse started sensing before arming", 50 * k));
            expect_steady(1'b0, 5, $sformatf("%0d ns BLANK pulse: footer opened later without an edge", 50 * k));
            leave_test();
        end
    endtask

    // TEST low for less than a period while sensing or armed
    task automatic glitch_cases();
        group = TEST_GLITCH;
        for (int k = 1; k < 20; k++)
            for (int blanked = 0; blanked < 2; blanked++) begin
                string what = $sformatf("%0d ns TEST low %s", 50 * k, blanked ? "while armed and blanked" : "while sensing");
                enter_armed(!blanked);
                if (!blanked) check(sensing === 1'b1, {what, ": sensing did not start"});
                after_edge(random_phase());
                test = 1'b0;
                settle();
                check(sensing === 1'b0 && foot_on === 1'b1 && iso_on === 1'b0, {what, ": footer not closed at once"});
                #(50.0 * k - 0.001);
                test = 1'b1;
                if (blanked) begin
                    // BLANK falls before the bias wait ends, so it finds the logic unarmed
                    repeat (SYNC_STAGES + 4) @(posedge clk);
                    #(random_phase());
                    blank = 1'b0;
                    settle();
                    check(sensing === 1'b0, {what, ": BLANK fall before re-arming started sensing"});
                end
                expect_steady(1'b0, ARMING_CYCLES + 10, {what, ": footer reopened without a new BLANK high and fall"});
                blank_pulse_starts(what);
                leave_test();
            end
    endtask

    // TEST falling and rising in every state
    task automatic test_state_cases();
        group = TEST_STATES;
        set_case(44.5);

        // Calibration states, TEST falling then rising
        for (int rising = 0; rising < 2; rising++)
            for (int i = 0; i < STATE_COUNT; i++) begin
                string what = $sformatf("TEST %s in %s", rising ? "rising" : "falling", state_name(i));
                bit closed = 1'b1;
                off_edge();
                test = !rising;
                assert_reset();
                repeat (2) @(posedge clk);
                release_reset();
                repeat (state_edge(i)) @(posedge clk);
                #(random_phase());
                test = rising;
                settle();
                check(sensing === 1'b0 && foot_on === 1'b1 && iso_on === 1'b0, {what, ": footer or isolating switch moved"});
                if (rising) begin
                    // A BLANK pulse in calibration must not start sensing later
                    after_edge(random_phase());
                    blank = 1'b1;
                    #(PERIOD * 1.5);
                    blank = 1'b0;
                end
                run_calibration(what);
                expect_trim(what);
                if (rising) begin
                    repeat (SYNC_STAGES + 1) @(posedge clk);
                    settle();
                    check(iso_on === 1'b1 && bias_en === 1'b1, {what, ": test mode not entered after CAL_DONE"});
                    expect_steady(1'b0, ARMING_CYCLES + 10, {what, ": footer opened without a BLANK edge after arming"});
                    blank_pulse_starts(what);
                    after_edge(random_phase());
                    blank = 1'b1;
                end else begin
                    #(2 * PERIOD);
                    check(!bias_en && !iso_on && !cal_on && foot_on, {what, ": not in normal mode after CAL_DONE"});
                end
                leave_test();
            end

        // Trim load with TEST falling
        begin
            off_edge();
            test = 1'b1;
            trim_load = 1'b1;
            trim_i = 6'd44;
            assert_reset();
            repeat (2) @(posedge clk);
            release_reset();
            repeat (8) @(posedge clk);
            #(random_phase());
            test = 1'b0;
            settle();
            check(foot_on === 1'b1 && iso_on === 1'b0 && cal_on === 1'b1, "TEST falling in trim load");
            #(random_phase());
            test = 1'b1;
            repeat (4) @(posedge clk);
            settle();
            check(foot_on === 1'b1 && iso_on === 1'b0 && cal_on === 1'b1, "TEST rising in trim load");
            trim_load = 1'b0;
            repeat (SYNC_STAGES + 2) @(posedge clk);
            leave_test();
        end

        // Done: TEST rising enters test mode after the synchroniser, footer on
        begin
            realtime first_edge;
            raise_test(first_edge);
            settle();
            check(iso_on === 1'b0 && foot_on === 1'b1, "TEST rising when done: isolating switch on before synchronisation");
            repeat (SYNC_STAGES) @(posedge clk);
            settle();
            check(iso_on === 1'b1 && bias_en === 1'b1 && foot_on === 1'b1, "TEST rising when done: test mode not entered");
            leave_test();
        end

        // Waiting, armed and sensing: TEST falling closes at once; rising needs a new BLANK edge after arming
        for (int state = 0; state < 3; state++) begin
            string what = state == 0 ? "TEST falling while waiting" : state == 1 ? "TEST falling while armed" : "TEST falling while sensing";
            realtime first_edge;
            off_edge();
            blank = state != 0;
            raise_test(first_edge);
            repeat (state == 0 ? 6 : ARMING_CYCLES) @(posedge clk);
            if (state == 2) begin
                #(random_phase());
                blank = 1'b0;
                settle();
                check(sensing === 1'b1, {what, ": sensing did not start"});
            end
            after_edge(random_phase());
            test = 1'b0;
            settle();
            check(sensing === 1'b0 && foot_on === 1'b1 && iso_on === 1'b0 && bias_en === 1'b0,
                  {what, ": not in normal mode at once"});
            repeat (2 + pick(3)) @(posedge clk);
            #(random_phase());
            test = 1'b1;
            if (blank) begin
                repeat (SYNC_STAGES + 4) @(posedge clk);
                #(random_phase());
                blank = 1'b0;
            end
            expect_steady(1'b0, ARMING_CYCLES + 10, {what, ", rising again: footer opened without a new BLANK edge"});
            blank_pulse_starts(what);
            leave_test();
        end
    endtask

    // PASS_FAIL flags currents above 4 uA x CODE and not below
    task automatic pass_fail_cases();
        real factors [4] = '{0.5, 0.9, 1.1, 1.5};
        real at [5] = '{3.5, 17.5, 32.5, 46.5, 61.5};
        group = PASS_FAIL;
        foreach (at[i]) begin
            set_case(at[i]);
            calibrate($sformatf("PASS_FAIL case %.1f", at[i]));
            enter_armed(1'b0);
            for (int c = 0; c < 32; c++)
                foreach (factors[f]) begin
                    bit expected = c == 0 || factors[f] > 1.0;
                    after_edge(random_phase());
                    code = 5'(c);
                    domain_current = c == 0 ? factors[f] * CODE_STEP : factors[f] * CODE_STEP * c;
                    after_edge(random_phase());
                    blank = 1'b0;
                    repeat (2) @(posedge clk);
                    settle();
                    check(sensing === 1'b1 && cmp === expected,
                          $sformatf("case %.1f, code %0d at %.2f of 4 uA x CODE: SENSING %b PASS_FAIL %b",
                                    at[i], c, factors[f], sensing, cmp));
                    blank = 1'b1;
                end
            leave_test();
            #(2 * PERIOD);
            check(cmp === 1'b0, "PASS_FAIL high in normal mode");
            code = CAL_CODE;
            domain_current = 0.0;
        end
    endtask


    // Clock gate: where the gated clock runs and stops, and what reopens it
    task automatic clock_gate_cases();
        group = CLOCK_GATE;
        set_case(25.5);

        // Running through calibration, stopped in normal mode after it
        assert_reset();
        repeat (2) @(posedge clk);
        release_reset();
        expect_clock(1'b1, 20, "search");
        run_calibration("gate in search");
        expect_done_edges("gate in search");
        expect_trim("gate in search");
        expect_clock(1'b0, 10, "normal mode after calibration");

        // TEST rising in normal mode, swept over a period; BLANK high first
        for (int k = 0; k < 20; k++) begin
            realtime first_edge, arming_edge, phase, reopened;
            int start;
            string what;
            phase = 25.0 + 50.0 * k;
            what = $sformatf("TEST rising %0.0f ns after the edge, gate closed", phase);
            after_edge(random_phase());
            start = gated_edges;
            blank = 1'b1;
            repeat (4) @(posedge clk);
            check(gated_edges - start == SYNC_STAGES, {what, ": BLANK rising did not give its synchroniser two edges"});
            expect_clock(1'b0, 3, {what, ": normal mode with BLANK high"});
            @(posedge clk);
            first_edge = $realtime + PERIOD;
            #(phase);
            test = 1'b1;
            start = gated_edges;
            next_gated_edge(reopened);
            check(reopened == first_edge, {what, ": first gated edge is not the next clock edge"});
            settle();
            check(iso_on === 1'b0, {what, ": isolating switch on before synchronisation"});
            @(posedge clk);
            settle();
            check(iso_on === 1'b1 && bias_en === 1'b1, {what, ": test mode not entered at the second edge"});
            arming_edge = first_edge + (SYNC_STAGES + BIAS_CYCLES) * PERIOD;
            #(arming_edge + (k % 2 ? 25.0 : -25.0) - $realtime);
            check(gated_edges - start == (k % 2 ? 1 : 0) + SYNC_STAGES + BIAS_CYCLES,
                  $sformatf("%s: %0d gated edges to the arming edge", what, gated_edges - start));
            blank = 1'b0;
            settle();
            check(sensing === (k % 2 ? 1'b1 : 1'b0),
                  $sformatf("%s: BLANK fall 25 ns %s the arming edge", what, k % 2 ? "after" : "before"));
            if (k % 2) begin
                repeat (SYNC_STAGES) @(posedge clk);
                #(random_phase());
                expect_clock(1'b0, 4, {what, ": sensing"});
            end
            leave_test();
        end

        // Stopped while waiting for BLANK high, armed and sensing
        begin
            realtime first_edge;
            raise_test(first_edge);
            repeat (SYNC_STAGES + BIAS_CYCLES + 1) @(posedge clk);
            #(random_phase());
            expect_clock(1'b0, 5, "bias settled, waiting for BLANK high");
            after_edge(random_phase());
            blank = 1'b1;
            repeat (SYNC_STAGES + 2) @(posedge clk);
            #(random_phase());
            expect_clock(1'b0, 5, "armed");
            blank = 1'b0;
            settle();
            check(sensing === 1'b1, "sensing did not start from the gated armed state");
            repeat (SYNC_STAGES) @(posedge clk);
            #(random_phase());
            expect_clock(1'b0, 5, "sensing");
            leave_test();
        end

        // TEST low for less than a period while armed or sensing, gate closed
        for (int k = 1; k < 20; k++)
            for (int blanked = 0; blanked < 2; blanked++) begin
                string what = $sformatf("%0d ns TEST low while %s, gate closed", 50 * k, blanked ? "armed" : "sensing");
                realtime first_edge, arming_edge, reopened;
                int start;
                enter_armed(!blanked);
                repeat (SYNC_STAGES) @(posedge clk);
                #(random_phase());
                expect_clock(1'b0, 3, what);
                @(posedge clk);
                #(20.0 + pick(400));
                test = 1'b0;
                settle();
                check(sensing === 1'b0 && foot_on === 1'b1 && iso_on === 1'b0, {what, ": footer not closed at once"});
                #(50.0 * k - 0.001);
                test = 1'b1;
                first_edge = last_clk_edge + PERIOD;
                start = gated_edges;
                next_gated_edge(reopened);
                check(reopened == first_edge, {what, ": gated clock not reopened at the next edge"});
                @(posedge clk);
                settle();
                check(iso_on === 1'b1, {what, ": test mode not entered again at the second edge"});
                arming_edge = first_edge + (SYNC_STAGES + BIAS_CYCLES) * PERIOD;
                if (blanked) begin
                    #(arming_edge + (k % 2 ? 25.0 : -25.0) - $realtime);
                    blank = 1'b0;
                    settle();
                    check(sensing === (k % 2 ? 1'b1 : 1'b0),
                          $sformatf("%s: BLANK fall 25 ns %s the new arming edge", what, k % 2 ? "after" : "before"));
                end else begin
                    #(arming_edge + 25.0 - $realtime);
                    // BLANK is low, so the gate closes once the bias has settled
                    check(gated_edges - start == SYNC_STAGES + BIAS_CYCLES,
                          $sformatf("%s: %0d gated edges to the new arming edge", what, gated_edges - start));
                    expect_clock(1'b0, 3, {what, ": waiting for BLANK high after re-arming"});
                    expect_steady(1'b0, 2, {what, ": footer reopened without a new BLANK high and fall"});
                    blank_pulse_starts(what);
                end
                leave_test();
            end

        // RST_N while the gate is closed, shorter and longer than a period
        for (int state = 0; state < 3; state++)
            for (int short_pulse = 0; short_pulse < 2; short_pulse++) begin
                string what = $sformatf("%s RST_N %s, gate closed", short_pulse ? "short" : "long",
                                        state == 0 ? "in normal mode" : state == 1 ? "while armed" : "while sensing");
                realtime first_edge, reopened;
                if (state) enter_armed(state == 2);
                repeat (SYNC_STAGES) @(posedge clk);
                #(random_phase());
                expect_clock(1'b0, 3, what);
                @(posedge clk);
                #(20.0 + pick(400));
                rst_n = 1'b0;
                expect_reset_outputs(what);
                if (short_pulse) #(50.0 + pick(400));
                else begin
                    repeat (1 + pick(3)) @(posedge clk);
                    #(random_phase());
                end
                rst_n = 1'b1;
                edges_since_release = 0;
                first_edge = last_clk_edge + PERIOD;
                next_gated_edge(reopened);
                check(reopened == first_edge, {what, ": gated clock not running at the first edge after release"});
                run_calibration(what);
                expect_done_edges(what);
                expect_trim(what);
                if (state) begin
                    blank = 1'b0;
                    expect_steady(1'b0, ARMING_CYCLES, {what, ": footer opened after the reset without a BLANK edge"});
                    blank_pulse_starts(what);
                    leave_test();
                end
                #(random_phase());
                expect_clock(1'b0, 3, {what, ": gate not closed again"});
            end

        // TRIM_LOAD while the gate is closed: its synchroniser takes two edges
        for (int state = 0; state < 3; state++) begin
            string what = $sformatf("TRIM_LOAD %s, gate closed",
                                    state == 0 ? "in normal mode" : state == 1 ? "while armed" : "while sensing");
            logic [5:0] kept;
            int start;
            if (state) enter_armed(state == 2);
            repeat (SYNC_STAGES) @(posedge clk);
            #(random_phase());
            expect_clock(1'b0, 3, what);
            kept = trim;
            trim_i = ~trim;
            for (int level = 1; level >= 0; level--) begin
                after_edge(random_phase());
                trim_load = level;
                start = gated_edges;
                repeat (4) @(posedge clk);
                settle();
                check(gated_edges - start == SYNC_STAGES && dut.load_sync === {2{level[0]}},
                      $sformatf("%s: %0d gated edges after TRIM_LOAD %s, synchroniser %b", what, gated_edges - start,
                                level ? "rose" : "fell", dut.load_sync));
                check(trim === kept && cal_done === 1'b1 && sensing === (state == 2),
                      {what, ": trim, CAL_DONE or SENSING moved"});
                expect_clock(1'b0, 3, {what, ": gate not closed again"});
            end
            if (state) leave_test();
        end

        // TRIM_LOAD raised while the gate is closed, then RST_N: the stored trim is loaded
        begin
            #(random_phase());
            trim_i = 6'd19;
            trim_load = 1'b1;
            repeat (SYNC_STAGES + 2) @(posedge clk);
            assert_reset();
            repeat (2) @(posedge clk);
            release_reset();
            repeat (SYNC_STAGES + 8) @(posedge clk);
            #(random_phase());
            trim_load = 1'b0;
            repeat (SYNC_STAGES + 1) @(posedge clk);
            settle();
            check(cal_done === 1'b1 && trim === 6'd19, "TRIM_LOAD raised in normal mode: stored trim not loaded after RST_N");
            #(random_phase());
            expect_clock(1'b0, 3, "after the trim load");
        end
    endtask

    int total_checks, total_failures;

    initial begin
        #1 rst_n = 1'b0;
        #(2 * PERIOD);
        monitoring = 1'b1;

        search_cases();
        load_cases();
        reset_cases();
        blank_cases();
        glitch_cases();
        test_state_cases();
        pass_fail_cases();
        clock_gate_cases();

        // One check a group against the free-running copy, and one for pulses
        for (int g = 0; g < CLOCK_GATE; g++) begin
            record(FREE_RUNNING, state_mismatches[g] == 0 && output_mismatches[g] == 0,
                   $sformatf("%s: state differs from the free-running copy at %0d of %0d edges, outputs %0d times",
                             group_name(g), state_mismatches[g], compared[g], output_mismatches[g]));
        end
        record(FREE_RUNNING, state_mismatches[CLOCK_GATE] == 0 && output_mismatches[CLOCK_GATE] == 0,
               $sformatf("clock_gate: state differs from the free-running copy at %0d of %0d edges, outputs %0d times",
                         state_mismatches[CLOCK_GATE], compared[CLOCK_GATE], output_mismatches[CLOCK_GATE]));
        record(FREE_RUNNING, short_pulses == 0, $sformatf("%0d gated clock pulses unlike CLK's", short_pulses));
        record(FREE_RUNNING, edge_moves == 0, $sformatf("TEST, RST_N, BLANK or TRIM_LOAD moved at a clock edge %0d times", edge_moves));

        total_checks = 0;
        total_failures = 0;
        for (int g = 0; g < GROUPS; g++) begin
            $display("group %-12s checks %6d failed %4d", group_name(g), checks[g], failures[g]);
            total_checks += checks[g];
            total_failures += failures[g];
        end
        $display("race at the arming edge: %0d started, %0d not", race_starts, race_misses);
        $display("checks = %0d", total_checks);
        $display("done_cycles_max = %0d", done_cycles_max);
        $display("failures = %0d", total_failures);
        $finish;
    end

endmodule
