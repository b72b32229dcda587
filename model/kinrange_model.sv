// ----------------------------------------------------------------------------
// kinrange_model.sv -- real-number model of the front end
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module kinrange_model #(
    parameter integer SEED = 1
) (
    input  logic       clk_sel,
    input  logic       rst_n,
    output real        hold,
    output logic [3:0] sel,
    output logic [1:0] exp,
    output logic       ovr
);

    // ========================================================================
    // Parameters, loaded by the testbench
    // ========================================================================

    real gain      [0:3];
    real offset    [0:3];
    real tau_ns    [0:3];
    real delay_ns  [0:3];
    real noise_v   [0:3];
    real trip_high [0:3];
    real trip_low  [0:3];
    real low_rail   = 0.3;
    real high_rail  = 3.0;
    real dead_ns    = 0.0;
    real high       = 2.47;
    real low        = 0.53;
    real sha_gain   = 1.0;
    real sha_offset = 0.0;
    real vcm        = 1.5;

    // ========================================================================
    // State
    // ========================================================================

    localparam integer DEPTH = 256;

    real        history_time [0:DEPTH-1];
    real        history      [0:DEPTH-1];
    integer     head = 0;
    real        linear [0:3];
    real        out    [0:3];
    real        leave_rail_at [0:3];
    logic [3:0] railed = '0;
    real        vcm_return = 1.5;
    real        sample [0:3];
    logic [7:0] flags  = '0;
    integer     seed   = SEED;

    initial begin
        for (int i = 0; i < DEPTH; i++) begin
            history_time[i] = -1.0e9;
            history[i]      = 0.0;
        end
        for (int k = 0; k < 4; k++) begin
            linear[k]        = 1.5;
            out[k]           = 1.5;
            leave_rail_at[k] = 0.0;
            sample[k]        = 0.0;
        end
    end

    // ========================================================================
    // Gain channels
    // ========================================================================
    // out_k = vcm + G_k (vin(t - d_k) - vcm_return) + Vos_k, through a
    // first-order lag of time constant tau_k, limited to the rails. The lag
    // is updated exactly for an input that is linear across the step, and
    // the delayed input is interpolated in the stored steps, which the
    // testbench may make long between samples. A stage that has reached a
    // rail stays there until its linear output has been back inside for the
    // dead time.

    function real delayed_input(input real at_ns);
        integer newer;
        integer older;
        integer count;
        begin
            newer = head;
            older = (head - 1 + DEPTH) % DEPTH;
            count = 0;
            while (history_time[older] > at_ns && count < DEPTH - 2) begin
                newer = older;
                older = (older - 1 + DEPTH) % DEPTH;
                count = count + 1;
            end
            if (at_ns >= history_time[newer])
                delayed_input = history[newer];
            else
                delayed_input = history[older] + (history[newer] - history[older])
                              * (at_ns - history_time[older]) / (history_time[newer] - history_time[older]);
        end
    endfunction

    task step(input real vin, input real vin_return, input real step_ns);
        real target_now;
        real target_before;
        real slope;
        real decay;
        begin
            vcm_return         = vin_return;
            head               = (head + 1) % DEPTH;
            history_time[head] = $realtime;
            history[head]      = vin - vin_return;

            for (int k = 0; k < 4; k++) begin
                target_now    = vcm + gain[k] * delayed_input($realtime - delay_ns[k]) + offset[k];
                target_before = vcm + gain[k] * delayed_input($realtime - delay_ns[k] - step_ns) + offset[k];
                slope         = (target_now - target_before) / step_ns;
                decay         = $exp(-step_ns / tau_ns[k]);
                linear[k]     = target_now - tau_ns[k] * slope
                              + (linear[k] - target_before + tau_ns[k] * slope) * decay;

                if (linear[k] > high_rail) linear[k] = high_rail;
                if (linear[k] < low_rail)  linear[k] = low_rail;

                if (linear[k] >= high_rail || linear[k] <= low_rail) begin
                    railed[k]        = 1'b1;
                    leave_rail_at[k] = $realtime + dead_ns;
                end else if (railed[k] && $realtime >= leave_rail_at[k]) begin
                    railed[k] = 1'b0;
                end

                if (!railed[k])
                    out[k] = linear[k];
                else
                    out[k] = (out[k] >= vcm) ? high_rail : low_rail;
            end
        end
    endtask

    // ========================================================================
    // Sampling edge
    // ========================================================================
    // Each Cs takes its channel's output against vcm_return plus a normal
    // draw of the channel's noise. Each comparator reads the live output and
    // flips at its threshold plus its own trip error.

    task take_sample;
        begin
            for (int k = 0; k < 4; k++) begin
                sample[k]    = out[k] - vcm_return + noise_v[k] * $dist_normal(seed, 0, 1000000) / 1.0e6;
                flags[k]     = out[k] > high + trip_high[k];
                flags[k + 4] = out[k] < low + trip_low[k];
            end
        end
    endtask

    task reset_comparators;
        flags = '0;
    endtask

    // ========================================================================
    // Controller and hold
    // ========================================================================
    // The controller is rtl/expctl.sv itself. The S/H holds
    // vcm + G_sh Cs + V_sh of the selected channel.

    expctl controller (
        .rst_n   (rst_n),
        .clk_sel (clk_sel),
        .flags   (flags),
        .sel     (sel),
        .exp     (exp),
        .ovr     (ovr)
    );

    always @(sel or sample[0] or sample[1] or sample[2] or sample[3]) begin
        hold = vcm;
        for (int k = 0; k < 4; k++)
            if (sel[k]) hold = vcm + sha_gain * sample[k] + sha_offset;
    end

endmodule
