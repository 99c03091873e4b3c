// Real-number model of the Ligaro analog macro: sampler, capacitive DAC and comparator
//
// We keep one state, the top-plate difference top_p - top_n in volts, as a first-order step
// response: it heads for `target` from `start` (taken at `start_ns`) with the DAC's time constant.
// The charge held on the floating top plates is `held`, so target = held - attenuation * LSB * D,
// where D is the weight of side P's capacitors at ground less that of side N's, each side
// counted with its own weights.

`timescale 1ns/1ps

module ligaro_afe (
    input  logic               clk,
    input  logic               sample,
    input  logic               cal_reset,
    input  logic               comp_en,
    input  logic [10:0]        dac_p,
    input  logic [10:0]        dac_n,
    input  logic signed [31:0] vin_uv,
    output logic               comp
);

    localparam real VREF = 1.0;
    localparam real LSB_V = 2.0 * VREF / 1024.0;

    // Parameters from +afe=FILE. The weights come as w2..w12 for both sides, or as wp2..wp12 and
    // wn2..wn12, one set for each side.
    real weight_p [11], weight_n [11];
    real attenuation, offset_uv, noise_uv, tau_dac_ps, launch_ns, decision_ns, kt_c_uv;
    real dead_ns, tau_track_ps;
    logic noise_on;
    longint unsigned random_state;

    localparam int WEIGHTS = 11;
    localparam int COMMON = 0;
    localparam int SIDE_P = WEIGHTS;
    localparam int SIDE_N = 2 * WEIGHTS;
    localparam int FIGURES = 3 * WEIGHTS;
    localparam int PARAMETERS = FIGURES + 8;
    localparam int OPTIONAL_FROM = PARAMETERS - 1;
    string names [PARAMETERS] = '{"w2", "w3", "w4", "w5", "w6", "w7", "w8", "w9", "w10", "w11", "w12",
                                  "wp2", "wp3", "wp4", "wp5", "wp6", "wp7", "wp8", "wp9", "wp10", "wp11", "wp12",
                                  "wn2", "wn3", "wn4", "wn5", "wn6", "wn7", "wn8", "wn9", "wn10", "wn11", "wn12",
                                  "attenuation", "offset_uv", "noise_uv", "tau_dac_ps", "launch_ns",
                                  "decision_ns", "kt_c_uv", "dead_ns"};
    real values [PARAMETERS];
    logic given [PARAMETERS];

    function automatic string strip_comment(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#")
                return line.substr(0, i - 1);
        return line;
    endfunction

    function automatic int count_words(input string line);
        int   words = 0;
        logic in_word = 1'b0;
        for (int i = 0; i < line.len(); i++) begin
            if (line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r")
                in_word = 1'b0;
            else if (!in_word) begin
                in_word = 1'b1;
                words++;
            end
        end
        return words;
    endfunction

    function automatic int weights_given(input int first);
        int count = 0;
        for (int i = first; i < first + WEIGHTS; i++)
            count += int'(given[i]);
        return count;
    endfunction

    task automatic read_parameters(input string file_name);
        int    file, fields, index;
        string line, name;
        real   value;
        logic  common, sides;

        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "ligaro_afe: cannot open parameter file %s", file_name);
        for (int i = 0; i < PARAMETERS; i++)
            given[i] = 1'b0;
        tau_track_ps = 0.0;

        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            line = strip_comment(line);
            if (count_words(line) == 0)
                continue;
            name = "";
            fields = $sscanf(line, "%s %f", name, value);
            if (fields != 2 || count_words(line) != 2)
                $fatal(1, "ligaro_afe: %s: garbled line '%s'", file_name, line);
            if (name == "tau_track_ps") begin
                tau_track_ps = value;
                continue;
            end
            index = -1;
            for (int i = 0; i < PARAMETERS; i++)
                if (names[i] == name)
                    index = i;
            if (index < 0)
                $fatal(1, "ligaro_afe: %s: unknown parameter %s", file_name, name);
            values[index] = value;
            given[index] = 1'b1;
        end
        $fclose(file);

        for (int i = FIGURES; i < OPTIONAL_FROM; i++)
            if (!given[i])
                $fatal(1, "ligaro_afe: %s: no value for %s", file_name, names[i]);
        if (!given[PARAMETERS - 1])
            values[PARAMETERS - 1] = 0.0;

        // weight sets
        common = weights_given(COMMON) == WEIGHTS && weights_given(SIDE_P) + weights_given(SIDE_N) == 0;
        sides = weights_given(COMMON) == 0 && weights_given(SIDE_P) + weights_given(SIDE_N) == 2 * WEIGHTS;
        if (!common && !sides)
            $fatal(1, "ligaro_afe: %s: give all of w2..w12, or all of wp2..wp12 and wn2..wn12, %s",
                   file_name, "and no other weight");

        for (int i = 0; i < WEIGHTS; i++) begin
            weight_p[i] = common ? values[COMMON + i] : values[SIDE_P + i];
            weight_n[i] = common ? values[COMMON + i] : values[SIDE_N + i];
        end
        attenuation = values[FIGURES];
        offset_uv   = values[FIGURES + 1];
        noise_uv    = values[FIGURES + 2];
        tau_dac_ps  = values[FIGURES + 3];
        launch_ns   = values[FIGURES + 4];
        decision_ns = values[FIGURES + 5];
        kt_c_uv     = values[FIGURES + 6];
        dead_ns     = values[FIGURES + 7];
        if (attenuation <= 0.0 || tau_dac_ps <= 0.0 || launch_ns < 0.0 || decision_ns <= 0.0 ||
            noise_uv < 0.0 || kt_c_uv < 0.0 || tau_track_ps < 0.0)
            $fatal(1, "ligaro_afe: %s: a time, attenuation or noise figure out of range", file_name);
    endtask

    // Gaussian source: xorshift64 and Box-Muller
    function automatic real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 7;
        random_state ^= random_state << 17;
        return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 6.283185307179586 * uniform();
        return radius * $cos(angle);
    endfunction

    function automatic real noise(input real rms_uv);
        return noise_on ? rms_uv * 1e-6 * gaussian() : 0.0;
    endfunction

    initial begin
        string   file_name;
        longint  seed;
        int      noise_flag;

        if (!$value$plusargs("afe=%s", file_name))
            $fatal(1, "ligaro_afe: no parameter file, give +afe=FILE");
        read_parameters(file_name);
        seed = 1;
        void'($value$plusargs("afe_seed=%d", seed));
        noise_flag = 1;
        void'($value$plusargs("afe_noise=%d", noise_flag));
        noise_on = noise_flag != 0;
        random_state = 64'h9E3779B97F4A7C15 ^ (64'(seed) * 64'hBF58476D1CE4E5B9);
        if (random_state == 0)
            random_state = 1;
    end

    // Sampler: the bottom plates track the input through a first-order filter
    real tracked_v, track_input_v, track_ns;

    function automatic real tracked_now();
        if (tau_track_ps <= 0.0)
            return track_input_v;
        return track_input_v + (tracked_v - track_input_v) * $exp(-($realtime - track_ns) * 1e3 / tau_track_ps);
    endfunction

    initial begin
        tracked_v = 0.0;
        track_input_v = 0.0;
        track_ns = 0.0;
    end

    always @(vin_uv) begin
        tracked_v = tracked_now();
        track_ns = $realtime;
        track_input_v = real'(vin_uv) * 1e-6;
    end

    // DAC: bits move launch_ns after the falling clock edge
    logic [10:0] moved_p, moved_n;
    real         last_fall_ns;

    initial begin
        moved_p = '0;
        moved_n = '0;
        last_fall_ns = 0.0;
    end

    always @(negedge clk)
        last_fall_ns = $realtime;

    real wait_ns;

    // A bit set more than launch_ns after the edge moves at once
    /* verilator lint_off ZERODLY */
    always @(dac_p or dac_n) begin
        wait_ns = last_fall_ns + launch_ns - $realtime;
        if (wait_ns < 0.0)
            wait_ns = 0.0;
        moved_p <= #(wait_ns) dac_p;
        moved_n <= #(wait_ns) dac_n;
    end
    /* verilator lint_on ZERODLY */

    function automatic real dac_difference(input logic [10:0] bits_p, input logic [10:0] bits_n);
        real sum = 0.0;
        for (int i = 0; i < WEIGHTS; i++)
            sum += real'(bits_p[i]) * weight_p[i] - real'(bits_n[i]) * weight_n[i];
        return attenuation * LSB_V * sum;
    endfunction

    // Top plates
    real held_v, start_v, target_v, start_ns;

    function automatic real top_difference(input real at_ns);
        if (tau_dac_ps <= 0.0)
            return target_v;
        return target_v + (start_v - target_v) * $exp(-(at_ns - start_ns) * 1e3 / tau_dac_ps);
    endfunction

    initial begin
        held_v = 0.0;
        start_v = 0.0;
        target_v = 0.0;
        start_ns = 0.0;
    end

    // Tracking or reset holds the difference at 0. Opening the top plates (sampling instant or
    // release of the calibration reset) adds kT/C, and in tracking the bottom plates then go to VREF.
    logic was_open, was_sampling;

    initial begin
        was_open = 1'b0;
        was_sampling = 1'b0;
    end

    logic open;

    always @(sample or cal_reset or moved_p or moved_n) begin
        open = !sample && !cal_reset;
        start_v = top_difference($realtime);
        start_ns = $realtime;
        if (!open) begin
            start_v = 0.0;
            held_v = 0.0;
        end else if (!was_open) begin
            start_v = noise(kt_c_uv);
            held_v = start_v + dac_difference(moved_p, moved_n);
            if (was_sampling)
                held_v = start_v - attenuation * tracked_now();
        end
        target_v = open ? held_v - dac_difference(moved_p, moved_n) : 0.0;
        was_open = open;
        was_sampling = sample;
    end

    // Comparator, clocked by clk & comp_en
    wire comparator_clk = clk & comp_en;

    initial comp = 1'b0;

    real decided_ns, input_v;

    /* verilator lint_off ZERODLY */
    always @(posedge comparator_clk) begin
        decided_ns = $realtime + decision_ns;
        input_v = top_difference(decided_ns) - offset_uv * 1e-6 + noise(noise_uv);
        comp <= #(decision_ns) input_v > 0.0 && decided_ns >= dead_ns;
    end
    /* verilator lint_on ZERODLY */

endmodule
