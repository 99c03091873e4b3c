// Ligaro controller RTL around the analog macro model, with the stimulus picked by plusargs

`timescale 1ns/1ps

module ligaro_model;

    localparam real CLOCK_NS = 6.25;
    localparam real FRAME_NS = 16.0 * CLOCK_NS;
    localparam real FULL_SCALE_UV = 1.0e6;
    localparam real PI = 3.141592653589793;

    // Tone: 4,013 cycles in 8,192 samples, -1 dBFS
    localparam int  TONE_SAMPLES = 8192;
    localparam int  TONE_CYCLES = 4013;
    localparam real TONE_DBFS = -1.0;

    logic        clk, rst_n, cal_skip;
    logic        sample, cal_reset, comp_en, comp, valid, cal_done;
    logic [10:0] dac_p, dac_n;
    logic [9:0]  data;
    logic signed [31:0] vin_uv;

    ligaro_ctrl ctrl (.*);

    ligaro_afe afe (
        .clk      (clk),
        .sample   (sample),
        .cal_reset(cal_reset),
        .comp_en  (comp_en),
        .dac_p    (dac_p),
        .dac_n    (dac_n),
        .vin_uv   (vin_uv),
        .comp     (comp)
    );

    initial clk = 1'b0;
    always #(CLOCK_NS / 2.0) clk = !clk;

    // Input: a function of time, set on both clock edges
    string mode;
    real   ramp_from_uv, ramp_to_uv, ramp_ns, level_uv, start_ns;

    function automatic real input_uv(input real at_ns);
        real elapsed_ns;
        elapsed_ns = at_ns - start_ns;
        if (mode == "tone")
            return FULL_SCALE_UV * (10.0 ** (TONE_DBFS / 20.0))
                 * $sin(2.0 * PI * TONE_CYCLES * elapsed_ns / (TONE_SAMPLES * FRAME_NS));
        if (mode == "ramp")
            return ramp_from_uv + (ramp_to_uv - ramp_from_uv) * elapsed_ns / ramp_ns;
        return level_uv;
    endfunction

    always @(clk)
        vin_uv = $rtoi(input_uv($realtime));

    // Codes of the next count valid frames, into a file
    task automatic take_codes(input string name, input int count);
        int file, taken;
        file = $fopen(name, "w");
        if (file == 0)
            $fatal(1, "ligaro_model: cannot write %s", name);
        taken = 0;
        while (taken < count) begin
            @(posedge clk);
            if (valid) begin
                $fwrite(file, "%0d\n", data);
                taken++;
            end
        end
        $fclose(file);
    endtask

    task automatic skip_frames(input int count);
        repeat (16 * count) @(posedge clk);
    endtask

    task automatic print_weights();
        for (int i = 0; i < 6; i++)
            $display("stored_w%0d %.4f", i + 2, real'(ctrl.msb_weight[i]) / 32.0);
`ifdef LIGARO_LSB_WEIGHTS
        for (int i = 0; i < 5; i++)
            $display("stored_w%0d %.4f", i + 8, real'(ctrl.lsb_weight[i]) / 32.0);
`endif
    endtask

    // One code for each level, in percent of full scale
    task automatic convert_levels(input string levels);
        int  position, stop;
        real percent;
        position = 0;
        while (position < levels.len()) begin
            stop = position;
            while (stop < levels.len() && levels[stop] != ",")
                stop++;
            if ($sscanf(levels.substr(position, stop - 1), "%f", percent) != 1)
                $fatal(1, "ligaro_model: garbled level in %s", levels);
            mode = "level";
            level_uv = percent / 100.0 * FULL_SCALE_UV;
            skip_frames(3);
            @(posedge valid);
            $display("code %.3f %0d", percent, data);
            position = stop + 1;
        end
    endtask

    initial begin
        string tone_name, ramp_name, levels;
        int    skip, hits, ramp_noise, cycles;

        skip = 0;
        void'($value$plusargs("cal_skip=%d", skip));
        cal_skip = skip != 0;
        mode = "level";
        level_uv = 0.0;
        start_ns = 0.0;

        // Reset, then calibration or the cal_skip start
        rst_n = 1'b1;
        #(2.0 * CLOCK_NS);
        rst_n = 1'b0;
        #(10.0 * CLOCK_NS + 1.0);
        rst_n = 1'b1;
        cycles = 0;
        if (!cal_skip) begin
            while (!cal_done && cycles < 4000) begin
                @(posedge clk);
                cycles++;
            end
            if (cal_done)
                $display("cal_cycles %0d", cycles);
            else
                $display("cal_done never rose within 4000 cycles");
        end
        print_weights();

        while (!valid) begin
            @(posedge clk);
            cycles++;
            if (cycles > 8000)
                $fatal(1, "ligaro_model: no valid code within 8000 cycles");
        end

        if ($value$plusargs("levels=%s", levels))
            convert_levels(levels);

        if ($value$plusargs("tone=%s", tone_name)) begin
            mode = "tone";
            start_ns = $realtime;
            skip_frames(3);
            take_codes(tone_name, TONE_SAMPLES);
        end

        // The ramp runs with every noise source off unless +ramp_noise=1
        if ($value$plusargs("ramp=%s", ramp_name)) begin
            hits = 512;
            void'($value$plusargs("hits=%d", hits));
            ramp_noise = 0;
            void'($value$plusargs("ramp_noise=%d", ramp_noise));
            if (ramp_noise == 0)
                afe.noise_on = 1'b0;
            ramp_from_uv = -1.01 * FULL_SCALE_UV;
            ramp_to_uv = 1.01 * FULL_SCALE_UV;
            ramp_ns = 1.01 * 1024.0 * hits * FRAME_NS;
            mode = "ramp";
            start_ns = $realtime;
            take_codes(ramp_name, $rtoi(ramp_ns / FRAME_NS) - 1);
        end

        $display("ligaro_model: done at %.0f ns", $realtime);
        $finish;
    end

endmodule
