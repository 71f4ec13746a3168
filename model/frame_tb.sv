`timescale 1ns/1ps

// Mitlux model, held Vdiff of chosen frames

module frame_tb;

    // model parameters, set with iverilog -P
    parameter real BANK_C          = 8.0e-12;
    parameter real STRAY_C         = 0.0;
    parameter real RESET_V         = 0.0;
    parameter real OPEN_Q8         = 0.0;
    parameter real OPEN_Q16        = 0.0;
    parameter real OPEN_Q24        = 0.0;
    parameter real OPEN_Q32        = 0.0;
    parameter real CLOSE_Q8        = 0.0;
    parameter real CLOSE_Q16       = 0.0;
    parameter real CLOSE_Q24       = 0.0;
    parameter real CLOSE_Q32       = 0.0;
    parameter real OPEN_LIGHT_S    = 0.0;
    parameter real OPEN_LIGHT_FS   = 0.0;
    parameter real CLOSE_LIGHT_S   = 0.0;
    parameter real CLOSE_LIGHT_FS  = 0.0;
    parameter real LEAK_NODE_A     = 0.0;
    parameter real LEAK_BANK_A     = 0.0;
    parameter real INPUT_TAU       = 48e-9;
    parameter real TOP_V           = 0.5;
    parameter real FOLLOW_GAIN     = 1.0;
    parameter real FOLLOW_OFFSET_V = 0.0;
    parameter real INVERT_GAIN     = 1.0;
    parameter real INVERT_OFFSET_V = 0.0;
    parameter real HOLD_TAU        = 0.6e-6;
    parameter real HOLD_OFFSET_P_V = 0.0;
    parameter real HOLD_OFFSET_N_V = 0.0;
    parameter real DROOP_P         = 0.0;
    parameter real DROOP_N         = 0.0;
    parameter real NOISE_INT8_V    = 0.0;
    parameter real NOISE_INT32_V   = 0.0;
    parameter real NOISE_P_V       = 0.0;
    parameter real NOISE_N_V       = 0.0;
    parameter int  NOISE_SEED      = 1;

    // supplies, frame settings and light
    parameter real VDDA     = 3.3;
    parameter real DVDD     = 1.2;
    parameter int  TINT_SEL = 7;
    parameter int  CAP_SEL  = 3;
    parameter int  FRAMES   = 1;
    parameter real LIT_A    = 125e-9;
    parameter real DARK_A   = 0.0;
    parameter real PWM_PERIOD_NS = 0.0;  // 0 for steady light
    parameter real PWM_WIDTH_NS  = 0.0;
    parameter real PWM_DELAY_NS  = 0.0;  // first pulse start

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [2:0] tint_sel = TINT_SEL[2:0];
    logic [1:0] cap_sel = CAP_SEL[1:0];
    logic reset, integrate, track, valid;
    logic [3:1] en;
    real vdda = 0.0;
    real dvdd = 0.0;
    real vcm = 0.0;
    real ibias = 0.0;
    real pd_lit = 0.0;
    real pd_dark = 0.0;
    real out_p, out_n;
    int frame;

    sequencer logic_part (
        .clk(clk), .rst_n(rst_n), .tint_sel(tint_sel), .cap_sel(cap_sel),
        .reset(reset), .integrate(integrate), .track(track), .en(en), .valid(valid)
    );

    channel #(
        .BANK_C(BANK_C), .STRAY_C(STRAY_C), .RESET_V(RESET_V),
        .OPEN_Q8(OPEN_Q8), .OPEN_Q16(OPEN_Q16), .OPEN_Q24(OPEN_Q24), .OPEN_Q32(OPEN_Q32),
        .CLOSE_Q8(CLOSE_Q8), .CLOSE_Q16(CLOSE_Q16), .CLOSE_Q24(CLOSE_Q24), .CLOSE_Q32(CLOSE_Q32),
        .OPEN_LIGHT_S(OPEN_LIGHT_S), .OPEN_LIGHT_FS(OPEN_LIGHT_FS),
        .CLOSE_LIGHT_S(CLOSE_LIGHT_S), .CLOSE_LIGHT_FS(CLOSE_LIGHT_FS),
        .LEAK_NODE_A(LEAK_NODE_A), .LEAK_BANK_A(LEAK_BANK_A),
        .INPUT_TAU(INPUT_TAU), .TOP_V(TOP_V),
        .FOLLOW_GAIN(FOLLOW_GAIN), .FOLLOW_OFFSET_V(FOLLOW_OFFSET_V),
        .INVERT_GAIN(INVERT_GAIN), .INVERT_OFFSET_V(INVERT_OFFSET_V),
        .HOLD_TAU(HOLD_TAU), .HOLD_OFFSET_P_V(HOLD_OFFSET_P_V), .HOLD_OFFSET_N_V(HOLD_OFFSET_N_V),
        .DROOP_P(DROOP_P), .DROOP_N(DROOP_N),
        .NOISE_INT8_V(NOISE_INT8_V), .NOISE_INT32_V(NOISE_INT32_V),
        .NOISE_P_V(NOISE_P_V), .NOISE_N_V(NOISE_N_V), .NOISE_SEED(NOISE_SEED)
    ) analog_part (
        .vdda(vdda), .vssa(0.0), .dvdd(dvdd), .vcm(vcm), .ibias(ibias),
        .pd_lit(pd_lit), .pd_dark(pd_dark),
        .reset_in(reset), .integrate_in(integrate), .track_in(track),
        .en1_in(en[1]), .en2_in(en[2]), .en3_in(en[3]),
        .out_p(out_p), .out_n(out_n)
    );

    // Clock at 1 MHz, rising at 0.5 us as in the transistor benches
    initial begin
        #500;
        forever begin
            clk = 1'b1;
            #500 clk = 1'b0;
            #500;
        end
    end

    // Power up, light the diodes and release reset at 8 us
    initial begin
        #5000;
        vdda = VDDA;
        dvdd = DVDD;
        vcm = 1.5;
        ibias = 10e-6;
        if (PWM_PERIOD_NS == 0.0) pd_lit = LIT_A;
        pd_dark = DARK_A;
        #3000 rst_n = 1'b1;
    end

    // Pulse the light
    initial begin
        if (PWM_PERIOD_NS > 0.0) begin
            #(PWM_DELAY_NS);
            forever begin
                pd_lit = LIT_A;
                #(PWM_WIDTH_NS) pd_lit = 0.0;
                #(PWM_PERIOD_NS - PWM_WIDTH_NS);
            end
        end
    end

    // Read Vdiff and both held outputs at each rise of valid
    initial begin
        for (frame = 1; frame <= FRAMES; frame++) begin
            @(posedge valid);
            $display("frame %0d vdiff_v = %.9f", frame, out_p - out_n);
            $display("frame %0d out_p_v = %.9f", frame, out_p);
            $display("frame %0d out_n_v = %.9f", frame, out_n);
        end
        $finish;
    end

endmodule
