`timescale 1ns/1ps

// Mitlux channel, real-number model

module channel #(
    // integrators, from ramps of the integrator block
    parameter real BANK_C      = 8.0e-12,  // effective capacitance of one bank (F)
    parameter real STRAY_C     = 0.0,      // effective capacitance common to every setting (F)
    parameter real RESET_V     = 0.0,      // vint - vcm once reset has opened (V)
    // charge onto Cf as the window opens and as it closes, at 8, 16, 24 and 32 pF (C)
    // The switches' charge divides between the diode and the op-amp output, which the
    // deselected banks load, so the opening charge depends on the setting.
    parameter real OPEN_Q8     = 0.0,
    parameter real OPEN_Q16    = 0.0,
    parameter real OPEN_Q24    = 0.0,
    parameter real OPEN_Q32    = 0.0,
    parameter real CLOSE_Q8    = 0.0,
    parameter real CLOSE_Q16   = 0.0,
    parameter real CLOSE_Q24   = 0.0,
    parameter real CLOSE_Q32   = 0.0,
    // charge onto Cf per ampere of light on through the end of reset as the window
    // opens, and of light on just after it closes, beyond the diode's own input error:
    // a part common to every setting (s) and a part that goes as 1 / Cf (F s)
    parameter real OPEN_LIGHT_S   = 0.0,
    parameter real OPEN_LIGHT_FS  = 0.0,
    parameter real CLOSE_LIGHT_S  = 0.0,
    parameter real CLOSE_LIGHT_FS = 0.0,
    parameter real LEAK_NODE_A = 0.0,      // current leaving each summing node, any setting (A)
    parameter real LEAK_BANK_A = 0.0,      // current leaving it for each bank selected (A)
    parameter real INPUT_TAU   = 48e-9,    // summing-node error per unit of slope I / Cf (s)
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

    // reading noise, rms of one frame, from the noise deck at 128 us
    // The integrators' draw is referred to vint and taken at 8 and 32 pF, with the
    // settings between interpolated over 1 / Cf. Each hold side's draw is referred to
    // its held output. Zero leaves the model silent.
    parameter real NOISE_INT8_V  = 0.0,
    parameter real NOISE_INT32_V = 0.0,
    parameter real NOISE_P_V     = 0.0,
    parameter real NOISE_N_V     = 0.0,
    parameter int  NOISE_SEED    = 1,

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
    real banks;
    real lit_before, dark_before;
    real noise_int;
    integer seed;
    logic powered;
    logic integrating;
    logic tracking;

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
        tracking = 1'b0;
        lit_before = 0.0;
        dark_before = 0.0;
        seed = NOISE_SEED;
        out_p = 0.0;
        out_n = 0.0;
    end

    // Charge the summing nodes
    // The summing node stands INPUT_TAU I / Cf below vcm while the diode current ramps
    // Cf, and moving it moves the diode's junction charge through Cf. The error counts
    // from zero when the window opens, because the diode joins at the summing node's
    // level, and what is left when the window closes stays on the diode.
    task automatic integrate_node(inout real q, inout real error, input real current);
        real next_error;
        next_error = -INPUT_TAU * current / cf;
        q = q + current * dt + DIODE_C * (next_error - error);
        error = next_error;
    endtask

    // Pick the figure of the selected setting
    function automatic real at_setting(input real at8, input real at16, input real at24, input real at32);
        if (banks < 1.5)      return at8;
        else if (banks < 2.5) return at16;
        else if (banks < 3.5) return at24;
        else                  return at32;
    endfunction

    // One standard normal draw, from the model's own seed
    function automatic real normal();
        return $dist_normal(seed, 0, 100000000) / 1.0e8;
    endfunction

    // Step half a step away from the clock edges, so no edge races the update
    initial begin
        #(STEP_NS / 2);
        forever #(STEP_NS) advance();
    end

    task automatic advance();
        powered = vdda > 2.5 && dvdd > 0.8 && ibias > 1e-6;
        banks = 1 + en1_in + en2_in + en3_in;
        cf = banks * BANK_C + STRAY_C;

        // Reset the integrators
        if (!powered || reset_in) begin
            q_lit = 0.0;
            q_dark = 0.0;
        end else begin
            q_lit = q_lit + (LEAK_NODE_A + banks * LEAK_BANK_A) * dt;
            q_dark = q_dark + (LEAK_NODE_A + banks * LEAK_BANK_A) * dt;
        end

        // Open and close the window
        // Each edge leaves its charge on Cf. Light that was on through the end of reset
        // leaves its share as the window opens, and light on just after the close its
        // share as it closes: light that switches on at the open or off at the close
        // leaves none. The reading noise of each integrator is frozen as the window opens.
        if (powered && integrate_in && !integrating) begin
            noise_int = NOISE_INT32_V + (NOISE_INT8_V - NOISE_INT32_V) * (4.0 / banks - 1.0) / 3.0;
            q_lit = q_lit + at_setting(OPEN_Q8, OPEN_Q16, OPEN_Q24, OPEN_Q32)
                + (OPEN_LIGHT_S + OPEN_LIGHT_FS / cf) * lit_before + noise_int * cf * normal();
            q_dark = q_dark + at_setting(OPEN_Q8, OPEN_Q16, OPEN_Q24, OPEN_Q32)
                + (OPEN_LIGHT_S + OPEN_LIGHT_FS / cf) * dark_before + noise_int * cf * normal();
            error_lit = 0.0;
            error_dark = 0.0;
        end
        if (powered && !integrate_in && integrating) begin
            q_lit = q_lit + at_setting(CLOSE_Q8, CLOSE_Q16, CLOSE_Q24, CLOSE_Q32)
                + (CLOSE_LIGHT_S + CLOSE_LIGHT_FS / cf) * pd_lit;
            q_dark = q_dark + at_setting(CLOSE_Q8, CLOSE_Q16, CLOSE_Q24, CLOSE_Q32)
                + (CLOSE_LIGHT_S + CLOSE_LIGHT_FS / cf) * pd_dark;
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

        // Track and hold, with each side's reading noise frozen at the sample edge
        if (tracking && !track_in) begin
            held_p = held_p + NOISE_P_V * normal();
            held_n = held_n + NOISE_N_V * normal();
        end
        tracking = track_in;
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
        lit_before = pd_lit;
        dark_before = pd_dark;
    endtask

endmodule
