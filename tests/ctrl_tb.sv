// Self-checking Icarus bench of the controller around an ideal converter

`timescale 1ns / 1ps

module ctrl_tb;

    localparam realtime PERIOD = 6.25ns;
    localparam int      FRAME_CYCLES = 16;
    localparam int      BIAS_START_CYCLES = 336;
    localparam real     FULL_SCALE_LSB = 512.0;
    localparam int      MAX_REPORTS = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        cal_skip = 1'b1;
    logic        comp = 1'b0;
    logic        sample, cal_reset, comp_en, valid, cal_done;
    logic [10:0] dac_p, dac_n;
    logic [9:0]  data;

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

    always #(PERIOD / 2) clk = !clk;

    // Results
    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            if (failed <= MAX_REPORTS)
                $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // Ideal converter: input in LSB, held at the falling edge of sample
    real input_lsb = 0.0;
    real held_lsb = 0.0;
    real comp_delay = 0.5;

    // Capacitor weights in LSB, W2..W12
    function automatic real weight(input int index);
        case (index)
            0: return 240.0;
            1: return 120.0;
            2: return 70.0;
            3: return 40.0;
            4: return 20.0;
            5: return 10.0;
            6: return 5.0;
            7: return 3.0;
            8: return 2.0;
            9: return 1.0;
            default: return 0.5;
        endcase
    endfunction

    // Top plate p minus top plate n, in LSB at the input
    function automatic real top_difference(input real held, input logic [10:0] p, input logic [10:0] n);
        real difference = -held;
        for (int i = 0; i < 11; i++)
            difference += (n[i] ? weight(i) : 0.0) - (p[i] ? weight(i) : 0.0);
        return difference;
    endfunction

    // The comparator resolves some time into the high phase and holds through the low phase
    int decision_count = 0;
    real estimate_lsb = 0.0;

    always @(posedge clk) begin
        if (comp_en) begin
            real difference;
            difference = top_difference(held_lsb, dac_p, dac_n);
            #(comp_delay) comp = difference > 0.0;
            estimate_lsb += (comp ? -1.0 : 1.0) * (decision_count < 11 ? weight(decision_count) : 0.25);
            decision_count++;
        end
    end

    function automatic int expected_code(input real x);
        int code = $floor(FULL_SCALE_LSB + x);
        if (code < 0) return 0;
        if (code > 1023) return 1023;
        return code;
    endfunction

    // Inputs: both full-scale ends and beyond, points just either side of code transitions, random points
    real inputs [$];
    int  next_input = 0;

    initial begin : input_list
        int seed;
        seed = 1;
        inputs.push_back(-512.0);
        inputs.push_back(511.99);
        inputs.push_back(512.0);
        inputs.push_back(-511.99);
        inputs.push_back(-530.0);
        inputs.push_back(530.0);
        inputs.push_back(0.01);
        inputs.push_back(-0.01);
        for (int k = -511; k <= 511; k += 7) begin
            inputs.push_back(k - 0.02);
            inputs.push_back(k + 0.02);
        end
        for (int i = 0; i < 200; i++)
            inputs.push_back(($unsigned($random(seed)) % 1024000) / 1000.0 - 512.0 + 0.0005);
    end

    // Frame bookkeeping
    int      frame_cycle = -1;
    realtime sample_rise = -1.0, sample_fall = -1.0, comp_en_rise = -1.0;
    realtime last_posedge = -1.0, last_negedge = -1.0, valid_rise = -1.0;
    int      expected [$];
    realtime expected_time [$];
    real     expected_estimate [$];
    int      decisions_this_frame = 0;
    int      codes_checked = 0;
    bit      checking = 1'b0;

    always @(posedge clk) last_posedge = $realtime;
    always @(negedge clk) last_negedge = $realtime;

    always @(posedge clk) begin
        if (frame_cycle >= 0)
            frame_cycle++;
        if (comp_en)
            decisions_this_frame++;
    end

    always @(posedge sample) if (checking) begin
        check(clk && last_posedge == $realtime, "sample rises with the clock");
        if (sample_rise >= 0.0)
            check($realtime - sample_rise == FRAME_CYCLES * PERIOD, "a frame is 16 cycles");
        sample_rise = $realtime;
        frame_cycle = 0;
    end

    always @(negedge sample) begin
        if (checking) begin
            check(!clk && last_negedge == $realtime, "sample falls with the clock");
            if (sample_rise >= 0.0)
                check($realtime - sample_rise == 3.5 * PERIOD, "track lasts 3.5 cycles");
            check(dac_p == '0 && dac_n == '0, "DAC bits cleared during track");
            sample_fall = $realtime;
            expected.push_back(expected_code(input_lsb));
            expected_time.push_back($realtime);
        end
        held_lsb = input_lsb;
        if (next_input < inputs.size()) begin
            input_lsb = inputs[next_input];
            next_input++;
        end
        comp_delay = 0.2 + ($urandom % 28) / 10.0;
    end

    always @(posedge comp_en) begin
        decision_count = 0;
        estimate_lsb = 0.0;
    end

    always @(posedge comp_en) if (checking) begin
        comp_en_rise = $realtime;
        decisions_this_frame = 0;
        #0.001 check(sample_fall == comp_en_rise, "comp_en rises as sample falls");
    end

    always @(negedge comp_en) if (checking) begin
        check($realtime - comp_en_rise == 12 * PERIOD, "comp_en lasts 12 cycles");
        check(!clk, "comp_en falls with the clock low");
        check(decisions_this_frame == 12, "twelve comparisons a frame");
        expected_estimate.push_back(estimate_lsb);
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

    // Codes, one frame late, in the middle of each valid pulse
    always @(posedge valid) if (checking) begin
        if (valid_rise >= 0.0)
            check($realtime - valid_rise == FRAME_CYCLES * PERIOD, "one valid pulse a frame");
        valid_rise = $realtime;
        #(PERIOD / 2);
        check(valid, "valid lasts a cycle");
        if (expected.size() == 0) begin
            check(1'b0, "valid with no frame converted");
        end else begin
            int code;
            realtime sampled;
            code = expected.pop_front();
            sampled = expected_time.pop_front();
            check(valid_rise - sampled == 16.5 * PERIOD, "code 16.5 cycles after its sampling instant");
            check(data == code, $sformatf("code %0d, expected %0d", data, code));
            // The last decision and the fractional weights do not reach the code with nominal
            // weights, so the estimate is read inside, in 1/16 LSB.
            if (expected_estimate.size() > 0)
                check(dut.estimate == $rtoi(16.0 * expected_estimate.pop_front()), "estimate from the twelve decisions");
            codes_checked++;
        end
        #(PERIOD / 2 + 0.1);
        check(!valid, "valid ends after one cycle");
    end

    // No output unknown once reset has been applied, checked on every clock edge
    logic [36:0] unknown_seen = '0;
    bit          watch_unknown = 1'b0;

    always @(clk) if (watch_unknown) begin
        logic [36:0] outputs;
        outputs = {sample, cal_reset, comp_en, dac_p, dac_n, data, valid, cal_done};
        for (int i = 0; i < 37; i++)
            if ($isunknown(outputs[i]))
                unknown_seen[i] = 1'b1;
        check(!$isunknown(outputs), "no output unknown after reset");
    end

    // Cal_done and cal_reset stay low until the calibration exists
    always @(posedge cal_done or posedge cal_reset) if (watch_unknown)
        check(1'b0, "cal_done and cal_reset stay low");

    // Rising edges from the release of reset to the first sampling instant
    task automatic release_and_count(output int edges);
        edges = 0;
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        fork
            begin : counter
                forever @(posedge clk) edges++;
            end
            @(negedge sample);
        join_any
        disable counter;
    endtask

    int edges;

    initial begin
        // Conversions with the calibration skipped; reset acts from the first rising edge
        @(posedge clk);
        #0.1 watch_unknown = 1'b1;
        repeat (3) @(posedge clk);
        check(sample && !comp_en && dac_p == '0 && dac_n == '0 && !valid && data == '0, "reset state");
        checking = 1'b1;
        release_and_count(edges);
        check(edges == 6, $sformatf("first sampling instant %0d edges after reset with cal_skip, expected 6", edges));
        wait (next_input >= inputs.size());
        repeat (3 * FRAME_CYCLES) @(posedge clk);
        check(codes_checked > inputs.size(), $sformatf("%0d codes checked for %0d inputs", codes_checked, inputs.size()));

        // Reset in the middle of a decision
        @(posedge comp_en);
        repeat (5) @(posedge clk);
        #1 rst_n = 1'b0;
        checking = 1'b0;
        #0.1;
        check(sample && !comp_en && dac_p == '0 && dac_n == '0 && !valid && data == '0, "reset acts at once");
        repeat (3) @(posedge clk);
        expected.delete();
        expected_time.delete();
        expected_estimate.delete();
        sample_rise = -1.0;
        valid_rise = -1.0;
        frame_cycle = -1;

        // Bias wait before the calibration
        cal_skip = 1'b0;
        checking = 1'b1;
        release_and_count(edges);
        check(edges == BIAS_START_CYCLES + 6,
              $sformatf("first sampling instant %0d edges after reset, expected %0d", edges, BIAS_START_CYCLES + 6));
        repeat (6 * FRAME_CYCLES) @(posedge clk);
        check(valid_rise >= 0.0, "conversions after the bias wait");

        $display("reset_unknown_outputs = %0d", $countones(unknown_seen));
        $display("ctrl: %0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $finish_and_return(1);
        $finish(0);
    end

endmodule
