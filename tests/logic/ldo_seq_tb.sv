// Self-checking bench of ldo_seq against a reference sequence, under random EN, clock stops and test mode.
`timescale 1ns / 1ps
module ldo_seq_tb;

    // RUN PLAN
    localparam integer SEED = 1729;
    localparam integer PERIODS = 200000;       // CLK periods, stopped ones included
    localparam integer MIN_EDGES = 150000;     // rising CLK edges that must be checked
    localparam integer PERIOD_PS = 78125;      // 12.8 MHz
    localparam integer HIGH_PS = 39062;
    localparam integer SETTLE_PS = 500;
    localparam integer SHOWN = 10;             // failed checks printed in full

    // Each case must be reached this often, so that a change to the stimulus that
    // leaves part of the sequence untested fails the run.
    localparam integer MIN_RAMPS_ON_TICK = 30;
    localparam integer MIN_RAMPS_ON_STROBE = 25;
    localparam integer MIN_STROBE_STEPS = 600;
    localparam integer MIN_BLEED_DROPS = 80;
    localparam integer MIN_RESETS_IN_PHASE = 25;
    localparam integer MIN_RESETS_IN_RELEASE = 50;
    localparam integer MIN_RESETS_STOPPED = 50;
    localparam integer MIN_SHORT_GLITCHES = 150;
    localparam integer MIN_TEST_CHANGES_IN_RAMP = 20;
    localparam integer MIN_STOPS_IN_RAMP = 3000;

    // DESIGN
    logic clk, en, bias_ok, test, strobe;
    logic [1:0] seg, tap;
    logic hold, ref_sel, park, bleed, ready;

    ldo_seq dut (
        .clk(clk), .en(en), .bias_ok(bias_ok), .test(test), .strobe(strobe),
        .seg(seg), .tap(tap), .hold(hold), .ref_sel(ref_sel), .park(park),
        .bleed(bleed), .ready(ready)
    );

    // RANDOM NUMBERS
    integer seed = SEED;

    function automatic integer random_below(input integer limit);
        random_below = $unsigned($random(seed)) % limit;
    endfunction

    function automatic integer random_between(input integer low, input integer high);
        random_between = low + random_below(high - low + 1);
    endfunction

    // REFERENCE SEQUENCE
    typedef enum {HELD, WAITING, RAMP, NORMAL} phase_t;   // SD held, SD waiting, SS, NM

    phase_t phase = HELD;
    logic armed = 1'b0;             // EN and bias_ok both high
    integer edges_armed = 0;        // rising CLK edges since then
    integer code = 0;               // SS code, binary
    logic test_mode_before = 1'b0;
    logic test_seen [0:3];          // TEST and STROBE at the last four edges, by edge number mod 4
    logic strobe_seen [0:3];

    integer ramps_on_tick = 0;
    integer ramps_on_strobe = 0;
    integer strobe_steps = 0;
    integer bleed_drops = 0;
    integer resets_in [0:3];
    integer resets_in_release = 0;
    integer resets_stopped = 0;
    integer short_glitches = 0;
    integer test_changes_in_ramp = 0;
    integer stops_in_ramp = 0;

    // Inputs are first taken at the third edge, the first one after the release.
    function automatic logic taken_test(input integer edge_number);
        taken_test = (edge_number >= 3) ? test_seen[edge_number % 4] : 1'b0;
    endfunction

    function automatic logic taken_strobe(input integer edge_number);
        taken_strobe = (edge_number >= 3) ? strobe_seen[edge_number % 4] : 1'b0;
    endfunction

    task automatic model_inputs(input logic clock_running);
        if (armed && !(en && bias_ok)) begin
            resets_in[phase]++;
            if (phase == HELD && edges_armed > 0) resets_in_release++;
            if (!clock_running) resets_stopped++;
        end
        armed = en && bias_ok;
        if (armed) return;

        phase = HELD;
        edges_armed = 0;
        code = 0;
        test_mode_before = 1'b0;
    endtask

    task automatic model_edge();
        integer released;
        logic divider_tick, test_mode, strobe_rise, step;

        if (!armed) return;
        edges_armed++;

        // The reset lets go after two edges, and the divider ticks every 16 edges from there.
        released = edges_armed - 2;
        if (released >= 1) begin
            divider_tick = (released % 16 == 0);
            test_mode = taken_test(edges_armed - 2);
            strobe_rise = taken_strobe(edges_armed - 2) && !taken_strobe(edges_armed - 3);

            case (phase)
                HELD, WAITING:
                    if (divider_tick) phase = RAMP;
                    else phase = WAITING;
                RAMP: begin
                    if (test_mode != test_mode_before) test_changes_in_ramp++;
                    step = test_mode ? strobe_rise : divider_tick;
                    if (step && test_mode) strobe_steps++;
                    if (step && code == 15) begin
                        phase = NORMAL;
                        if (test_mode) ramps_on_strobe++;
                        else ramps_on_tick++;
                    end else if (step) begin
                        code++;
                        if (code == 8) bleed_drops++;
                    end
                end
                default: ;
            endcase
            test_mode_before = test_mode;
        end

        test_seen[edges_armed % 4] = test;
        strobe_seen[edges_armed % 4] = strobe;
    endtask

    // Outputs in the order seg, tap, hold, ref_sel, park, bleed, ready.
    function automatic logic [8:0] expected_outputs();
        logic [3:0] gray;
        gray = code ^ (code >> 1);
        expected_outputs = {gray[3], gray[2], gray[1] ^ gray[3] ^ gray[2], gray[0],
                            phase == HELD, phase == NORMAL, phase == WAITING,
                            phase == RAMP && code < 8, phase == NORMAL};
    endfunction

    // CHECKS
    integer checks = 0;
    integer edges_checked = 0;
    integer periods_done = 0;
    integer failed_checks = 0;
    integer unknown_checks = 0;

    task automatic check(input string where);
        logic [8:0] actual, expected;
        actual = {seg, tap, hold, ref_sel, park, bleed, ready};
        expected = expected_outputs();
        checks++;

        if ($isunknown(actual)) unknown_checks++;
        else if (actual !== expected) failed_checks++;
        else return;

        if (failed_checks + unknown_checks <= SHOWN)
            $display("%t %s, %s code %0d: seg tap hold ref_sel park bleed ready are %b %b %b %b %b %b %b, expected %b %b %b %b %b %b %b",
                     $realtime, where, phase.name(), code,
                     actual[8:7], actual[6:5], actual[4], actual[3], actual[2], actual[1], actual[0],
                     expected[8:7], expected[6:5], expected[4], expected[3], expected[2], expected[1], expected[0]);
    endtask

    // STIMULUS PLAN
    // Each period is planned at its start as a short list of input changes. No change falls
    // on a rising CLK edge, so the model and the design take the same inputs at every edge.
    typedef enum {CLOCK_FALL, SET_EN, SET_BIAS, SET_TEST, SET_STROBE} action_t;

    localparam integer MAX_EVENTS = 12;
    integer event_count;
    integer event_time [0:MAX_EVENTS-1];
    action_t event_action [0:MAX_EVENTS-1];
    logic event_value [0:MAX_EVENTS-1];

    integer en_left = 3;            // periods until EN changes
    integer bias_left = -1;         // periods until bias_ok rises, -1 when none is due
    integer bias_after = 0;
    integer stop_left = 0;          // stopped CLK periods still to come
    integer test_left = 400;
    integer strobe_left = 5;

    task automatic add_event(input integer time_ps, input action_t action, input logic value);
        if (event_count < MAX_EVENTS) begin
            event_time[event_count] = time_ps;
            event_action[event_count] = action;
            event_value[event_count] = value;
            event_count++;
        end
    endtask

    function automatic integer on_time();
        integer pick;
        pick = random_below(20);
        if (pick < 3) on_time = random_between(1, 20);
        else if (pick < 10) on_time = random_between(20, 300);
        else on_time = random_between(300, 3000);
    endfunction

    function automatic integer off_time();
        integer pick;
        pick = random_below(10);
        if (pick < 3) off_time = random_between(1, 3);
        else if (pick < 7) off_time = random_between(3, 50);
        else off_time = random_between(50, 500);
    endfunction

    task automatic plan_period(output logic running);
        integer at;
        event_count = 0;

        // clock stops
        if (stop_left == 0 && random_below(400) == 0) stop_left = random_between(1, 100);
        running = (stop_left == 0);
        if (stop_left > 0) stop_left--;
        if (running) add_event(HIGH_PS, CLOCK_FALL, 1'b0);
        else if (phase == RAMP) stops_in_ramp++;

        // EN and bias_ok
        en_left--;
        bias_after = 1000;
        if (en_left == 0) begin
            at = random_between(1000, 70000);
            if (en) begin
                add_event(at, SET_EN, 1'b0);
                if (bias_ok) add_event(at + random_below(5000), SET_BIAS, 1'b0);
                bias_left = -1;
                en_left = off_time();
                // Stop the clock through the whole off time now and then, so that EN both
                // falls and rises with no clock.
                if (random_below(4) == 0) stop_left = en_left + random_below(20);
            end else begin
                add_event(at, SET_EN, 1'b1);
                en_left = on_time();
                bias_left = random_below(40);
                bias_after = at;
            end
        end else if (en && (random_below(1000) == 0 || (armed && phase == HELD && random_below(8) == 0))) begin
            // EN glitch shorter than a clock, with bias_ok dropping in half of them. Glitches
            // come more often during the release, which lasts only two edges.
            at = random_between(1000, 6000);
            add_event(at, SET_EN, 1'b0);
            add_event(at + random_between(200, 70000), SET_EN, 1'b1);
            short_glitches++;
            if (bias_ok && random_below(2) == 0) begin
                add_event(at + random_below(3000), SET_BIAS, 1'b0);
                bias_left = random_between(1, 40);
            end
        end else if (en && bias_ok && random_below(3000) == 0) begin
            // bias_ok drop-out with EN high
            add_event(random_between(1000, 70000), SET_BIAS, 1'b0);
            bias_left = random_between(1, 40);
        end
        if (bias_left == 0) add_event(random_between(bias_after + 200, 77000), SET_BIAS, 1'b1);
        if (bias_left >= 0) bias_left--;

        // TEST
        test_left--;
        if (test_left == 0) begin
            add_event(random_between(1000, 77000), SET_TEST, !test);
            test_left = random_between(100, 3000);
        end

        // STROBE, with pulses shorter than a clock that the synchroniser may miss
        strobe_left--;
        if (strobe_left == 0) begin
            add_event(random_between(1000, 77000), SET_STROBE, !strobe);
            strobe_left = strobe ? random_between(1, 40) : random_between(1, 8);
        end else if (!strobe && random_below(50) == 0) begin
            at = random_between(1000, 60000);
            add_event(at, SET_STROBE, 1'b1);
            add_event(at + random_between(500, 15000), SET_STROBE, 1'b0);
        end
    endtask

    // Sort by time and keep 100 ps between changes, so that each gets its own check.
    task automatic order_events();
        integer i, j;
        integer time_held;
        action_t action_held;
        logic value_held;
        for (i = 1; i < event_count; i++) begin
            time_held = event_time[i];
            action_held = event_action[i];
            value_held = event_value[i];
            for (j = i; j > 0 && event_time[j-1] > time_held; j--) begin
                event_time[j] = event_time[j-1];
                event_action[j] = event_action[j-1];
                event_value[j] = event_value[j-1];
            end
            event_time[j] = time_held;
            event_action[j] = action_held;
            event_value[j] = value_held;
        end
        for (i = 0; i < event_count; i++)
            if (event_time[i] < SETTLE_PS + 100) event_time[i] = SETTLE_PS + 100;
            else if (i > 0 && event_time[i] < event_time[i-1] + 100) event_time[i] = event_time[i-1] + 100;
    endtask

    // ONE PERIOD
    task automatic run_period();
        logic running;
        integer now_ps;
        integer i;

        plan_period(running);
        order_events();

        now_ps = 0;
        if (running) begin
            clk = 1'b1;
            model_edge();
            #(SETTLE_PS * 1ps);
            now_ps = SETTLE_PS;
            check("after CLK rise");
            edges_checked++;
        end

        for (i = 0; i < event_count; i++) begin
            #((event_time[i] - now_ps) * 1ps);
            now_ps = event_time[i];
            case (event_action[i])
                CLOCK_FALL: clk = 1'b0;
                SET_TEST:   test = event_value[i];
                SET_STROBE: strobe = event_value[i];
                default: begin
                    if (event_action[i] == SET_EN) en = event_value[i];
                    else bias_ok = event_value[i];
                    model_inputs(running);
                    #50ps;
                    now_ps += 50;
                    check(running ? "after EN or bias_ok change" : "after EN or bias_ok change, CLK stopped");
                end
            endcase
        end

        #((PERIOD_PS - 200 - now_ps) * 1ps);
        check(running ? "end of CLK period" : "end of stopped CLK period");
        #200ps;
        periods_done++;
    endtask

    // RUN
    initial begin
        $timeformat(-9, 3, " ns", 0);
        clk = 1'b0;
        en = 1'b0;
        bias_ok = 1'b0;
        test = 1'b0;
        strobe = 1'b0;
        for (int i = 0; i < 4; i++) resets_in[i] = 0;

        // power-up with EN low and no clock
        #1;
        check("power-up, CLK stopped");

        for (int period = 0; period < PERIODS; period++) run_period();
        $finish;
    end

    // SUMMARY
    // This runs however the simulation ends, so an early end still prints a count.
    integer failures;
    integer floors_missed;

    final begin
        $display("checked %0d points, %0d of them after a rising CLK edge, over %0d CLK periods",
                 checks, edges_checked, periods_done);
        $display("reached %0d ramps on the divider and %0d in test mode, %0d strobe steps, %0d bleeder drops",
                 ramps_on_tick, ramps_on_strobe, strobe_steps, bleed_drops);
        $display("reset %0d times in SD held (%0d during the release), %0d in SD waiting, %0d in SS and %0d in NM, %0d of them with CLK stopped",
                 resets_in[HELD], resets_in_release, resets_in[WAITING], resets_in[RAMP], resets_in[NORMAL], resets_stopped);
        $display("drove %0d EN glitches shorter than a clock, %0d TEST changes and %0d stopped CLK periods in SS",
                 short_glitches, test_changes_in_ramp, stops_in_ramp);

        failures = failed_checks + unknown_checks;
        if (failed_checks > 0) $display("%0d checks with wrong outputs", failed_checks);
        if (unknown_checks > 0) $display("%0d checks with an X or Z output", unknown_checks);

        // run length
        if (periods_done != PERIODS) begin
            failures++;
            $display("run ended after %0d of %0d CLK periods", periods_done, PERIODS);
        end
        if (edges_checked < MIN_EDGES) begin
            failures++;
            $display("only %0d rising CLK edges checked, fewer than %0d", edges_checked, MIN_EDGES);
        end

        // coverage floors
        floors_missed = 0;
        if (ramps_on_tick < MIN_RAMPS_ON_TICK) floors_missed++;
        if (ramps_on_strobe < MIN_RAMPS_ON_STROBE) floors_missed++;
        if (strobe_steps < MIN_STROBE_STEPS) floors_missed++;
        if (bleed_drops < MIN_BLEED_DROPS) floors_missed++;
        for (int i = 0; i < 4; i++)
            if (resets_in[i] < MIN_RESETS_IN_PHASE) floors_missed++;
        if (resets_in_release < MIN_RESETS_IN_RELEASE) floors_missed++;
        if (resets_stopped < MIN_RESETS_STOPPED) floors_missed++;
        if (short_glitches < MIN_SHORT_GLITCHES) floors_missed++;
        if (test_changes_in_ramp < MIN_TEST_CHANGES_IN_RAMP) floors_missed++;
        if (stops_in_ramp < MIN_STOPS_IN_RAMP) floors_missed++;
        if (floors_missed > 0) $display("%0d cases reached fewer times than their floors", floors_missed);
        failures += floors_missed;

        $display("failures = %0d", failures);
    end

endmodule
