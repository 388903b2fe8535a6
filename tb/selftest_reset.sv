// Self-test controller reset in Icarus
`timescale 1ns/1ps

module selftest_reset;

    localparam int OUTPUTS = 7;
    localparam int SETTLE_CYCLES = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic gate_n = 1'b1;
    logic force_clamp;
    logic busy;
    logic done;
    logic pass;
    logic stuck_off;
    logic stuck_on;
    logic slow_release;

    logic [OUTPUTS-1:0] unknown_seen = '0;
    int unknown_before_reset = 0;
    int force_errors = 0;
    int unknown_outputs;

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

    always #10 clk = !clk;

    // Stop a run that hangs
    initial begin
        #100us;
        $fatal(1, "selftest reset test did not finish within 100 us of simulated time");
    end

    function automatic logic [OUTPUTS-1:0] output_vector();
        return {force_clamp, busy, done, pass, stuck_off, stuck_on, slow_release};
    endfunction

    function automatic logic [OUTPUTS-1:0] unknown_bits();
        logic [OUTPUTS-1:0] value;
        logic [OUTPUTS-1:0] unknown;
        value = output_vector();
        for (int i = 0; i < OUTPUTS; i++) unknown[i] = value[i] !== 1'b0 && value[i] !== 1'b1;
        return unknown;
    endfunction

    // Record unknown outputs and a raised FORCE
    task automatic sample(input string label);
        logic [OUTPUTS-1:0] unknown;
        unknown = unknown_bits();
        unknown_seen = unknown_seen | unknown;
        if (unknown != '0) $display("  unknown outputs %b (%s)", unknown, label);
        if (force_clamp !== 1'b0) begin
            force_errors = force_errors + 1;
            $display("  FORCE is %b (%s)", force_clamp, label);
        end
    endtask

    task automatic sample_cycles(input int cycles, input string label);
        repeat (cycles) begin
            @(negedge clk);
            sample(label);
        end
    endtask

    initial begin
        $display("selftest reset: outputs %0d, clock 50 MHz", OUTPUTS);

        // Confirm that the check sees the power-up state
        // Count from a variable, because Icarus 13 miscounts $countones of a function call.
        #0.5;
        unknown_seen = unknown_bits();
        unknown_before_reset = $countones(unknown_seen);
        unknown_seen = '0;
        $display("phase power_up: %0d of %0d outputs unknown before reset", unknown_before_reset, OUTPUTS);

        // Assert reset before the first clock edge
        #0.5 rst_n = 1'b0;
        #1 sample("reset before any clock edge");
        $display("phase reset: asserted at 1 ns, outputs sampled at 2 ns");
        gate_n = 1'b0;
        sample_cycles(3, "reset with the status low");
        gate_n = 1'b1;
        sample_cycles(3, "reset with the status high");

        // Release reset away from the clock edge
        rst_n = 1'b1;
        sample_cycles(SETTLE_CYCLES, "after reset release");
        $display("phase release: %0d cycles sampled after release", SETTLE_CYCLES);

        // Assert reset inside a force window without a clock edge
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        if (force_clamp !== 1'b1) begin
            $display("phase force: FORCE did not rise on start, so reset inside a window went untested");
            force_errors = force_errors + 1;
        end
        #5 rst_n = 1'b0;
        #1 sample("reset inside the force window, before the next clock edge");
        $display("phase force: reset asserted 15 ns into the window, FORCE is %b 1 ns later", force_clamp);
        sample_cycles(3, "reset after the force window");
        rst_n = 1'b1;
        sample_cycles(SETTLE_CYCLES, "after the second reset release");

        unknown_outputs = $countones(unknown_seen);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_before_reset == 0)
            $fatal(1, "no output was unknown before reset, so the check proves nothing");
        if (force_errors != 0)
            $fatal(1, "FORCE was not low during or after reset at %0d samples", force_errors);
        $finish(0);
    end

endmodule
