// ----------------------------------------------------------------------------
// expctl.sv -- exponent controller, channel select and exponent
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module expctl (
    input  logic       rst_n,
    input  logic       clk_sel,
    input  logic [7:0] flags,
    output logic [3:0] sel,
    output logic [1:0] exp,
    output logic       ovr
);

    // ========================================================================
    // Flag registers
    // ========================================================================

    logic [7:0] captured;
    logic       valid;

    always_ff @(posedge clk_sel or negedge rst_n) begin
        if (!rst_n) begin
            captured <= '0;
            valid    <= 1'b0;
        end else begin
            captured <= flags;
            valid    <= 1'b1;
        end
    end

    // ========================================================================
    // Decode
    // ========================================================================
    // Everything below comes from the registers alone, so sel, exp and ovr
    // always describe one sample. Plain gates let an unknown flag reach the
    // outputs as an unknown.

    logic [3:0] flagged;

    assign flagged = captured[3:0] | captured[7:4];

    // From reset until the first clk_sel the gain-1 capacitor is flipped, so
    // the S/H stays in closed loop and holds an in-range sample, and the
    // outputs read exp = 3 with ovr = 1. The converter discards that sample
    // as it discards any input beyond full scale.
    assign sel[3] = ~valid | flagged[3] | flagged[2];
    assign sel[2] =  valid & ~(flagged[3] | flagged[2]) & flagged[1];
    assign sel[1] =  valid & ~(flagged[3] | flagged[2] | flagged[1]) & flagged[0];
    assign sel[0] =  valid & ~(flagged[3] | flagged[2] | flagged[1] | flagged[0]);

    assign exp[1] = sel[3] | sel[2];
    assign exp[0] = sel[3] | sel[1];
    assign ovr    = ~valid | flagged[3];

endmodule
