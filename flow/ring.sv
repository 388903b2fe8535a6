// Haclamp pad ring example
module haclamp_ring (
    input  wire clk_pad,
    input  wire rst_n_pad,
    input  wire start_pad,
    output wire busy_pad,
    output wire done_pad,
    output wire pass_pad,
    output wire stuck_off_pad,
    output wire stuck_on_pad,
    output wire slow_release_pad,
    inout  wire analog_a_pad,
    inout  wire analog_b_pad
);

    wire clk, rst_n, start;
    wire busy, done, pass, stuck_off, stuck_on, slow_release;
    wire force_a, gate_n_a;

    // Self-test of the first Haclamp
    selftest controller (
        .clk, .rst_n, .start, .gate_n(gate_n_a), .force_clamp(force_a), .busy, .done, .pass,
        .stuck_off, .stuck_on, .slow_release
    );

    // Analog pads
    // The ring script bonds only instances named sg13g2_IOPad*, so the Haclamp instances are
    // named the same way.
    haclamp sg13g2_IOPad_analog_a (.pad(analog_a_pad), .core(), .\force (force_a), .gate_n(gate_n_a));
    haclamp sg13g2_IOPad_analog_b (.pad(analog_b_pad), .core(), .\force (1'b0), .gate_n());

    // Digital pads
    sg13g2_IOPadIn sg13g2_IOPad_clk (.pad(clk_pad), .p2c(clk));
    sg13g2_IOPadIn sg13g2_IOPad_rst_n (.pad(rst_n_pad), .p2c(rst_n));
    sg13g2_IOPadIn sg13g2_IOPad_start (.pad(start_pad), .p2c(start));
    sg13g2_IOPadOut4mA sg13g2_IOPad_busy (.pad(busy_pad), .c2p(busy));
    sg13g2_IOPadOut4mA sg13g2_IOPad_done (.pad(done_pad), .c2p(done));
    sg13g2_IOPadOut4mA sg13g2_IOPad_pass (.pad(pass_pad), .c2p(pass));
    sg13g2_IOPadOut4mA sg13g2_IOPad_stuck_off (.pad(stuck_off_pad), .c2p(stuck_off));
    sg13g2_IOPadOut4mA sg13g2_IOPad_stuck_on (.pad(stuck_on_pad), .c2p(stuck_on));
    sg13g2_IOPadOut4mA sg13g2_IOPad_slow_release (.pad(slow_release_pad), .c2p(slow_release));

    // Supply pads
    // They have no signal pin, so synthesis would drop them without keep.
    (* keep *) sg13g2_IOPadVdd sg13g2_IOPad_vdd ();
    (* keep *) sg13g2_IOPadVss sg13g2_IOPad_vss ();
    (* keep *) sg13g2_IOPadIOVdd sg13g2_IOPad_iovdd_east ();
    (* keep *) sg13g2_IOPadIOVss sg13g2_IOPad_iovss_east ();
    (* keep *) sg13g2_IOPadIOVdd sg13g2_IOPad_iovdd_south ();
    (* keep *) sg13g2_IOPadIOVss sg13g2_IOPad_iovss_south ();

endmodule
