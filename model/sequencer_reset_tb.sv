`timescale 1ns/1ps

// Mitlux sequencer reset test

module sequencer_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] tint_sel;
    logic [1:0] cap_sel;
    wire        reset, integrate, track, valid;
    wire  [3:1] en;

    int checks = 0;
    int unknown_outputs = 0;

    sequencer logic_part (
        .clk(clk), .rst_n(rst_n), .tint_sel(tint_sel), .cap_sel(cap_sel),
        .reset(reset), .integrate(integrate), .track(track), .en(en), .valid(valid)
    );

    // Count every output bit that is x or z
    // Each bit is copied out first, because Icarus reads $isunknown of a bit select with
    // a computed index as 1 whatever the bit holds.
    task automatic inspect(input string stage);
        logic [6:0] outputs;
        logic value;
        string names[7] = '{"reset", "integrate", "track", "valid", "en[3]", "en[2]", "en[1]"};
        outputs = {reset, integrate, track, valid, en};
        for (int i = 0; i < 7; i++) begin
            checks++;
            value = outputs[6 - i];
            if ($isunknown(value)) begin
                unknown_outputs++;
                $display("unknown at %0.3f us, %s: %s is %b", $realtime / 1000.0, stage, names[i], value);
            end
        end
    endtask

    task automatic clock_cycles(input int cycles, input string stage);
        for (int i = 1; i <= cycles; i++) begin
            #500 clk = 1'b1;
            #250 inspect($sformatf("%s, %0d edges", stage, i));
            #250 clk = 1'b0;
        end
    endtask

    initial begin
        // Assert rst_n from power-up, with the settings still unknown and no clock
        $display("power-up, settings unknown, clock stopped");
        #100 rst_n = 1'b0;
        #1 inspect("rst_n just fallen, no clock edge");
        #99 inspect("rst_n low, no clock edge");

        // Clock with rst_n low
        $display("clocking with rst_n low");
        clock_cycles(5, "rst_n low");

        // Release with known settings and run two frames of 16 us
        tint_sel = 3'd0;
        cap_sel = 2'd2;
        #300 rst_n = 1'b1;
        $display("rst_n released at %0.1f us", $realtime / 1000.0);
        inspect("rst_n just released");
        #200;
        clock_cycles(64, "after release");

        // Assert rst_n in the middle of a frame, clock stopped, then release again
        #100 rst_n = 1'b0;
        $display("rst_n asserted in the middle of a frame at %0.1f us", $realtime / 1000.0);
        #1 inspect("rst_n fallen mid-frame, no clock edge");
        #199;
        clock_cycles(3, "rst_n low mid-frame");
        #300 rst_n = 1'b1;
        #200;
        clock_cycles(30, "after the second release");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
