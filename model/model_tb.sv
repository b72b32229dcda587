// ----------------------------------------------------------------------------
// model_tb.sv -- records through the real-number model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

    localparam real    PERIOD_NS = 2000.0;
    localparam real    SAMPLE_NS = 1000.0;
    localparam real    READ_NS   = 990.0;
    localparam integer SELECT_NS = 28;
    localparam real    FINE_NS   = 2.0;
    localparam real    COARSE_NS = 40.0;
    localparam real    WINDOW_NS = 120.0;
    localparam real    PI        = 3.14159265358979;

    logic       clk_sel = 1'b0;
    logic       rst_n   = 1'b0;
    real        hold;
    logic [3:0] sel;
    logic [1:0] exp;
    logic       ovr;

    kinrange_model #(.SEED(1)) dut (
        .clk_sel (clk_sel),
        .rst_n   (rst_n),
        .hold    (hold),
        .sel     (sel),
        .exp     (exp),
        .ovr     (ovr)
    );

    // ========================================================================
    // Parameters
    // ========================================================================
    // One line per value: a name, a channel (or -1) and the value.

    function automatic integer open_for_reading(input string path);
        begin
            open_for_reading = $fopen(path, "r");
            if (open_for_reading == 0) begin
                $display("model_tb: cannot open %0s", path);
                $fatal(1);
            end
        end
    endfunction

    task automatic stop_on_line(input string path);
        begin
            $display("model_tb: unreadable line in %0s", path);
            $fatal(1);
        end
    endtask

    task automatic load_parameters(input string path);
        integer file;
        integer channel;
        integer count;
        string  name;
        real    value;
        begin
            file = open_for_reading(path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %d %f\n", name, channel, value);
                if (count != 3) stop_on_line(path);
                if      (name == "gain")       dut.gain[channel]      = value;
                else if (name == "offset")     dut.offset[channel]    = value;
                else if (name == "tau_ns")     dut.tau_ns[channel]    = value;
                else if (name == "delay_ns")   dut.delay_ns[channel]  = value;
                else if (name == "noise_v")    dut.noise_v[channel]   = value;
                else if (name == "trip_high")  dut.trip_high[channel] = value;
                else if (name == "trip_low")   dut.trip_low[channel]  = value;
                else if (name == "low_rail")   dut.low_rail           = value;
                else if (name == "high_rail")  dut.high_rail          = value;
                else if (name == "dead_ns")    dut.dead_ns            = value;
                else if (name == "high")       dut.high               = value;
                else if (name == "low")        dut.low                = value;
                else if (name == "sha_gain")   dut.sha_gain           = value;
                else if (name == "sha_offset") dut.sha_offset         = value;
                else begin
                    $display("model_tb: unknown parameter %0s", name);
                    $fatal(1);
                end
            end
            $fclose(file);
        end
    endtask

    // ========================================================================
    // Input
    // ========================================================================
    // Either a table of vin and vcm_return against time, taken from a
    // transistor run, or a coherent sine around vcm.

    real    table_time   [0:199999];
    real    table_vin    [0:199999];
    real    table_return [0:199999];
    integer table_size = 0;
    integer row = 0;

    real    amplitude;
    real    frequency;
    integer samples;
    integer noise_on;
    string  parameters;
    string  table_path;
    string  out_path;
    integer out_file;

    task automatic load_table(input string path);
        integer file;
        integer count;
        begin
            file = open_for_reading(path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%f %f %f\n", table_time[table_size], table_vin[table_size],
                                table_return[table_size]);
                if (count != 3) stop_on_line(path);
                table_size = table_size + 1;
            end
            $fclose(file);
        end
    endtask

    function real table_value(input real time_ns, input integer column);
        real fraction;
        begin
            while (row < table_size - 2 && table_time[row + 1] <= time_ns) row = row + 1;
            fraction = (time_ns - table_time[row]) / (table_time[row + 1] - table_time[row]);
            if (column == 0)
                table_value = table_vin[row] + fraction * (table_vin[row + 1] - table_vin[row]);
            else
                table_value = table_return[row] + fraction * (table_return[row + 1] - table_return[row]);
        end
    endfunction

    // ========================================================================
    // Time steps and clocks
    // ========================================================================
    // Every step moves the model on with the input at its end. Steps are
    // 2 ns from 120 ns before each sample until clk_sel and 40 ns elsewhere,
    // since a lag of about 11 ns forgets the long steps, by a factor of
    // 1e-4 and more, before the sample. Sample n is taken at 1000 + 2000 n ns, clk_sel rises 28 ns
    // later, and the comparators reset at the rising clk edge.

    real    now_ns;
    real    vin;
    real    vin_return;
    integer phase_ns;

    real step_ns;

    task run_step;
        begin
            now_ns = $realtime;
            if (table_size > 0) begin
                vin        = table_value(now_ns, 0);
                vin_return = table_value(now_ns, 1);
            end else begin
                vin        = 1.5 + amplitude * $sin(2.0 * PI * frequency * now_ns * 1.0e-9);
                vin_return = 1.5;
            end
            dut.step(vin, vin_return, step_ns);

            phase_ns = $rtoi(now_ns + 0.5) % $rtoi(PERIOD_NS);
            if (phase_ns == $rtoi(SAMPLE_NS)) dut.take_sample();
            if (phase_ns == 0) dut.reset_comparators();
            if (phase_ns == $rtoi(SAMPLE_NS) + SELECT_NS) clk_sel = 1'b1;
            if (phase_ns == $rtoi(SAMPLE_NS) + 500) clk_sel = 1'b0;
            if (now_ns >= 300.0) rst_n = 1'b1;
        end
    endtask

    initial begin
        if (!$value$plusargs("parameters=%s", parameters)) begin
            $display("model_tb: no +parameters");
            $fatal(1);
        end
        if (!$value$plusargs("out=%s", out_path)) begin
            $display("model_tb: no +out");
            $fatal(1);
        end
        if (!$value$plusargs("samples=%d", samples)) begin
            $display("model_tb: no +samples");
            $fatal(1);
        end
        if (!$value$plusargs("noise=%d", noise_on)) noise_on = 0;
        load_parameters(parameters);
        if (!noise_on)
            for (int k = 0; k < 4; k++) dut.noise_v[k] = 0.0;

        if ($value$plusargs("table=%s", table_path)) begin
            load_table(table_path);
        end else if (!($value$plusargs("amplitude=%f", amplitude) && $value$plusargs("frequency=%f", frequency))) begin
            $display("model_tb: give +table or +amplitude and +frequency");
            $fatal(1);
        end

        out_file = $fopen(out_path, "w");
        for (int n = 0; n < samples; n++) begin
            while ($realtime < SAMPLE_NS + READ_NS + n * PERIOD_NS - FINE_NS / 2.0) begin
                phase_ns = $rtoi($realtime + 0.5) % $rtoi(PERIOD_NS);
                if (phase_ns >= SAMPLE_NS - WINDOW_NS && phase_ns < SAMPLE_NS + SELECT_NS)
                    step_ns = FINE_NS;
                else if ((phase_ns + COARSE_NS) > SAMPLE_NS - WINDOW_NS && phase_ns < SAMPLE_NS - WINDOW_NS)
                    step_ns = SAMPLE_NS - WINDOW_NS - phase_ns;
                else if (phase_ns < SAMPLE_NS + 500 && phase_ns + COARSE_NS > SAMPLE_NS + 500)
                    step_ns = SAMPLE_NS + 500 - phase_ns;
                else if (phase_ns + COARSE_NS > PERIOD_NS)
                    step_ns = PERIOD_NS - phase_ns;
                else
                    step_ns = COARSE_NS;
                #(step_ns);
                run_step();
            end
            $fdisplay(out_file, "%0d %.9e %0d %0d", n, hold, exp, ovr);
        end
        $fclose(out_file);
        $finish;
    end

endmodule
