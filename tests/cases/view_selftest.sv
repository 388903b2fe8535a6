// Self-test controller around the cell's Verilog view
`timescale 1ns/10ps

module view_selftest;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    wire force_clamp, gate_n, busy, done, pass, stuck_off, stuck_on, slow_release;
    wire pad, core, iovdd, iovss, iovss_clamp, vdd, vss;

    selftest controller (
        .clk, .rst_n, .start, .gate_n, .force_clamp, .busy, .done, .pass, .stuck_off, .stuck_on,
        .slow_release
    );

    haclamp pad_cell (
        .iovdd, .iovss, .iovss_clamp, .vdd, .vss, .pad, .core, .\force (force_clamp), .gate_n
    );

    always #10 clk = ~clk;

    // reset, one test, its result
    initial begin
        repeat (5) @(posedge clk);
        rst_n <= 1'b1;
        repeat (5) @(posedge clk);
        start <= 1'b1;
        wait (done === 1'b1);
        $display("pass = %0d stuck_off = %0d stuck_on = %0d slow_release = %0d", pass, stuck_off, stuck_on,
                 slow_release);
        $finish;
    end

    // bound the run by cycles
    initial begin
        repeat (1000) @(posedge clk);
        $display("no result after 1000 cycles");
        $finish;
    end

endmodule
