// Behavioural pad cell for the self-test
`timescale 1ns/1ps

module pad_model (
    input  logic force_clamp,
    output logic force_hv,
    output logic gate,
    output logic gate_n
);

    logic held_low = 1'b0;
    logic held_high = 1'b0;
    real shift_ns = 2.0;
    real report_ns = 5.0;
    real window_ns = 205.0;
    real hold_ns = 0.0;

    int token = 0;
    int window_end = 0;
    int hold_end = 0;
    logic status_n = 1'b1;

    initial begin
        force_hv = 1'b0;
        gate = 1'b0;
    end

    // Set up one case
    task automatic configure(input logic new_held_low, input logic new_held_high,
                             input real new_shift_ns, input real new_report_ns,
                             input real new_window_ns, input real new_hold_ns);
        held_low = new_held_low;
        held_high = new_held_high;
        shift_ns = new_shift_ns;
        report_ns = new_report_ns;
        window_ns = new_window_ns;
        hold_ns = new_hold_ns;
    endtask

    // Shift FORCE to the pad supply
    always @(force_clamp) force_hv <= #(shift_ns) force_clamp;

    // The gate follows the driver's PULSE, which is FORCE_HV AND NOT the one-shot's delayed
    // copy, so it ends at the earlier of FORCE_HV falling and the window's end. The driver's own
    // delay is counted in report_ns.

    // Turn on and start the one-shot
    always @(posedge force_hv) begin
        token = token + 1;
        gate = 1'b1;
        window_end <= #(window_ns) token;
    end

    // Release, or let the detector hold on after release
    always @(negedge force_hv) begin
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
    always @(gate) status_n <= #(report_ns) !gate;

    assign gate_n = held_low ? 1'b0 : held_high ? 1'b1 : status_n;

endmodule
