// Self-checking Icarus bench of the controller around the analog macro model

`timescale 1ns / 1ps

module ctrl_tb;

    localparam realtime PERIOD = 6.25ns;
    localparam int      FRAME_CYCLES = 16;
    localparam int      BIAS_START_CYCLES = 448;
    localparam int      CAL_SHOTS = 128;
    localparam int      CAL_CYCLE_LIMIT = 2500;
    localparam real     LSB_UV = 1953.125;
    localparam real     FULL_SCALE_LSB = 512.0;
    localparam real     WEIGHT_TOLERANCE = 0.2;
    localparam int      DRAWS = 8;
    localparam string   CASES = "tests/cases";

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               cal_skip = 1'b0;
    logic               comp;
    logic               sample, cal_reset, comp_en, valid, cal_done;
    logic [10:0]        dac_p, dac_n;
    logic [9:0]         data;
    logic signed [31:0] vin_uv = 0;

    ligaro_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .cal_skip (cal_skip),
        .comp     (comp),
        .sample   (sample),
        .cal_reset(cal_reset),
        .comp_en  (comp_en),
        .dac_p    (dac_p),
        .dac_n    (dac_n),
        .data     (data),
        .valid    (valid),
        .cal_done (cal_done)
    );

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

    always #(PERIOD / 2) clk = !clk;

    // Results
    int passed = 0;
    int failed = 0;
    string case_name = "start";

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.3f ns (%s): %s", $realtime, case_name, what);
        end
    endtask

    // Model parameters for each case. The model reads its file once at time 0, so later cases
    // load theirs through its own reader, and the noise is switched and seeded the same way.
    task automatic load_case(input string name, input string file, input bit noise, input int seed);
        case_name = name;
        afe.read_parameters({CASES, "/", file});
        afe.noise_on = noise;
        afe.random_state = 64'h9E3779B97F4A7C15 ^ (64'(seed) * 64'hBF58476D1CE4E5B9);
    endtask

    // Calibration averages the two sides, so the stored weights follow their mean
    function automatic real true_weight(input int index);
        real total = 0.0;
        for (int i = 0; i < 11; i++)
            total += afe.weight_p[i] + afe.weight_n[i];
        return (afe.weight_p[index] + afe.weight_n[index]) * 511.5 / total;
    endfunction

    function automatic real stored_weight(input int index);
        return index < 6 ? dut.msb_weight[index] / 32.0 : dut.lsb_weight[index - 6] / 32.0;
    endfunction

    function automatic real offset_lsb();
        return afe.offset_uv / (afe.attenuation * LSB_UV);
    endfunction

    // Input, in LSB at the converter's input; a new one is taken at the start of each track
    real inputs [$];
    real input_lsb = 0.0;

    function automatic int microvolts(input real x);
        return $rtoi(x * LSB_UV + (x < 0.0 ? -0.5 : 0.5));
    endfunction

    always @(posedge sample) begin
        if (inputs.size() > 0)
            input_lsb = inputs.pop_front();
        vin_uv = microvolts(input_lsb);
    end

    // Calibration rules: sample low while cal_reset is high, cal_reset high for two cycles or
    // more, and the first DAC move after it falls (the flip) at least half a cycle later
    realtime cal_reset_rise = -1.0, cal_reset_fall = -1.0;
    bit      flip_pending = 1'b0;
    int      flips = 0;

    int      cal_resets = 0;

    always @(posedge cal_reset) begin
        cal_reset_rise = $realtime;
        cal_resets++;
        check(!sample, "sample low while cal_reset is high");
        check(!comp_en, "no comparison while the top plates are reset");
    end

    always @(negedge cal_reset) if (rst_n) begin
        cal_reset_fall = $realtime;
        check($realtime - cal_reset_rise >= 2 * PERIOD, "cal_reset high for at least 2 cycles");
        flip_pending = 1'b1;
    end

    always @(posedge sample) check(!cal_reset, "sample stays low while cal_reset is high");

    always @(dac_p or dac_n) if (flip_pending && rst_n) begin
        flip_pending = 1'b0;
        flips++;
        check($realtime - cal_reset_fall >= PERIOD / 2,
              $sformatf("flip %0.3f ns after cal_reset fell, at least half a cycle", $realtime - cal_reset_fall));
    end

    // Frame checks while converting
    bit      checking = 1'b0;
    bit      exact_codes = 1'b0;
    int      frame_cycle = -1;
    realtime sample_rise = -1.0, sample_fall = -1.0, comp_en_rise = -1.0;
    realtime last_posedge = -1.0, last_negedge = -1.0, valid_rise = -1.0;
    real     expected_input [$];
    realtime expected_time [$];
    int      expected_estimate [$];
    int      decisions_this_frame = 0;
    int      codes_checked = 0;

    always @(posedge clk) last_posedge = $realtime;
    always @(negedge clk) last_negedge = $realtime;

    always @(posedge clk) begin
        if (frame_cycle >= 0)
            frame_cycle++;
        if (comp_en && checking)
            decisions_this_frame++;
    end

    always @(posedge sample) if (checking) begin
        check(clk && last_posedge == $realtime, "sample rises with the clock");
        if (sample_rise >= 0.0)
            check($realtime - sample_rise == FRAME_CYCLES * PERIOD, "a frame is 16 cycles");
        sample_rise = $realtime;
        frame_cycle = 0;
    end

    always @(negedge sample) if (checking) begin
        check(!clk && last_negedge == $realtime, "sample falls with the clock");
        if (sample_rise >= 0.0)
            check($realtime - sample_rise == 3.5 * PERIOD, "track lasts 3.5 cycles");
        check(dac_p == '0 && dac_n == '0, "DAC bits cleared during track");
        sample_fall = $realtime;
        expected_input.push_back(input_lsb);
        expected_time.push_back($realtime);
    end

    always @(posedge comp_en) if (checking) begin
        comp_en_rise = $realtime;
        decisions_this_frame = 0;
        #0.001 check(sample_fall == comp_en_rise, "comp_en rises as sample falls");
    end

    // The estimate in 1/32 LSB from the twelve decisions and the weights in use
    int frame_estimate = 0;
    int frame_decision = 0;
    bit compared = 1'b0;

    always @(posedge clk) compared = comp_en;

    always @(negedge clk) if (checking && compared) begin
        int weight;
        weight = frame_decision < 6 ? dut.msb_weight[frame_decision]
               : frame_decision < 11 ? dut.lsb_weight[frame_decision - 6] : 8;
        frame_estimate += comp ? -weight : weight;
        frame_decision++;
    end

    always @(negedge comp_en) if (checking) begin
        check($realtime - comp_en_rise == 12 * PERIOD, "comp_en lasts 12 cycles");
        check(!clk, "comp_en falls with the clock low");
        check(decisions_this_frame == 12, "twelve comparisons a frame");
        check(frame_decision == 12, "twelve decisions read a frame");
        expected_estimate.push_back(frame_estimate);
        frame_estimate = 0;
        frame_decision = 0;
    end

    // Monotonic switching: after decision k, bits 0..k-1 set, each on the side the comparator chose
    always @(negedge clk) if (checking && frame_cycle >= 0) begin
        #0.01;
        check(!(sample && comp_en), "comp_en low while tracking");
        check((dac_p & dac_n) == '0, "never both switches of one capacitor");
        if (frame_cycle >= 4 && frame_cycle <= 14) begin
            int k;
            k = frame_cycle - 3;
            check((dac_p | dac_n) == 11'((1 << k) - 1), "one more capacitor switched");
            check(dac_p[k - 1] == comp && dac_n[k - 1] == !comp, "switched on the higher side");
        end
    end

    function automatic int ideal_code(input real x);
        int code = $floor(FULL_SCALE_LSB + x);
        if (code < 0) return 0;
        if (code > 1023) return 1023;
        return code;
    endfunction

    // Codes, one frame late, in the middle of each valid pulse. With nominal weights, no offset
    // and no noise they are exact; otherwise within a code of the ideal one for the input plus
    // the comparator offset, which calibration leaves in place. Inputs beyond 99.9 % of full
    // scale must reach the end codes.
    always @(posedge valid) if (checking) begin
        if (valid_rise >= 0.0)
            check($realtime - valid_rise == FRAME_CYCLES * PERIOD, "one valid pulse a frame");
        valid_rise = $realtime;
        #(PERIOD / 2);
        check(valid, "valid lasts a cycle");
        if (expected_input.size() == 0) begin
            check(1'b0, "valid with no frame converted");
        end else begin
            real     x;
            realtime sampled;
            int      ideal;
            x = expected_input.pop_front();
            sampled = expected_time.pop_front();
            check(valid_rise - sampled == 16.5 * PERIOD, "code 16.5 cycles after its sampling instant");
            if (exact_codes) begin
                ideal = ideal_code(x);
                check(data == ideal, $sformatf("input %0.3f LSB: code %0d, expected %0d", x, data, ideal));
            end else begin
                ideal = ideal_code(x + offset_lsb());
                check(int'(data) >= ideal - 1 && int'(data) <= ideal + 1,
                      $sformatf("input %0.3f LSB: code %0d, expected %0d within a code", x, data, ideal));
            end
            if (x >= 0.999 * FULL_SCALE_LSB)
                check(data == 1023, $sformatf("input %0.3f LSB: code %0d, expected 1023", x, data));
            if (x <= -0.999 * FULL_SCALE_LSB)
                check(data == 0, $sformatf("input %0.3f LSB: code %0d, expected 0", x, data));
            if (expected_estimate.size() > 0)
                check(dut.estimate == expected_estimate.pop_front(), "estimate from the twelve decisions");
            codes_checked++;
        end
        #(PERIOD / 2 + 0.1);
        check(!valid, "valid ends after one cycle");
    end

    // No output unknown once reset has been applied, checked on every clock edge. Each signal is
    // tested alone, because Icarus misreads $isunknown of a concatenation holding a 1-bit logic.
    logic [36:0] unknown_seen = '0;
    bit          watch_unknown = 1'b0;

    always @(clk) if (watch_unknown) begin
        logic [36:0] outputs;
        outputs = {sample, cal_reset, comp_en, dac_p, dac_n, data, valid, cal_done};
        for (int i = 0; i < 37; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_seen[i] = 1'b1;
    end

    // Bookkeeping between cases
    task automatic stop_checking();
        checking = 1'b0;
        inputs.delete();
        expected_input.delete();
        expected_time.delete();
        expected_estimate.delete();
        frame_estimate = 0;
        frame_decision = 0;
        sample_rise = -1.0;
        sample_fall = -1.0;
        valid_rise = -1.0;
        frame_cycle = -1;
    endtask

    task automatic reset_dut();
        stop_checking();
        rst_n = 1'b0;
        flip_pending = 1'b0;
        cal_resets = 0;
        #0.1;
        check(sample && !cal_reset && !comp_en && dac_p == '0 && dac_n == '0 && !valid && data == '0 && !cal_done,
              "reset acts at once");
        repeat (3) @(posedge clk);
    endtask

    // Release reset a quarter cycle after a falling edge and count rising edges until cal_done
    int cal_cycles = -1;

    task automatic calibrate(output int cycles);
        realtime released;
        cycles = 0;
        flips = 0;
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        released = $realtime;
        fork
            begin : counter
                forever @(posedge clk) cycles++;
            end
            begin : first_reset
                @(posedge cal_reset);
                check($realtime - released >= BIAS_START_CYCLES * PERIOD,
                      $sformatf("first top-plate reset %0.1f ns after reset release, after the bias wait", $realtime - released));
                forever @(posedge clk);
            end
            wait (cal_done);
            begin : limit
                repeat (CAL_CYCLE_LIMIT) @(posedge clk);
            end
        join_any
        disable counter;
        disable first_reset;
        disable limit;
        check(cal_done, $sformatf("cal_done within %0d cycles", CAL_CYCLE_LIMIT));
        check(flips == CAL_SHOTS, $sformatf("%0d flips, expected %0d", flips, CAL_SHOTS));
        if (cal_cycles < 0)
            cal_cycles = cycles;
        check(cycles == cal_cycles, $sformatf("calibration took %0d cycles, %0d before", cycles, cal_cycles));
    endtask

    // Stored weights against the model's, both scaled to add up to 511.5 LSB
    real square_sum [11];
    real largest_error = 0.0;
    int  draws_seen = 0;

    task automatic check_weights(input real tolerance, input bit record);
        for (int i = 0; i < 11; i++) begin
            real error;
            error = stored_weight(i) - true_weight(i);
            check(error <= tolerance && error >= -tolerance,
                  $sformatf("W%0d stored %0.4f, true %0.4f, off by more than %0.4f LSB", i + 2, stored_weight(i),
                            true_weight(i), tolerance));
            if (record) begin
                square_sum[i] += error * error;
                if (error > largest_error || -error > largest_error)
                    largest_error = error < 0.0 ? -error : error;
            end
        end
        if (record)
            draws_seen++;
    endtask

    // Converted frames, with the noise off. Called as cal_done rises, before the first sampling instant.
    real values [$];
    int  codes_before;

    task automatic convert(input bit exact);
        afe.noise_on = 1'b0;
        exact_codes = exact;
        inputs = values;
        input_lsb = inputs.pop_front();
        vin_uv = microvolts(input_lsb);
        codes_before = codes_checked;
        checking = 1'b1;
        wait_frames(values.size() + 3);
        check(codes_checked - codes_before >= values.size(),
              $sformatf("%0d codes checked for %0d inputs", codes_checked - codes_before, values.size()));
        stop_checking();
    endtask

    task automatic wait_frames(input int frames);
        repeat (frames * FRAME_CYCLES) @(posedge clk);
    endtask

    task automatic spread(input int count, input int seed);
        int state;
        state = seed;
        for (int i = 0; i < count; i++)
            values.push_back(($unsigned($random(state)) % 1022000) / 1000.0 - 511.0 + 0.0005);
    endtask

    task automatic finish_bench();
        $display("weight errors over %0d draws (LSB rms, stored against the model, W2 to W12):", draws_seen);
        for (int i = 0; i < 11; i++)
            $write(" %0.4f", $sqrt(square_sum[i] / (draws_seen > 0 ? draws_seen : 1)));
        $write("\n");
        $display("largest weight error over the draws: %0.4f LSB", largest_error);
        $display("codes checked = %0d", codes_checked);
        $display("cal_cycles = %0d", cal_cycles);
        $display("reset_unknown_outputs = %0d", $countones(unknown_seen));
        $display("failures = %0d", failed);
        $display("ctrl: %0d passed, %0d failed", passed, failed);
        $finish(0);
    endtask

    initial begin
        int count, limit;
        count = DRAWS;
        void'($value$plusargs("draw_count=%d", count));
        limit = 80000 + 3000 * count;
        repeat (limit) @(posedge clk);

        // A bench that cannot finish is a run that failed, not a figure
        check(1'b0, $sformatf("bench ended within %0d cycles", limit));
        $finish_and_return(1);
    end

    int  cycles;
    int  draw_count = DRAWS;
    string draw_folder = CASES;
    string vcd_file;

    initial begin
        void'($value$plusargs("draw_count=%d", draw_count));
        void'($value$plusargs("draw_folder=%s", draw_folder));
        for (int i = 0; i < 11; i++)
            square_sum[i] = 0.0;

        // Reset acts from the first rising edge, and the comparator stays dead for 2 us
        load_case("dead comparator", "ctrl_dead_comparator.txt", 1'b1, 1);
        @(posedge clk);
        #0.1 watch_unknown = 1'b1;
        repeat (2) @(posedge clk);
        calibrate(cycles);
        check_weights(WEIGHT_TOLERANCE, 1'b0);
        values.delete();
        values.push_back(-300.25);
        values.push_back(-0.3);
        values.push_back(0.3);
        values.push_back(200.75);
        values.push_back(450.1);
        spread(8, 1);
        convert(1'b0);

        // Mismatch draws with offsets of both signs
        for (int draw = 1; draw <= draw_count; draw++) begin
            string file;
            file = $sformatf("%s/ctrl_draw_%0d.txt", draw_folder, draw);
            case_name = $sformatf("draw %0d", draw);
            afe.read_parameters(file);
            afe.noise_on = 1'b1;
            afe.random_state = 64'h9E3779B97F4A7C15 ^ (64'(draw + 100) * 64'hBF58476D1CE4E5B9);
            reset_dut();
            calibrate(cycles);
            check_weights(WEIGHT_TOLERANCE, 1'b1);
            if (draw <= 2) begin
                values.delete();
                values.push_back(-400.5);
                values.push_back(-20.25);
                values.push_back(35.75);
                values.push_back(310.5);
                spread(4, draw);
                convert(1'b0);
            end
        end

        // Offsets of 7.9 LSB of either sign at the input, inside the windows of 11.75 LSB
        load_case("offset +10.5 mV", "ctrl_offset_plus.txt", 1'b1, 8);
        reset_dut();
        calibrate(cycles);
        check_weights(WEIGHT_TOLERANCE, 1'b0);
        load_case("offset -10.5 mV", "ctrl_offset_minus.txt", 1'b1, 9);
        reset_dut();
        calibrate(cycles);
        check_weights(WEIGHT_TOLERANCE, 1'b0);

        // No noise, every residue 0.25 LSB from a threshold: the weights come out exact
        load_case("residues off the thresholds", "ctrl_threshold.txt", 1'b0, 2);
        reset_dut();
        calibrate(cycles);
        check_weights(0.0, 1'b0);

        // Reset in the middle of the calibration, then a whole calibration again
        load_case("reset during calibration", "ctrl_draw_3.txt", 1'b1, 3);
        reset_dut();
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (BIAS_START_CYCLES + 700) @(posedge clk);
        #1 check(!cal_done && !sample, "still calibrating");
        reset_dut();
        calibrate(cycles);
        check_weights(WEIGHT_TOLERANCE, 1'b0);

        // LSB segment 5 % light and no offset: after scaling, 99.9 % of full scale reaches both end codes
        load_case("full scale", "ctrl_full_scale.txt", 1'b1, 4);
        reset_dut();
        calibrate(cycles);
        check_weights(WEIGHT_TOLERANCE, 1'b0);
        values.delete();
        values.push_back(-511.49);
        values.push_back(511.49);
        values.push_back(-511.5);
        values.push_back(511.5);
        values.push_back(-512.0);
        values.push_back(512.0);
        values.push_back(-530.0);
        values.push_back(530.0);
        values.push_back(-0.2);
        values.push_back(0.2);
        convert(1'b0);

        // Calibration skipped: nominal weights, exact codes, as the transistor benches run it
        load_case("cal_skip", "ctrl_nominal.txt", 1'b0, 5);
        reset_dut();
        cal_skip = 1'b1;
        values.delete();
        values.push_back(-512.0);
        values.push_back(511.99);
        values.push_back(512.0);
        values.push_back(-511.99);
        values.push_back(-530.0);
        values.push_back(530.0);
        values.push_back(0.01);
        values.push_back(-0.01);
        for (int k = -511; k <= 511; k += 7) begin
            values.push_back(k - 0.02);
            values.push_back(k + 0.02);
        end
        spread(200, 7);
        exact_codes = 1'b1;
        inputs = values;
        input_lsb = inputs.pop_front();
        vin_uv = microvolts(input_lsb);
        codes_before = codes_checked;
        checking = 1'b1;
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        cycles = 0;
        fork
            begin : skip_counter
                forever @(posedge clk) cycles++;
            end
            @(negedge sample);
        join_any
        disable skip_counter;
        check(cycles == 6, $sformatf("first sampling instant %0d edges after reset with cal_skip, expected 6", cycles));
        wait_frames(values.size() + 2);
        check(codes_checked - codes_before >= values.size(),
              $sformatf("%0d codes checked for %0d inputs", codes_checked - codes_before, values.size()));
        check(!cal_done, "cal_done low with cal_skip");
        check(cal_resets == 0, "no top-plate reset with cal_skip");
        for (int i = 0; i < 11; i++)
            check(stored_weight(i) == (afe.weight_p[i] + afe.weight_n[i]) / 2.0,
                  $sformatf("nominal W%0d with cal_skip", i + 2));

        // Reset in the middle of a decision
        @(posedge comp_en);
        repeat (5) @(posedge clk);
        #1 reset_dut();
        cal_skip = 1'b0;

        // Activity for the power estimate: conversions after a calibration, dumped on request
        load_case("activity", "ctrl_draw_1.txt", 1'b1, 6);
        reset_dut();
        calibrate(cycles);
        if ($value$plusargs("vcd=%s", vcd_file)) begin
            $dumpfile(vcd_file);
            $dumpvars(0, ctrl_tb.dut);
            // Icarus leaves unpacked arrays out of a scope's dump, so the stored weights are named
            $dumpvars(0, ctrl_tb.dut.msb_weight[0], ctrl_tb.dut.msb_weight[1], ctrl_tb.dut.msb_weight[2],
                      ctrl_tb.dut.msb_weight[3], ctrl_tb.dut.msb_weight[4], ctrl_tb.dut.msb_weight[5]);
            $dumpvars(0, ctrl_tb.dut.lsb_weight[0], ctrl_tb.dut.lsb_weight[1], ctrl_tb.dut.lsb_weight[2],
                      ctrl_tb.dut.lsb_weight[3], ctrl_tb.dut.lsb_weight[4]);
        end
        values.delete();
        for (int i = 0; i < 12; i++)
            values.push_back(490.0 * $sin(6.283185307179586 * 0.3127 * i));
        convert(1'b0);

        finish_bench();
    end

endmodule
