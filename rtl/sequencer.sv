`timescale 1ns/1ps

// Mitlux frame sequencer

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] tint_sel,
    input  logic [1:0] cap_sel,
    output logic       reset,
    output logic       integrate,
    output logic       track,
    output logic [3:1] en,
    output logic       valid
);

    localparam logic [7:0] RESET_CYCLES  = 8'd5;
    localparam logic [7:0] STOP_CYCLES   = 8'd8;
    localparam logic [7:0] TRACK_CYCLES  = 8'd8;

    logic [1:0] release_sync;
    logic       run_n;
    logic       running;
    logic       sampled;
    logic [7:0] cycle;
    logic [7:0] next_cycle;
    logic [2:0] tint_held;
    logic [7:0] window;
    logic [7:0] open_cycle;
    logic [7:0] close_cycle;
    logic [7:0] track_cycle;
    logic [7:0] sample_cycle;

    // Synchronise the release of rst_n
    // Assertion stays asynchronous. Release reaches the frame logic two edges later, so a
    // rst_n edge close to clk never leaves the counter half reset.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign run_n = release_sync[1];

    // Decode the latched window
    // The window opens on the edge on which reset falls, and the last cycle of a frame is
    // the gap after the sample edge.
    assign window       = {1'b0, tint_held, 4'b0000} + 8'd16;
    assign open_cycle   = RESET_CYCLES;
    assign close_cycle  = open_cycle + window;
    assign track_cycle  = close_cycle - TRACK_CYCLES;
    assign sample_cycle = close_cycle + STOP_CYCLES;

    // Step the frame counter
    always_comb begin
        if (!running || cycle == sample_cycle) next_cycle = 8'd0;
        else                                   next_cycle = cycle + 8'd1;
    end

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            running <= 1'b0;
            cycle   <= 8'd0;
        end else begin
            running <= 1'b1;
            cycle   <= next_cycle;
        end
    end

    // Latch the settings at the frame start
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            tint_held <= 3'd0;
            en        <= 3'b000;
        end else if (next_cycle == 8'd0) begin
            tint_held <= tint_sel;
            en        <= {cap_sel == 2'd3, cap_sel >= 2'd2, cap_sel >= 2'd1};
        end
    end

    // Register the phase outputs
    // Each output is decoded from the cycle that starts at this edge, so every output
    // changes on the edge of its own frame cycle. At cycle 0 none of them depends on the
    // window, so the settings latched at that same edge are not needed yet.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            reset     <= 1'b1;
            integrate <= 1'b0;
            track     <= 1'b0;
            valid     <= 1'b0;
            sampled   <= 1'b0;
        end else begin
            reset     <= next_cycle < RESET_CYCLES;
            integrate <= next_cycle >= open_cycle && next_cycle < close_cycle;
            track     <= next_cycle >= track_cycle && next_cycle < sample_cycle;
            valid     <= sampled && next_cycle >= 8'd1 && next_cycle < track_cycle;
            if (running && next_cycle == sample_cycle) sampled <= 1'b1;
        end
    end

endmodule
