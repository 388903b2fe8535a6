// Self-test controller against the pad model
`timescale 1ns/1ps

module selftest_bench;

    localparam real HALF_PERIOD_NS = 10.0;
    localparam real FORCE_WIDTH_NS = 80.0;
    localparam real WINDOW_NS = 205.0;
    localparam real WINDOW_MAX_NS = 400.0;
    localparam real FAST_SHIFT_NS = 2.0;
    localparam real SLOW_SHIFT_NS = 20.0;
    localparam real STOP_NS = 2005.0;
    localparam int DONE_LIMIT_CYCLES = 400;
    localparam int QUIET_CYCLES = 500;
    localparam int HOLD_CYCLES = 100;

    logic clk = 1'b0;
    logic clock_enable = 1'b1;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic force_clamp;
    logic force_hv;
    logic busy;
    logic done;
    logic pass;
    logic stuck_off;
    logic stuck_on;
    logic slow_release;
    logic gate;
    logic gate_n;

    int failures = 0;
    int force_rises = 0;
    realtime force_rise_time = 0.0;
    realtime force_fall_time = 0.0;
    realtime force_hv_rise_time = 0.0;
    realtime gate_fall_time = 0.0;
    realtime done_rise_time = 0.0;
    real good_done_ns = 0.0;

    selftest controller (
        .clk,
        .rst_n,
        .start,
        .gate_n,
        .force_clamp,
        .busy,
        .done,
        .pass,
        .stuck_off,
        .stuck_on,
        .slow_release
    );

    pad_model pad (
        .force_clamp,
        .force_hv,
        .gate,
        .gate_n
    );

    // Run the 50 MHz clock, parked low while stopped
    always #(HALF_PERIOD_NS) if (clock_enable || clk) clk = !clk;

    // Record the force and clamp edges
    always @(posedge force_clamp) begin
        force_rises = force_rises + 1;
        force_rise_time = $realtime;
    end
    always @(negedge force_clamp) force_fall_time = $realtime;
    always @(posedge force_hv) force_hv_rise_time = $realtime;
    always @(negedge gate) gate_fall_time = $realtime;
    always @(posedge done) done_rise_time = $realtime;

    // Stop a run that hangs
    initial begin
        #1ms;
        $fatal(1, "selftest bench did not finish within 1 ms of simulated time");
    end

    function automatic string result_name();
        case ({pass, stuck_off, stuck_on, slow_release})
            4'b0000: return "none";
            4'b1000: return "pass";
            4'b0100: return "stuck_off";
            4'b0010: return "stuck_on";
            4'b0001: return "slow_release";
            default: return "undefined";
        endcase
    endfunction

    task automatic check(input logic condition, input string message);
        if (condition !== 1'b1) begin
            failures = failures + 1;
            $display("  FAIL %s", message);
        end
    endtask

    // Pulse start away from the clock edge
    task automatic launch_test();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic wait_done(output logic finished, output int cycles);
        cycles = 0;
        while (done !== 1'b1 && cycles < DONE_LIMIT_CYCLES) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        finished = done === 1'b1;
    endtask

    // Bring a hung controller back to idle
    task automatic recover();
        @(negedge clk) rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
    endtask

    // Time the status path from FORCE, level shift included
    task automatic set_pad(input logic held_low, input logic held_high, input real shift_ns,
                           input real status_ns, input real window_ns, input real hold_ns);
        pad.configure(held_low, held_high, shift_ns, status_ns - shift_ns, window_ns, hold_ns);
    endtask

    task automatic run_case(input string name, input logic held_low, input logic held_high,
                            input real shift_ns, input real status_ns, input real hold_ns,
                            input string expected);
        int rises_before;
        int cycles;
        logic finished;
        real width_ns;

        $display("case %s: level shift %0.0f ns, status %0.0f ns after FORCE, hold %0.0f ns, expect %s",
                 name, shift_ns, status_ns, hold_ns, expected);
        set_pad(held_low, held_high, shift_ns, status_ns, WINDOW_NS, hold_ns);
        rises_before = force_rises;

        launch_test();
        check(busy === 1'b1 && force_clamp === 1'b1, "busy and FORCE not raised by start");
        check(done === 1'b0 && result_name() == "none", "previous result not cleared by start");

        wait_done(finished, cycles);
        check(finished, "no result within the cycle limit");
        check(force_rises - rises_before == 1, "FORCE raised other than once");
        width_ns = force_fall_time - force_rise_time;
        check(width_ns > FORCE_WIDTH_NS - 0.001 && width_ns < FORCE_WIDTH_NS + 0.001,
              $sformatf("FORCE high for %0.3f ns, not 80 ns", width_ns));
        check(result_name() == expected, $sformatf("reported %s", result_name()));
        check(busy === 1'b0 && force_clamp === 1'b0, "busy or FORCE left high at done");
        $display("case %s: reported %s, done %0d cycles after start", name, result_name(), cycles + 1);

        if (!finished) recover();
        repeat (5) @(negedge clk);
    endtask

    task automatic run_stopped_clock(input real window_ns);
        int rises_before;
        int cycles;
        logic finished;
        real clamp_ns;

        $display("case stopped_clock: one-shot %0.0f ns, clock stopped 30 ns into the window", window_ns);
        set_pad(1'b0, 1'b0, SLOW_SHIFT_NS, 70.0, window_ns, 0.0);
        rises_before = force_rises;

        // Stop the clock with FORCE high
        launch_test();
        @(negedge clk);
        clock_enable = 1'b0;
        #(STOP_NS);

        clamp_ns = gate_fall_time - force_hv_rise_time;
        check(force_clamp === 1'b1, "FORCE dropped while the clock was stopped");
        check(gate === 1'b0 && clamp_ns > 0.0 && clamp_ns <= WINDOW_MAX_NS,
              $sformatf("clamp not ended within 400 ns of FORCE_HV rising (%0.1f ns)", clamp_ns));
        check(gate_n === 1'b1, "status not back at off while FORCE is high");
        $display("case stopped_clock: clamp ended %0.1f ns after FORCE_HV rose, FORCE still high", clamp_ns);

        // Restart it and expect a result
        clock_enable = 1'b1;
        wait_done(finished, cycles);
        check(finished, "no result after the clock restarted");
        check(result_name() == "stuck_off",
              $sformatf("reported %s for a clamp already off at the sample", result_name()));
        $display("case stopped_clock: reported %s, done %0d cycles after restart", result_name(), cycles);

        // Watch for a FORCE that nobody asked for
        repeat (QUIET_CYCLES) @(negedge clk);
        check(force_rises - rises_before == 1, "FORCE raised again without a start");
        check(force_clamp === 1'b0, "FORCE high after the result");
        $display("case stopped_clock: FORCE raised %0d time(s) in this case", force_rises - rises_before);

        if (!finished) recover();
        repeat (5) @(negedge clk);
    endtask

    task automatic run_start_during_test();
        int rises_before;
        int cycles;
        int lost_samples;
        logic finished;
        real width_ns;
        real done_ns;

        $display("case start_during_test: start pulsed in the force window and in the wait, then held over the result");
        set_pad(1'b0, 1'b0, FAST_SHIFT_NS, 7.0, WINDOW_NS, 0.0);
        rises_before = force_rises;
        launch_test();

        // Pulse start inside the force window
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        check(force_clamp === 1'b1 && busy === 1'b1, "test not under way at the second start");

        // Pulse start while the controller waits for the release
        repeat (20) @(negedge clk);
        check(force_clamp === 1'b0 && busy === 1'b1, "controller not waiting at the third start");
        start = 1'b1;
        @(negedge clk) start = 1'b0;

        // Raise start and hold it over the result
        repeat (10) @(negedge clk);
        start = 1'b1;
        wait_done(finished, cycles);
        check(finished, "no result within the cycle limit");
        width_ns = force_fall_time - force_rise_time;
        check(width_ns > FORCE_WIDTH_NS - 0.001 && width_ns < FORCE_WIDTH_NS + 0.001,
              $sformatf("FORCE high for %0.3f ns, not 80 ns", width_ns));
        done_ns = done_rise_time - force_rise_time;
        check(done_ns > good_done_ns - 0.001 && done_ns < good_done_ns + 0.001,
              $sformatf("result %0.0f ns after FORCE rose, against %0.0f ns undisturbed", done_ns, good_done_ns));
        check(result_name() == "pass", $sformatf("reported %s", result_name()));
        $display("case start_during_test: reported %s, %0.0f ns after FORCE rose", result_name(), done_ns);

        // Expect the result held while start stays high, and after it falls
        lost_samples = 0;
        repeat (HOLD_CYCLES) begin
            @(negedge clk);
            if (done !== 1'b1 || busy !== 1'b0 || force_clamp !== 1'b0 || result_name() != "pass")
                lost_samples = lost_samples + 1;
        end
        start = 1'b0;
        repeat (HOLD_CYCLES) begin
            @(negedge clk);
            if (done !== 1'b1 || busy !== 1'b0 || force_clamp !== 1'b0 || result_name() != "pass")
                lost_samples = lost_samples + 1;
        end
        check(lost_samples == 0, $sformatf("result not held at %0d samples after done", lost_samples));
        check(force_rises - rises_before == 1, "FORCE raised again by a start during the test");
        $display("case start_during_test: result held for %0d cycles, FORCE raised %0d time(s)",
                 2 * HOLD_CYCLES, force_rises - rises_before);

        // Start afresh and expect a normal test
        launch_test();
        check(busy === 1'b1 && force_clamp === 1'b1, "busy and FORCE not raised by a new start");
        wait_done(finished, cycles);
        check(finished && result_name() == "pass", $sformatf("new test reported %s", result_name()));
        check(force_rises - rises_before == 2, "FORCE raised other than once by the new start");
        $display("case start_during_test: new start reported %s", result_name());

        if (!finished) recover();
        repeat (5) @(negedge clk);
    endtask

    initial begin
        $display("selftest bench: 50 MHz clock, pad one-shot %0.0f ns", WINDOW_NS);

        // Reset with FORCE low
        #1 rst_n = 1'b0;
        repeat (4) @(negedge clk);
        check(force_clamp === 1'b0, "FORCE not low during reset");
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check(force_clamp === 1'b0 && busy === 1'b0, "FORCE or busy high after reset");

        // Run the pad cases
        run_case("good", 1'b0, 1'b0, FAST_SHIFT_NS, 7.0, 0.0, "pass");
        good_done_ns = done_rise_time - force_rise_time;
        run_case("good_held", 1'b0, 1'b0, FAST_SHIFT_NS, 7.0, 900.0, "pass");
        run_case("slow_report", 1'b0, 1'b0, SLOW_SHIFT_NS, 70.0, 0.0, "pass");
        run_case("stuck_on", 1'b1, 1'b0, FAST_SHIFT_NS, 7.0, 0.0, "stuck_on");
        run_case("stuck_off", 1'b0, 1'b1, FAST_SHIFT_NS, 7.0, 0.0, "stuck_off");
        run_case("slow_release", 1'b0, 1'b0, FAST_SHIFT_NS, 7.0, 2000.0, "slow_release");
        run_case("slow_release_late", 1'b0, 1'b0, FAST_SHIFT_NS, 7.0, 3700.0, "slow_release");
        run_case("release_past_bound", 1'b0, 1'b0, FAST_SHIFT_NS, 7.0, 4500.0, "stuck_on");
        run_case("good_again", 1'b0, 1'b0, FAST_SHIFT_NS, 7.0, 0.0, "pass");

        // Start again while a test is under way
        run_start_during_test();

        // Stop the clock inside a force window
        run_stopped_clock(150.0);
        run_stopped_clock(WINDOW_MAX_NS);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
