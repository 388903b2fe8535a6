// Haclamp self-test controller
`timescale 1ns/1ps

module selftest (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic gate_n,
    output logic force_clamp,
    output logic busy,
    output logic done,
    output logic pass,
    output logic stuck_off,
    output logic stuck_on,
    output logic slow_release
);

    // Sequence in 20 ns clock cycles
    localparam logic [7:0] FORCE_CYCLES = 8'd4;
    localparam logic [7:0] SAMPLE_CYCLE = 8'd2;
    localparam logic [7:0] WAIT_CYCLES = 8'd50;
    localparam logic [7:0] CHECK_CYCLE = SAMPLE_CYCLE + WAIT_CYCLES;
    localparam logic [7:0] RUN_LENGTH = 8'd8;
    localparam logic [7:0] PASS_CYCLE = CHECK_CYCLE + RUN_LENGTH - 8'd1;
    localparam logic [7:0] DEADLINE_CYCLE = 8'd200;
    localparam logic [2:0] RUN_LAST = 3'(RUN_LENGTH - 8'd1);

    typedef enum logic [1:0] {
        IDLE,
        FORCING,
        RELEASED
    } state_t;

    state_t state;
    logic [7:0] cycle_count;
    logic [2:0] run_count;
    logic reset_meta;
    logic reset_sync_n;
    logic gate_meta;
    logic gate_sync;
    logic start_previous;
    logic launch;
    logic run_complete;

    // Release reset on the clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // Synchronise the clamp status
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            gate_meta <= 1'b1;
            gate_sync <= 1'b1;
        end else begin
            gate_meta <= gate_n;
            gate_sync <= gate_meta;
        end
    end

    assign launch = start && !start_previous;
    assign run_complete = gate_sync && run_count == RUN_LAST;

    // Force, sample and watch the release
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state <= IDLE;
            cycle_count <= 8'd0;
            run_count <= 3'd0;
            start_previous <= 1'b0;
            force_clamp <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            pass <= 1'b0;
            stuck_off <= 1'b0;
            stuck_on <= 1'b0;
            slow_release <= 1'b0;
        end else begin
            start_previous <= start;

            case (state)
                IDLE: begin
                    if (launch) begin
                        state <= FORCING;
                        cycle_count <= 8'd1;
                        force_clamp <= 1'b1;
                        busy <= 1'b1;
                        done <= 1'b0;
                        pass <= 1'b0;
                        stuck_off <= 1'b0;
                        stuck_on <= 1'b0;
                        slow_release <= 1'b0;
                    end
                end

                FORCING: begin
                    if (cycle_count == FORCE_CYCLES) begin
                        state <= RELEASED;
                        cycle_count <= 8'd1;
                        run_count <= 3'd0;
                        force_clamp <= 1'b0;
                    end else begin
                        cycle_count <= cycle_count + 8'd1;
                    end
                end

                RELEASED: begin
                    cycle_count <= cycle_count + 8'd1;

                    // Expect the clamp on at the end of the force window
                    if (cycle_count == SAMPLE_CYCLE && gate_sync) begin
                        state <= IDLE;
                        busy <= 1'b0;
                        done <= 1'b1;
                        stuck_off <= 1'b1;
                    end

                    // Count consecutive off samples up to the deadline
                    if (cycle_count >= CHECK_CYCLE) begin
                        if (run_complete) begin
                            state <= IDLE;
                            busy <= 1'b0;
                            done <= 1'b1;
                            pass <= cycle_count == PASS_CYCLE;
                            slow_release <= cycle_count != PASS_CYCLE;
                        end else if (cycle_count == DEADLINE_CYCLE) begin
                            state <= IDLE;
                            busy <= 1'b0;
                            done <= 1'b1;
                            stuck_on <= 1'b1;
                        end else begin
                            run_count <= gate_sync ? run_count + 3'd1 : 3'd0;
                        end
                    end
                end

                default: begin
                    state <= IDLE;
                    force_clamp <= 1'b0;
                    busy <= 1'b0;
                end
            endcase
        end
    end

endmodule
