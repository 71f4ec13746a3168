`timescale 1ns/1ps

// Mitlux channel, real-number model

module channel #(
    // integrators, from ramps of the integrator block
    parameter real BANK_C      = 8.0e-12,  // effective capacitance of one bank (F)
    parameter real STRAY_C     = 0.0,      // effective capacitance common to every setting (F)
    parameter real RESET_V     = 0.0,      // vint - vcm once reset has opened (V)
    parameter real OPEN_Q      = 0.0,      // charge onto Cf as the window opens (C)
    parameter real CLOSE_Q     = 0.0,      // charge onto Cf as the window closes (C)
    parameter real LEAK_A      = 0.0,      // current leaving each summing node (A)
    parameter real INPUT_R     = 2.0e3,    // summing-node error per ampere of light (V/A)
    parameter real DIODE_C     = 10e-12,   // photodiode junction of the bench (F)
    parameter real TOP_V       = 0.5,      // integrator swing below vdda (V)

    // single-to-differential stage, from its DC transfer
    parameter real FOLLOW_GAIN     = 1.0,
    parameter real FOLLOW_OFFSET_V = 0.0,
    parameter real INVERT_GAIN     = 1.0,
    parameter real INVERT_OFFSET_V = 0.0,

    // hold sides, from a track, sample and hold run
    parameter real HOLD_TAU        = 0.6e-6,  // tracking time constant (s)
    parameter real HOLD_OFFSET_P_V = 0.0,     // held out_p minus its input (V)
    parameter real HOLD_OFFSET_N_V = 0.0,
    parameter real DROOP_P         = 0.0,     // held out_p drift (V/s)
    parameter real DROOP_N         = 0.0,

    // supply, from the operating point of every block
    parameter real SUPPLY_A = 0.45e-3,

    parameter real STEP_NS = 10.0
) (
    input  real  vdda,
    input  real  vssa,
    input  real  dvdd,
    input  real  vcm,
    input  real  ibias,
    input  real  pd_lit,       // current drawn from the summing pin (A)
    input  real  pd_dark,
    input  logic reset_in,
    input  logic integrate_in,
    input  logic track_in,
    input  logic en1_in,
    input  logic en2_in,
    input  logic en3_in,
    output real  out_p,
    output real  out_n
);

    real dt;
    real cf;
    real q_lit, q_dark;
    real q_top;
    real error_lit, error_dark;
    real vint, vdvcm;
    real outp, outn;
    real track_p, track_n;
    real held_p, held_n;
    real supply_current;
    logic powered;
    logic integrating;

    initial begin
        dt = STEP_NS * 1e-9;
        q_lit = 0.0;
        q_dark = 0.0;
        error_lit = 0.0;
        error_dark = 0.0;
        track_p = 0.0;
        track_n = 0.0;
        held_p = 0.0;
        held_n = 0.0;
        integrating = 1'b0;
        out_p = 0.0;
        out_n = 0.0;
    end

    // Charge the summing nodes
    // The diode's input error I * INPUT_R moves its junction charge through Cf while it is
    // on the summing node. It counts from zero when the window opens, because the parked
    // diode sits at vcm, and what is left when the window closes stays on the diode.
    task automatic integrate_node(inout real q, inout real error, input real current);
        real next_error;
        next_error = -INPUT_R * current;
        q = q + current * dt + DIODE_C * (next_error - error);
        error = next_error;
    endtask

    // Step half a step away from the clock edges, so no edge races the update
    initial begin
        #(STEP_NS / 2);
        forever #(STEP_NS) advance();
    end

    task automatic advance();
        powered = vdda > 2.5 && dvdd > 0.8 && ibias > 1e-6;
        cf = (1 + en1_in + en2_in + en3_in) * BANK_C + STRAY_C;

        // Reset the integrators
        if (!powered || reset_in) begin
            q_lit = 0.0;
            q_dark = 0.0;
        end else begin
            q_lit = q_lit + LEAK_A * dt;
            q_dark = q_dark + LEAK_A * dt;
        end

        // Open and close the window
        if (powered && integrate_in && !integrating) begin
            q_lit = q_lit + OPEN_Q;
            q_dark = q_dark + OPEN_Q;
            error_lit = 0.0;
            error_dark = 0.0;
        end
        if (powered && !integrate_in && integrating) begin
            q_lit = q_lit + CLOSE_Q;
            q_dark = q_dark + CLOSE_Q;
        end
        integrating = powered && integrate_in;

        // Integrate the diode currents
        if (integrating && !reset_in) begin
            integrate_node(q_lit, error_lit, pd_lit);
            integrate_node(q_dark, error_dark, pd_dark);
        end

        // Clip at the op-amp's swing
        q_top = (vdda - TOP_V - vcm - RESET_V) * cf;
        if (q_lit > q_top) q_lit = q_top;
        if (q_dark > q_top) q_dark = q_top;
        vint = vcm + RESET_V + q_lit / cf;
        vdvcm = vcm + RESET_V + q_dark / cf;

        // Split into two sides around vdvcm
        outp = vcm + FOLLOW_GAIN * (vint - vcm) + FOLLOW_OFFSET_V;
        outn = vdvcm - INVERT_GAIN * (outp - vdvcm) + INVERT_OFFSET_V;

        // Track and hold
        if (track_in) begin
            track_p = track_p + (outp - track_p) * (1.0 - $exp(-dt / HOLD_TAU));
            track_n = track_n + (outn - track_n) * (1.0 - $exp(-dt / HOLD_TAU));
            held_p = track_p + HOLD_OFFSET_P_V;
            held_n = track_n + HOLD_OFFSET_N_V;
        end else begin
            held_p = held_p + DROOP_P * dt;
            held_n = held_n + DROOP_N * dt;
        end
        out_p = powered ? held_p : 0.0;
        out_n = powered ? held_n : 0.0;
        supply_current = powered ? SUPPLY_A : 0.0;
    endtask

endmodule
