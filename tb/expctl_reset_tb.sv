// ----------------------------------------------------------------------------
// expctl_reset_tb.sv -- unknown outputs of the controller after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module expctl_reset_tb;

    logic       rst_n;
    logic       clk_sel;
    logic [7:0] flags;
    logic [3:0] sel;
    logic [1:0] exp;
    logic       ovr;

    logic [6:0] outputs;
    logic [6:0] unknown = '0;
    integer     bit_index;
    integer     unknowns;

    expctl dut (
        .rst_n   (rst_n),
        .clk_sel (clk_sel),
        .flags   (flags),
        .sel     (sel),
        .exp     (exp),
        .ovr     (ovr)
    );

    assign outputs = {sel, exp, ovr};

    // ========================================================================
    // Power-up
    // ========================================================================
    // Every input starts unknown. clk_sel keeps running with unknown flags
    // while rst_n is low, as it does while the comparators come up, and
    // rst_n rises between two edges.

    initial begin
        rst_n   = 1'bx;
        clk_sel = 1'bx;
        flags   = 8'hxx;
        #10 rst_n   = 1'b0;
        #5  clk_sel = 1'b0;
        #60 flags   = 8'h00;
        #13 rst_n   = 1'b1;
        #40 flags   = 8'h13;
        #40 flags   = 8'hff;
        #40 $finish;
    end

    always #10 if (clk_sel !== 1'bx) clk_sel = ~clk_sel;

    // ========================================================================
    // Watch
    // ========================================================================
    // Every output bit is watched from 1 ns after rst_n falls to the end.

    initial begin
        #11;
        forever begin
            #0.5;
            for (bit_index = 0; bit_index < 7; bit_index = bit_index + 1)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                    unknown[bit_index] = 1'b1;
        end
    end

    final begin
        unknowns = 0;
        for (bit_index = 0; bit_index < 7; bit_index = bit_index + 1)
            if (unknown[bit_index])
                unknowns = unknowns + 1;
        $display("reset_unknowns = %0d", unknowns);
    end

endmodule
