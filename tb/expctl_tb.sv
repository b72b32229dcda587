// ----------------------------------------------------------------------------
// expctl_tb.sv -- self-checking testbench of the exponent controller
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module expctl_tb;

    logic       rst_n;
    logic       clk_sel;
    logic [7:0] flags;
    logic [3:0] sel;
    logic [1:0] exp;
    logic       ovr;

    integer failures = 0;
    integer checks   = 0;

    expctl dut (
        .rst_n   (rst_n),
        .clk_sel (clk_sel),
        .flags   (flags),
        .sel     (sel),
        .exp     (exp),
        .ovr     (ovr)
    );

    // ========================================================================
    // Reference selection rule
    // ========================================================================
    // Channel k has gain 8 / 2^k. flags[k] marks its output above the high
    // threshold and flags[k + 4] below the low one. The highest-gain channel
    // in range is the one after the highest flagged channel, and gain 1 is
    // taken when it or gain 2 overranges. ovr marks an overranged gain 1.

    function automatic [6:0] expected_outputs(input [7:0] pattern, input logic valid);
        logic [3:0] flagged;
        integer     channel;
        integer     k;
        begin
            flagged = pattern[3:0] | pattern[7:4];
            channel = 0;
            for (k = 0; k < 4; k = k + 1)
                if (flagged[k])
                    channel = (k == 3) ? 3 : k + 1;
            if (!valid)
                expected_outputs = {4'b1000, 2'd3, 1'b1};
            else
                expected_outputs = {4'b0001 << channel, channel[1:0], flagged[3]};
        end
    endfunction

    task automatic check(input [6:0] expected, input [255:0] what);
        begin
            checks = checks + 1;
            if ({sel, exp, ovr} !== expected) begin
                failures = failures + 1;
                $display("FAIL %0s at %0t ns: sel=%b exp=%b ovr=%b, expected sel=%b exp=%b ovr=%b",
                         what, $time, sel, exp, ovr, expected[6:3], expected[2:1], expected[0]);
            end
        end
    endtask

    // ========================================================================
    // Register edge
    // ========================================================================
    // clk_sel rises 25 ns into hold. The flags are set in track and stay
    // until the comparators reset, well after the edge.

    task automatic register_edge;
        begin
            #10 clk_sel = 1'b1;
            #10 clk_sel = 1'b0;
        end
    endtask

    integer pattern;
    integer other;
    logic [7:0] held_flags;

    initial begin
        rst_n   = 1'b0;
        clk_sel = 1'b0;
        flags   = 8'hxx;

        // ====================================================================
        // Reset and the time before the first edge
        // ====================================================================

        #5 check(expected_outputs(8'h00, 1'b0), "in reset, flags unknown");
        flags = 8'h00;
        #5 rst_n = 1'b1;
        #5 check(expected_outputs(8'h00, 1'b0), "after reset, before the first edge");

        // ====================================================================
        // Every flag pattern
        // ====================================================================

        for (pattern = 0; pattern < 256; pattern = pattern + 1) begin
            flags = pattern[7:0];
            register_edge;
            check(expected_outputs(pattern[7:0], 1'b1), "flag pattern");
        end

        // ====================================================================
        // Flags that change at the register edge
        // ====================================================================
        // The new flags arrive in the same time step as the rising edge, so
        // the register must keep the ones set before it. The next edge then
        // takes the new ones.

        for (pattern = 0; pattern < 256; pattern = pattern + 17) begin
            for (other = 0; other < 256; other = other + 51) begin
                held_flags = pattern[7:0];
                flags  = held_flags;
                #10;
                clk_sel  = 1'b1;
                flags   <= other[7:0];
                #1 check(expected_outputs(held_flags, 1'b1), "flag changed at the edge");
                #9 clk_sel = 1'b0;
                register_edge;
                check(expected_outputs(other[7:0], 1'b1), "edge after the change");
            end
        end

        // ====================================================================
        // Reset in the middle of a period
        // ====================================================================
        // rst_n falls between edges. The outputs must take the reset state at
        // once and keep it until the first edge after rst_n rises.

        flags = 8'h01;
        register_edge;
        check(expected_outputs(8'h01, 1'b1), "before the mid-period reset");
        #3 rst_n = 1'b0;
        #1 check(expected_outputs(8'h00, 1'b0), "reset asserted mid-period");
        flags = 8'h00;
        register_edge;
        check(expected_outputs(8'h00, 1'b0), "edge while in reset");
        #4 rst_n = 1'b1;
        #1 check(expected_outputs(8'h00, 1'b0), "reset released mid-period");
        register_edge;
        check(expected_outputs(8'h00, 1'b1), "first edge after reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
