`timescale 1ns/1ps

// Mitlux sequencer bench

module sequencer_tb;

    localparam int  RESET_CYCLES  = 5;
    localparam int  TRACK_CYCLES  = 8;
    localparam int  STOP_CYCLES   = 8;
    localparam int  GAP_CYCLES    = 1;
    localparam int  VALID_DELAY   = 2;
    localparam real CYCLE_NS      = 1000.0;
    localparam real BANK_F        = 8e-12;
    localparam real SCALE_V       = 0.5;

    // One cycle of the longest window moves Vdiff by 0.8%, so 0.3% catches it. The bench
    // judges the frame, not the analog path, so the model runs with no input error,
    // which at its default of 48 ns would take 0.375% off at 8 pF and 16 us.
    localparam real VDIFF_TOLERANCE = 0.003;

    typedef enum {PRE_FRAME, RESET_PHASE, WINDOW_PHASE, STOP_PHASE, GAP_PHASE} phase_t;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] tint_sel = 3'd7;
    logic [1:0] cap_sel = 2'd3;
    logic       reset, integrate, track, valid;
    logic [3:1] en;

    real vdda = 3.3;
    real dvdd = 1.2;
    real vcm = 1.5;
    real ibias = 10e-6;
    real pd_lit = 0.0;
    real pd_dark = 0.0;
    real out_p, out_n;

    sequencer logic_part (
        .clk(clk), .rst_n(rst_n), .tint_sel(tint_sel), .cap_sel(cap_sel),
        .reset(reset), .integrate(integrate), .track(track), .en(en), .valid(valid)
    );

    channel #(.INPUT_TAU(0.0)) analog_part (
        .vdda(vdda), .vssa(0.0), .dvdd(dvdd), .vcm(vcm), .ibias(ibias),
        .pd_lit(pd_lit), .pd_dark(pd_dark),
        .reset_in(reset), .integrate_in(integrate), .track_in(track),
        .en1_in(en[1]), .en2_in(en[2]), .en3_in(en[3]),
        .out_p(out_p), .out_n(out_n)
    );

    // Clock at 1 MHz, rising at 0.5 us
    // Inputs move 0.6 us after a rising edge and rst_n 0.3 us after one, so no
    // stimulus races the clock. Outputs are compared 0.25 us after each rising edge.
    initial begin
        #500;
        forever begin
            clk = 1'b1;
            #500 clk = 1'b0;
            #500;
        end
    end

    // Count and report checks
    int checks = 0;
    int failures = 0;

    task automatic check(input bit pass, input string reason);
        checks++;
        if (!pass) begin
            failures++;
            $display("fail at %0.3f us: %s", $realtime / 1000.0, reason);
        end
    endtask

    // Reference frame
    phase_t phase = PRE_FRAME;
    int     phase_left = 0;
    int     release_edges = 0;
    int     frames = 0;
    int     frame_cycle = 0;
    int     window_cycles = 16;
    int     banks = 1;
    real    frame_light = 0.0;
    realtime frame_start_ns = -1;
    int     since_sample = -1;
    bit     valid_expected = 1'b0;
    bit     result_ready = 1'b0;
    real    result_v = 0.0;
    int     result_tint = 0;
    int     result_cap = 0;
    real    result_light = 0.0;

    function automatic bit reset_expected();
        return phase == PRE_FRAME || phase == RESET_PHASE;
    endfunction

    function automatic bit integrate_expected();
        return phase == WINDOW_PHASE;
    endfunction

    function automatic bit track_expected();
        return (phase == WINDOW_PHASE && phase_left <= TRACK_CYCLES) || phase == STOP_PHASE;
    endfunction

    function automatic logic [3:1] en_expected();
        return {banks > 3, banks > 2, banks > 1};
    endfunction

    function automatic string where();
        if (phase == PRE_FRAME) return "in reset, before the first frame";
        return $sformatf("frame %0d cycle %0d (%s, T = %0d us, %0d pF)",
                         frames, frame_cycle, phase.name(), window_cycles, 8 * banks);
    endfunction

    task automatic enter(input phase_t next, input int cycles);
        phase = next;
        phase_left = cycles;
    endtask

    // Latch the settings and set the light to full scale
    // Light changes only in the reset phase, while neither diode is on its summing node.
    task automatic start_frame();
        frames++;
        frame_cycle = 0;
        frame_start_ns = $realtime;
        window_cycles = 16 * (tint_sel + 1);
        banks = cap_sel + 1;
        frame_light = SCALE_V * banks * BANK_F / (window_cycles * 1e-6);
        pd_lit = frame_light;
        enter(RESET_PHASE, RESET_CYCLES);
        $display("frame %0d starts at %0.1f us: tint_sel %0d (T = %0d us), cap_sel %0d (%0d pF), light %0.2f nA",
                 frames, $realtime / 1000.0, tint_sel, window_cycles, cap_sel, 8 * banks, frame_light * 1e9);
    endtask

    // Step the reference on every rising edge while rst_n is high
    task automatic step_reference();
        bit tracking;
        bit sample_edge;
        tracking = track_expected();
        sample_edge = 1'b0;
        if (phase == PRE_FRAME) begin
            release_edges++;
            if (release_edges == 3) start_frame();
        end else begin
            frame_cycle++;
            phase_left--;
            if (phase_left == 0) begin
                case (phase)
                    RESET_PHASE:  enter(WINDOW_PHASE, window_cycles);
                    WINDOW_PHASE: enter(STOP_PHASE, STOP_CYCLES);
                    STOP_PHASE: begin
                        enter(GAP_PHASE, GAP_CYCLES);
                        sample_edge = 1'b1;
                    end
                    default: start_frame();
                endcase
            end
        end

        // Record the result of the window just sampled
        if (sample_edge) begin
            since_sample = 0;
            result_ready = 1'b1;
            result_v = 2.0 * frame_light * window_cycles * 1e-6 / (banks * BANK_F);
            result_tint = window_cycles / 16 - 1;
            result_cap = banks - 1;
            result_light = frame_light;
        end else if (since_sample >= 0) begin
            since_sample++;
        end

        // Raise valid two cycles after the sample edge, drop it as track rises
        if (since_sample == VALID_DELAY) valid_expected = 1'b1;
        if (!tracking && track_expected()) valid_expected = 1'b0;
    endtask

    always @(posedge clk) begin
        if (rst_n === 1'b1) step_reference();
    end

    // Edge and phase records for the timing checks
    realtime clock_edge_ns = -1;
    realtime abort_ns = -1;
    realtime reset_fall_ns = -1;
    realtime integrate_rise_ns = -1;
    realtime integrate_fall_ns = -1;
    realtime track_rise_ns = -1;
    realtime track_fall_ns = -1;
    realtime valid_rise_ns = -1;
    int cycle_count = 0;
    int last_reset_cycle = -10;
    int last_integrate_cycle = -10;
    int last_track_cycle = -10;
    int aborts = 0;

    always @(posedge clk) clock_edge_ns = $realtime;

    // Abort the frame when rst_n falls
    always @(negedge rst_n) begin
        abort_ns = $realtime;
        aborts++;
        phase = PRE_FRAME;
        release_edges = 0;
        since_sample = -1;
        valid_expected = 1'b0;
        result_ready = 1'b0;
        reset_fall_ns = -1;
        integrate_rise_ns = -1;
        integrate_fall_ns = -1;
        track_rise_ns = -1;
        track_fall_ns = -1;
        valid_rise_ns = -1;
        last_integrate_cycle = -10;
        last_track_cycle = -10;
        #1;
        check(reset === 1'b1 && integrate === 1'b0 && track === 1'b0 && valid === 1'b0,
              $sformatf("rst_n fell, outputs reset %b integrate %b track %b valid %b, expected 1 0 0 0",
                        reset, integrate, track, valid));
    end

    // Compare every cycle with the reference
    always @(posedge clk) begin
        #250;
        cycle_count++;
        check(reset === reset_expected(),
              $sformatf("%s: reset is %b, expected %b", where(), reset, reset_expected()));
        check(integrate === integrate_expected(),
              $sformatf("%s: integrate is %b, expected %b", where(), integrate, integrate_expected()));
        check(track === track_expected(),
              $sformatf("%s: track is %b, expected %b", where(), track, track_expected()));
        check(valid === valid_expected,
              $sformatf("%s: valid is %b, expected %b", where(), valid, valid_expected));
        if (phase != PRE_FRAME) begin
            check(en === en_expected(),
                  $sformatf("%s: en is %b, expected %b", where(), en, en_expected()));
        end

        // Keep reset off integrate and one cycle away from track
        // Integrate rises on the edge on which reset falls, and reset falls on no other
        // edge. Reset still rises a cycle or more after integrate falls. An abort by rst_n
        // drops track and raises reset together, as the ports require, so the records are
        // cleared there.
        if (reset === 1'b1) begin
            check(integrate !== 1'b1 && track !== 1'b1,
                  $sformatf("%s: reset overlaps integrate or track", where()));
            check(last_integrate_cycle < cycle_count - 1 && last_track_cycle < cycle_count - 1,
                  $sformatf("%s: reset rose with no cycle after integrate or track", where()));
        end else if (last_reset_cycle == cycle_count - 1) begin
            check(integrate === 1'b1 && last_integrate_cycle < cycle_count - 1,
                  $sformatf("%s: reset fell with no rise of integrate", where()));
        end
        if (integrate === 1'b1 && last_integrate_cycle < cycle_count - 1) begin
            check(reset === 1'b0 && last_reset_cycle == cycle_count - 1,
                  $sformatf("%s: integrate rose on an edge on which reset did not fall", where()));
        end
        if (track === 1'b1) begin
            check(last_reset_cycle < cycle_count - 1,
                  $sformatf("%s: track rose with no cycle after reset", where()));
        end
        if (reset === 1'b1) last_reset_cycle = cycle_count;
        if (integrate === 1'b1) last_integrate_cycle = cycle_count;
        if (track === 1'b1) last_track_cycle = cycle_count;
    end

    // Let outputs move only on a clock edge or as rst_n falls
    always @(reset or integrate or track or valid or en) begin
        if ($realtime > 0) begin
            check($realtime == clock_edge_ns || $realtime == abort_ns,
                  $sformatf("%s: an output moved away from a clock edge", where()));
        end
    end

    // Change the banks only while reset is high
    always @(en) begin
        if ($realtime > 0) begin
            #1;
            check(reset === 1'b1, $sformatf("%s: en changed to %b while reset is low", where(), en));
        end
    end

    // Describe the time since an earlier edge
    function automatic string since(input realtime edge_ns, input string name);
        if (edge_ns < 0) return {"with no ", name, " before it"};
        return $sformatf("%0.1f us after %s", ($realtime - edge_ns) / 1000.0, name);
    endfunction

    function automatic bit cycles_since(input realtime edge_ns, input int cycles);
        return edge_ns >= 0 && $realtime - edge_ns == cycles * CYCLE_NS;
    endfunction

    // Time the phases edge by edge
    always @(negedge reset) begin
        if (rst_n === 1'b1) begin
            check(cycles_since(frame_start_ns, RESET_CYCLES),
                  $sformatf("%s: reset fell %s, expected %0d us", where(),
                            since(frame_start_ns, "the frame start"), RESET_CYCLES));
            reset_fall_ns = $realtime;
        end
    end

    always @(posedge reset) begin
        if (rst_n === 1'b1) begin
            check(cycles_since(track_fall_ns, GAP_CYCLES),
                  $sformatf("%s: reset rose %s, expected %0d us", where(),
                            since(track_fall_ns, "the sample edge"), GAP_CYCLES));
        end
    end

    // Reset falls at the same edge, so it is read 1 ns later
    always @(posedge integrate) begin
        realtime rise_ns;
        if (rst_n === 1'b1) begin
            rise_ns = $realtime;
            integrate_rise_ns = rise_ns;
            check(cycles_since(frame_start_ns, RESET_CYCLES),
                  $sformatf("%s: integrate rose %s, expected %0d us", where(),
                            since(frame_start_ns, "the frame start"), RESET_CYCLES));
            #1;
            check(reset === 1'b0 && reset_fall_ns == rise_ns,
                  $sformatf("%s: integrate rose %s, expected on the same edge", where(),
                            since(reset_fall_ns, "the fall of reset")));
        end
    end

    always @(negedge integrate) begin
        if (rst_n === 1'b1) begin
            check(cycles_since(integrate_rise_ns, window_cycles),
                  $sformatf("%s: window closed %s, expected %0d us", where(),
                            since(integrate_rise_ns, "its opening"), window_cycles));
            check(cycles_since(track_rise_ns, TRACK_CYCLES),
                  $sformatf("%s: window closed %s, expected %0d us", where(),
                            since(track_rise_ns, "the rise of track"), TRACK_CYCLES));
            integrate_fall_ns = $realtime;
        end
    end

    always @(posedge track) begin
        if (rst_n === 1'b1) track_rise_ns = $realtime;
    end

    always @(negedge track) begin
        if (rst_n === 1'b1) begin
            check(cycles_since(integrate_fall_ns, STOP_CYCLES),
                  $sformatf("%s: track fell %s, expected %0d us", where(),
                            since(integrate_fall_ns, "the close of the window"), STOP_CYCLES));
            track_fall_ns = $realtime;
        end
    end

    // Check valid against the sample edge and the next track, and read Vdiff as it rises
    int readings = 0;
    int readings_long = 0;
    int readings_short = 0;

    always @(posedge valid) begin
        real vdiff;
        if (rst_n === 1'b1) begin
            vdiff = out_p - out_n;
            check(cycles_since(track_fall_ns, VALID_DELAY),
                  $sformatf("%s: valid rose %s, expected %0d us", where(),
                            since(track_fall_ns, "the sample edge"), VALID_DELAY));
            check(result_ready, $sformatf("%s: valid rose with no result since reset", where()));
            valid_rise_ns = $realtime;
            if (result_ready) begin
                readings++;
                if (result_tint == 7 && result_cap == 3) readings_long++;
                if (result_tint == 0 && result_cap == 0) readings_short++;
                check(vdiff > 0.0 && (vdiff - result_v) <= VDIFF_TOLERANCE * result_v
                      && (result_v - vdiff) <= VDIFF_TOLERANCE * result_v,
                      $sformatf("%s: held Vdiff %.5f V, expected %.5f V within %.1f%%",
                                where(), vdiff, result_v, 100.0 * VDIFF_TOLERANCE));
                $display("result at %0.1f us: tint_sel %0d, cap_sel %0d, %0.2f nA, held Vdiff %.5f V against %.5f V",
                         $realtime / 1000.0, result_tint, result_cap, result_light * 1e9, vdiff, result_v);
            end
        end
    end

    // Track rises at the same edge, so it is read 1 ns later
    always @(negedge valid) begin
        realtime fall_ns;
        string length;
        if (rst_n === 1'b1) begin
            fall_ns = $realtime;
            length = since(valid_rise_ns, "its rise");
            check(cycles_since(valid_rise_ns, window_cycles - 4),
                  $sformatf("%s: valid fell %s, expected T - 4 = %0d us", where(), length, window_cycles - 4));
            #1;
            check(track === 1'b1 && track_rise_ns == fall_ns,
                  $sformatf("%s: valid fell apart from the rise of track", where()));
        end
    end

    // Stimulus helpers
    // Each wait returns 1 ns after the rising edge that starts the given frame cycle.
    task automatic wait_frame_cycle(input int cycle);
        forever begin
            @(posedge clk);
            #1;
            if (phase != PRE_FRAME && frame_cycle == cycle) break;
        end
    endtask

    task automatic wait_frame(input int frame);
        wait (frames >= frame);
        #1;
    endtask

    // Change the settings at one point of the running frame
    // From the window on, a decoy setting comes first, so a window that took a setting
    // early would show it.
    task automatic change_settings(input int tint, input int cap, input int point);
        int frame;
        int cycle;
        frame = frames;

        // Pick reset, the last reset cycle, window, window with track, stop or gap
        case (point)
            0: cycle = 2;
            1: cycle = RESET_CYCLES - 1;
            2: cycle = RESET_CYCLES + (window_cycles - TRACK_CYCLES) / 2;
            3: cycle = RESET_CYCLES + window_cycles - 2;
            4: cycle = RESET_CYCLES + window_cycles + 1;
            default: cycle = RESET_CYCLES + window_cycles + STOP_CYCLES;
        endcase
        if (point >= 2) begin
            wait_frame_cycle(RESET_CYCLES);
            #599;
            tint_sel = tint[2:0] ^ 3'd7;
            cap_sel = cap[1:0] ^ 2'd3;
        end
        wait_frame_cycle(cycle);
        #599;
        tint_sel = tint[2:0];
        cap_sel = cap[1:0];
        $display("settings changed to tint_sel %0d, cap_sel %0d in %s", tint, cap, where());
        wait_frame(frame + 1);
    endtask

    // Pull rst_n low at one frame cycle for some cycles, then release it
    task automatic abort_at(input int cycle, input int low_cycles, input int tint, input int cap);
        int frame;
        wait_frame_cycle(cycle);
        #299;
        $display("rst_n asserted in %s", where());
        rst_n = 1'b0;
        repeat (low_cycles) @(posedge clk);
        #600;
        tint_sel = tint[2:0];
        cap_sel = cap[1:0];
        @(posedge clk);
        #300;
        rst_n = 1'b1;
        frame = frames;
        $display("rst_n released at %0.1f us with tint_sel %0d, cap_sel %0d", $realtime / 1000.0, tint, cap);
        wait_frame(frame + 2);
    endtask

    // Stimulus
    int settings[12][2] = '{
        '{0, 3}, '{0, 2}, '{0, 1}, '{0, 0}, '{7, 0}, '{7, 1},
        '{7, 2}, '{7, 3}, '{3, 1}, '{0, 2}, '{5, 0}, '{7, 3}
    };

    initial begin
        int frame;

        // Reset from power-up
        $display("power-up, rst_n asserted with no clock edge yet");
        #100 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #300 rst_n = 1'b1;
        $display("rst_n released at %0.1f us", $realtime / 1000.0);
        wait_frame(1);

        // Step through the settings, each changed at another point of the frame
        $display("settings sweep");
        for (int i = 0; i < 12; i++) begin
            change_settings(settings[i][0], settings[i][1], i % 6);
        end

        // Abort frames at every phase
        $display("aborts");
        wait_frame(frames + 1);
        abort_at(2, 3, 0, 3);
        abort_at(RESET_CYCLES, 2, 0, 1);
        abort_at(9, 3, 7, 3);
        abort_at(RESET_CYCLES + window_cycles - 2, 1, 0, 0);
        abort_at(RESET_CYCLES + window_cycles + 2, 4, 7, 2);
        abort_at(RESET_CYCLES + window_cycles + STOP_CYCLES, 2, 0, 2);

        // Pulse rst_n between two edges while valid is high
        wait_frame_cycle(8);
        #299;
        $display("rst_n pulsed for 0.2 us in %s", where());
        rst_n = 1'b0;
        #200 rst_n = 1'b1;
        frame = frames;
        wait_frame(frame + 2);

        // Assert rst_n again before the first frame starts
        wait_frame_cycle(6);
        #299;
        $display("rst_n asserted in %s", where());
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #300 rst_n = 1'b1;
        @(posedge clk);
        #300;
        $display("rst_n asserted again one edge after its release");
        rst_n = 1'b0;
        @(posedge clk);
        #300 rst_n = 1'b1;
        frame = frames;
        wait_frame(frame + 2);
        wait_frame_cycle(VALID_DELAY + 1);

        // Require a reading at the longest and at the shortest setting
        check(readings_long > 0, "no held Vdiff read at tint_sel 7, cap_sel 3");
        check(readings_short > 0, "no held Vdiff read at tint_sel 0, cap_sel 0");
        check(aborts == 10, $sformatf("%0d aborts made, expected 10", aborts));
        $display("%0d frames, %0d held results read, %0d aborts", frames, readings, aborts);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
