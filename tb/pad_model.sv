// Behavioural pad cell for the self-test
`timescale 1ns/1ps

module pad_model (
    input  logic force_clamp,
    output logic gate,
    output logic gate_n
);

    logic held_low = 1'b0;
    logic held_high = 1'b0;
    real latency_ns = 7.0;
    real window_ns = 205.0;
    real hold_ns = 0.0;

    int token = 0;
    int window_end = 0;
    int hold_end = 0;
    logic status_n = 1'b1;

    initial gate = 1'b0;

    // Set up one case
    task automatic configure(input logic new_held_low, input logic new_held_high,
                             input real new_latency_ns, input real new_window_ns,
                             input real new_hold_ns);
        held_low = new_held_low;
        held_high = new_held_high;
        latency_ns = new_latency_ns;
        window_ns = new_window_ns;
        hold_ns = new_hold_ns;
    endtask

    // Turn on and start the one-shot
    always @(posedge force_clamp) begin
        token = token + 1;
        gate = 1'b1;
        window_end <= #(window_ns) token;
    end

    // Release, or hold on after release
    always @(negedge force_clamp) begin
        if (gate) begin
            token = token + 1;
            if (hold_ns > 0.0)
                hold_end <= #(hold_ns) token;
            else
                gate = 1'b0;
        end
    end

    // End the window or the hold
    always @(window_end) if (window_end == token) gate = 1'b0;
    always @(hold_end) if (hold_end == token) gate = 1'b0;

    // Report the gate late on both edges
    always @(gate) status_n <= #(latency_ns) !gate;

    assign gate_n = held_low ? 1'b0 : held_high ? 1'b1 : status_n;

endmodule
