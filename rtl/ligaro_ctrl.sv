// Ligaro SAR controller
//
// After reset we wait 448 cycles for the comparator bias, then measure C7 down to C2 by resetting
// the top plates, flipping one capacitor against the smaller ones and converting the residue with
// the LSB segment, alternately on the P and the mirrored N side so that the comparator offset
// cancels. The measured weights are scaled so that all eleven add up to 511.5 LSB and cal_done
// rises (with cal_skip high we keep the nominal weights and start converting at once). Each frame
// of 16 cycles then tracks until the falling edge of cycle 3 and takes twelve decisions on the
// falling edges of cycles 4 to 15, and the code appears a frame later with a one-cycle valid pulse.

module ligaro_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_skip,
    input  logic        comp,
    output logic        sample,
    output logic        cal_reset,
    output logic        comp_en,
    output logic [10:0] dac_p,
    output logic [10:0] dac_n,
    output logic [9:0]  data,
    output logic        valid,
    output logic        cal_done
);

    localparam int BIAS_START_CYCLES = 448;

    // Weights in 1/32 LSB, W2..W7 = 240, 120, 70, 40, 20, 10 and W8..W12 = 5, 3, 2, 1, 0.5. On a 1/16 grid
    // the LSB segment's rounding alone lifted the model's DNL from 0.44 to 0.51 LSB (design notes, Model).
    // They are flat vectors with the first weight in the low bits, because Icarus has no array parameters.
    localparam logic [83:0] NOMINAL_MSB_WEIGHTS = {14'd320, 14'd640, 14'd1280, 14'd2240, 14'd3840, 14'd7680};
    localparam logic [39:0] NOMINAL_LSB_WEIGHTS = {8'd16, 8'd32, 8'd64, 8'd96, 8'd160};
    localparam int          LAST_DECISION_WEIGHT = 8;
    localparam int          MID_SCALE = 512 * 32;
    localparam int          WEIGHT_SUM = 16368;

    // Calibration shots: 10 cycles each, two final decisions of 1/8 LSB
    localparam int          SHOT_LAST_STEP = 9;
    localparam int          FINAL_DECISION_WEIGHT = 4;
    localparam int          FINISH = 6;
    localparam int          DIVIDE_STEPS = 16;
    localparam int          MULTIPLY_STEPS = 13;

    typedef enum logic [2:0] {
        WAIT_BIAS,
        MEASURE,
        SCALE,
        FIRST_FRAME,
        CONVERT
    } state_t;

    // Reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Sequencer
    state_t     state, state_next;
    logic [8:0] wait_count;
    logic       converting, advance, measuring, calibrating_next;
    logic [3:0] cycle, cycle_next;
    logic       sequencer_enable, sequencer_clk;

    // Calibration position: target 0..5 is C7..C2, and 6 closes the last measurement
    logic [3:0] step;
    logic [3:0] shot;
    logic       side;
    logic [2:0] target;
    logic [4:0] scale_step;
    logic [3:0] scaled, multiply_step;
    logic       multiplying, scale_end;
    logic       shot_end, target_end, first_shot;
    logic [3:0] last_shot;

    // The step decoded for the falling-edge DAC registers, registered with the step itself: decoded
    // in their half cycle from the gated sequencer's step it missed setup at slow by 0.06 ns.
    logic [3:0] step_next;
    logic       step_setup, step_flip;
    logic [4:0] search_bit;

    assign measuring  = state == MEASURE;
    assign step_next  = measuring ? (shot_end ? 4'd0 : step + 4'd1) : step;
    assign last_shot  = target == 3'd0 || target == 3'd5 ? 4'd15 : 4'd7;
    assign shot_end   = step == 4'(SHOT_LAST_STEP);
    assign target_end = shot_end && side && shot == last_shot;
    assign first_shot = shot == 4'd0 && !side;

    always_comb begin
        state_next = state;
        case (state)
            WAIT_BIAS:
                if (cal_skip)
                    state_next = FIRST_FRAME;
                else if (wait_count == 9'(BIAS_START_CYCLES - 1))
                    state_next = MEASURE;
            MEASURE:
                if (target == 3'(FINISH) && step == 4'd2)
                    state_next = SCALE;
            SCALE:
                if (scale_end)
                    state_next = FIRST_FRAME;
            FIRST_FRAME:
                if (cycle == 4'd14)
                    state_next = CONVERT;
            default:
                state_next = CONVERT;
        endcase
    end

    assign converting = state == FIRST_FRAME || state == CONVERT;
    assign advance = state_next == FIRST_FRAME || state_next == CONVERT;
    assign calibrating_next = state_next == MEASURE || state_next == SCALE;
    assign cycle_next = advance ? cycle + 4'd1 : cycle;

    // The sequencer and the calibration stop clocking once we reach CONVERT
    assign sequencer_enable = state != CONVERT;

    sg13g2_lgcp_1 sequencer_gate (
        .GCLK(sequencer_clk),
        .CLK (clk),
        .GATE(sequencer_enable)
    );

    always_ff @(posedge sequencer_clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= WAIT_BIAS;
            wait_count <= '0;
            step       <= '0;
            step_setup <= 1'b1;
            step_flip  <= 1'b0;
            search_bit <= '0;
            shot       <= '0;
            side       <= 1'b0;
            target     <= '0;
            scale_step <= '0;
            scaled     <= '0;
            multiply_step <= '0;
            cal_done   <= 1'b0;
        end else begin
            state <= state_next;
            if (state == WAIT_BIAS)
                wait_count <= wait_count + 9'd1;

            step       <= step_next;
            step_setup <= step_next == 4'd0;
            step_flip  <= step_next == 4'd3;
            search_bit <= step_next >= 4'd4 && step_next <= 4'd8 ? 5'd1 << (step_next - 4'd4) : 5'd0;
            if (measuring) begin
                if (shot_end) begin
                    side <= !side;
                    if (side)
                        shot <= shot == last_shot ? 4'd0 : shot + 4'd1;
                    if (target_end)
                        target <= target + 3'd1;
                end
            end

            if (state == SCALE && !multiplying)
                scale_step <= scale_step + 5'd1;
            if (multiplying) begin
                multiply_step <= multiply_step == 4'(MULTIPLY_STEPS) ? 4'd0 : multiply_step + 4'd1;
                if (multiply_step == 4'(MULTIPLY_STEPS))
                    scaled <= scaled + 4'd1;
            end
            if (state == SCALE && state_next == FIRST_FRAME)
                cal_done <= 1'b1;
        end
    end

    // Weight registers
    logic [13:0] msb_weight [6];
    logic [7:0]  lsb_weight [5];
    logic        weight_write;
    logic [3:0]  weight_select;
    logic [13:0] weight_value;
    logic        weight_clk;

    sg13g2_lgcp_1 weight_gate (
        .GCLK(weight_clk),
        .CLK (clk),
        .GATE(weight_write)
    );

    always_ff @(posedge weight_clk or negedge reset_n) begin
        if (!reset_n) begin
            for (int i = 0; i < 6; i++)
                msb_weight[i] <= NOMINAL_MSB_WEIGHTS[14 * i +: 14];
            for (int i = 0; i < 5; i++)
                lsb_weight[i] <= NOMINAL_LSB_WEIGHTS[8 * i +: 8];
        end else begin
            for (int i = 0; i < 6; i++)
                if (weight_write && weight_select == 4'(i))
                    msb_weight[i] <= weight_value;
            for (int i = 0; i < 5; i++)
                if (weight_write && weight_select == 4'(6 + i))
                    lsb_weight[i] <= weight_value[7:0];
        end
    end

    // Shot patterns. On the measured side C(m) starts at VREF with every smaller capacitor at
    // ground; the flip takes C(m) to ground and the smaller ones to VREF, except that C6 and C7
    // stay at ground for C2 and C3, and C7 for C4, so every nominal residue is 1.5 LSB.
    logic [10:0] measured_bit, smaller_bits, kept_bits, setup_pattern, flip_pattern;

    assign measured_bit = 11'd1 << (3'd5 - target);
    assign smaller_bits = ~((measured_bit << 1) - 11'd1);
    assign kept_bits    = target >= 3'd4 ? 11'b00000110000 : target == 3'd3 ? 11'b00000100000 : 11'd0;
    assign setup_pattern = target == 3'(FINISH) ? 11'd0 : smaller_bits;
    assign flip_pattern  = measured_bit | kept_bits;

    // Frame counter, idle at 15
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            cycle <= 4'd15;
        else
            cycle <= cycle_next;
    end

    // Track window: sample rises with the clock and falls on the falling edge of cycle 3, or with
    // the clock as the calibration starts, half a cycle before the first top-plate reset.
    logic track_rise, track_fall;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            track_rise <= 1'b1;
        else
            track_rise <= !calibrating_next && (!advance || cycle_next <= 4'd3);
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            track_fall <= 1'b1;
        else
            track_fall <= cycle != 4'd3;
    end

    // The two never change on the same edge, so the AND cannot glitch
    assign sample = track_rise & track_fall;

    // Decisions and DAC moves on the falling edges. In a shot, cal_reset is high on steps 0 and 1
    // and the flip comes on step 3, a whole cycle after cal_reset falls, so the residue cannot
    // drain into vcal. The search over C8..C12 runs on steps 4 to 8 as in a conversion.
    logic decision;
    logic shot_running;

    assign shot_running = measuring && target != 3'(FINISH);

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            comp_en   <= 1'b0;
            cal_reset <= 1'b0;
            dac_p     <= '0;
            dac_n     <= '0;
            decision  <= 1'b0;
        end else begin
            comp_en <= converting ? cycle >= 4'd3 && cycle <= 4'd14
                                  : shot_running && step >= 4'd3;
            cal_reset <= shot_running && step <= 4'd1;
            decision <= comp;

            if (converting) begin
                if (cycle == 4'd0) begin
                    dac_p <= '0;
                    dac_n <= '0;
                end else if (cycle >= 4'd4 && cycle <= 4'd14) begin
                    dac_p[cycle - 4'd4] <= comp;
                    dac_n[cycle - 4'd4] <= !comp;
                end
            end else if (measuring) begin
                if (step_setup) begin
                    dac_p <= side ? 11'd0 : setup_pattern;
                    dac_n <= side ? setup_pattern : 11'd0;
                end else if (step_flip) begin
                    dac_p <= side ? 11'd0 : flip_pattern;
                    dac_n <= side ? flip_pattern : 11'd0;
                end else begin
                    for (int i = 0; i < 5; i++)
                        if (search_bit[i]) begin
                            dac_p[6 + i] <= comp;
                            dac_n[6 + i] <= !comp;
                        end
                end
            end
        end
    end

    // Residue of each shot in 1/32 LSB and in the residue's sign: each search decision with its
    // LSB weight and the two final decisions, each two steps after it is taken, from a rising-edge
    // copy of the decision. The final decisions are added in steps 0 and 1 of the next shot, whose
    // side is the other one. Added from the DAC registers the sum loaded their outputs to the
    // macro, and added from the falling-edge decision register it had half a cycle and missed.
    logic signed [15:0] residue_sum, residue_mean, decision_step, search_step;
    logic               decision_late, decision_high;
    logic [7:0]         search_weight;

    assign decision_high = step <= 4'd1 ? decision_late ^ !side : decision_late ^ side;
    assign decision_step = decision_high ? 16'(FINAL_DECISION_WEIGHT) : -16'(FINAL_DECISION_WEIGHT);
    assign search_weight = lsb_weight[3'(step - 4'd5)];
    assign search_step = decision_late ^ side ? 16'(search_weight) : -16'(search_weight);

    always_ff @(posedge sequencer_clk or negedge reset_n) begin
        if (!reset_n) begin
            residue_sum   <= '0;
            decision_late <= 1'b0;
        end else begin
            decision_late <= decision;
            if (measuring) begin
                if (step <= 4'd1 && !(target == 3'd0 && first_shot))
                    residue_sum <= residue_sum + decision_step;
                else if (step == 4'd2 && first_shot)
                    residue_sum <= '0;
                else if (step >= 4'd5 && step <= 4'd9)
                    residue_sum <= residue_sum + search_step;
            end
        end
    end

    // Mean over both sides, rounded: 32 shots for C7 and C2, 16 for the others
    logic [2:0] finished;

    assign finished = target - 3'd1;
    assign residue_mean = finished == 3'd0 || finished == 3'd5 ? (residue_sum + 16'sd16) >>> 5
                                                               : (residue_sum + 16'sd8) >>> 4;

    // W(m) = the calibrated weights below it, less the pre-subtracted ones, less the mean residue
    logic [15:0] lsb_sum, lsb_held, below_sum, below_held;
    logic signed [16:0] measured_weight;

    always_comb begin
        lsb_sum = '0;
        for (int i = 0; i < 5; i++)
            lsb_sum += 16'(lsb_weight[i]);
        case (finished)
            3'd0: below_sum = lsb_held;
            3'd1: below_sum = lsb_held + 16'(msb_weight[5]);
            3'd2: below_sum = lsb_held + 16'(msb_weight[5]) + 16'(msb_weight[4]);
            3'd3: below_sum = lsb_held + 16'(msb_weight[4]) + 16'(msb_weight[3]);
            3'd4: below_sum = lsb_held + 16'(msb_weight[3]) + 16'(msb_weight[2]);
            default: below_sum = lsb_held + 16'(msb_weight[3]) + 16'(msb_weight[2]) + 16'(msb_weight[1]);
        endcase
    end

    // The sums are taken a cycle and two ahead, from weights that were written at least a shot
    // before, because the whole sum in the write cycle missed setup at slow by 2 ns.
    always_ff @(posedge sequencer_clk or negedge reset_n) begin
        if (!reset_n) begin
            lsb_held   <= '0;
            below_held <= '0;
        end else begin
            lsb_held   <= lsb_sum;
            below_held <= below_sum;
        end
    end

    assign measured_weight = $signed({1'b0, below_held}) - residue_mean;

    // Scaling to 511.5 LSB: the excess over 511.5 is divided by the sum, bit by bit, and then
    // every weight loses its share, W' = W - W * excess / sum. The product takes 13 shift-and-add
    // cycles a weight and is written in the 14th, because a whole multiplier in one cycle missed
    // setup at the slow corner by about 4 ns.
    logic [15:0]        weight_total, total_held;
    logic signed [16:0] excess;
    logic               excess_negative;
    logic [15:0]        remainder, remainder_doubled;
    logic [12:0]        quotient;
    logic               quotient_bit;
    logic [13:0]        scaled_weight;
    logic [26:0]        product;
    logic [13:0]        correction;
    logic signed [15:0] corrected;

    always_comb begin
        weight_total = 16'(lsb_held);
        for (int i = 0; i < 6; i++)
            weight_total += 16'(msb_weight[i]);
    end

    assign excess = $signed({1'b0, total_held}) - 17'(WEIGHT_SUM);
    assign remainder_doubled = remainder << 1;
    assign quotient_bit = remainder_doubled >= total_held;
    assign multiplying = state == SCALE && scale_step > 5'(DIVIDE_STEPS + 2);
    assign scale_end = multiplying && scaled == 4'd10 && multiply_step == 4'(MULTIPLY_STEPS);

    always_ff @(posedge sequencer_clk or negedge reset_n) begin
        if (!reset_n) begin
            excess_negative <= 1'b0;
            total_held      <= '0;
            remainder       <= '0;
            quotient        <= '0;
        end else if (state == SCALE) begin
            // Step 0 waits a cycle after the last measured weight is written, so that the sum
            // of all weights has two cycles: in one it missed setup at slow by 0.07 ns.
            if (scale_step == 5'd1) begin
                total_held <= weight_total;
            end else if (scale_step == 5'd2) begin
                excess_negative <= excess < 0;
                remainder <= excess < 0 ? 16'(-excess) : 16'(excess);
                quotient <= '0;
            end else if (scale_step >= 5'd3 && scale_step <= 5'(DIVIDE_STEPS + 2)) begin
                remainder <= quotient_bit ? remainder_doubled - total_held : remainder_doubled;
                // A sum more than an eighth off is scaled by an eighth, rather than wrapped
                quotient <= quotient[12] ? 13'h1fff : {quotient[11:0], quotient_bit};
            end
        end
    end

    assign scaled_weight = scaled < 4'd6 ? msb_weight[scaled[2:0]]
                         : scaled < 4'd11 ? 14'(lsb_weight[3'(scaled - 4'd6)]) : 14'd0;

    // quotient bits from the top, one a cycle; the write in the last step takes the finished product
    always_ff @(posedge sequencer_clk or negedge reset_n) begin
        if (!reset_n)
            product <= '0;
        else if (multiplying && multiply_step < 4'(MULTIPLY_STEPS))
            product <= (multiply_step == 4'd0 ? 27'd0 : product << 1)
                     + (quotient[4'd12 - multiply_step] ? 27'(scaled_weight) : 27'd0);
    end
    // The weight being scaled is held from the product's first step, so that the write does not
    // run through the eleven-way select as well: that path missed setup at slow by 0.11 ns.
    logic [13:0] scaled_held;

    always_ff @(posedge sequencer_clk or negedge reset_n) begin
        if (!reset_n)
            scaled_held <= '0;
        else if (multiplying && multiply_step == 4'd0)
            scaled_held <= scaled_weight;
    end

    assign correction = 14'((product + 27'd32768) >> 16);
    assign corrected = excess_negative ? $signed({2'b0, scaled_held}) + $signed({2'b0, correction})
                                       : $signed({2'b0, scaled_held}) - $signed({2'b0, correction});

    // Weight writes: each measured weight in step 1 of the next target, then the scaled ones
    always_comb begin
        weight_write  = 1'b0;
        weight_select = '0;
        weight_value  = '0;
        if (measuring && step == 4'd2 && first_shot && target != 3'd0) begin
            weight_write  = 1'b1;
            weight_select = 4'(3'd5 - finished);
            weight_value  = measured_weight < 0 ? 14'd0 : measured_weight > 17'sd16383 ? 14'h3fff : 14'(measured_weight);
        end else if (multiplying && multiply_step == 4'(MULTIPLY_STEPS)) begin
            weight_write  = 1'b1;
            weight_select = scaled;
            weight_value  = corrected < 0 ? 14'd0 : corrected > 16'sd16383 ? 14'h3fff : 14'(corrected);
        end
    end

    // Copy the decisions at the start of the next frame, so that the code
    // has a whole cycle and starts from rising-edge registers only.
    logic [11:0] decisions;
    logic        snapshot_enable, snapshot_clk;

    assign snapshot_enable = state == CONVERT && cycle == 4'd15;

    sg13g2_lgcp_1 snapshot_gate (
        .GCLK(snapshot_clk),
        .CLK (clk),
        .GATE(snapshot_enable)
    );

    always_ff @(posedge snapshot_clk or negedge reset_n) begin
        if (!reset_n)
            decisions <= '0;
        else
            decisions <= {decision, dac_p};
    end

    // Estimate: a decision of 1 (top_p above top_n) subtracts its weight
    logic signed [17:0] term [12];
    logic signed [17:0] estimate, offset_estimate;
    logic [9:0]         code;

    for (genvar i = 0; i < 6; i++) begin : msb_terms
        assign term[i] = decisions[i] ? -$signed({4'd0, msb_weight[i]}) : $signed({4'd0, msb_weight[i]});
    end

    for (genvar i = 0; i < 5; i++) begin : lsb_terms
        assign term[6 + i] = decisions[6 + i] ? -$signed({10'd0, lsb_weight[i]}) : $signed({10'd0, lsb_weight[i]});
    end

    assign term[11] = decisions[11] ? -18'(LAST_DECISION_WEIGHT) : 18'(LAST_DECISION_WEIGHT);

    always_comb begin
        estimate = '0;
        for (int i = 0; i < 12; i++)
            estimate += term[i];
    end

    // Code = floor(estimate + 512), limited to 0..1023
    assign offset_estimate = estimate + 18'(MID_SCALE);
    assign code = offset_estimate < 0 ? 10'd0
                : offset_estimate > 18'sd32767 ? 10'd1023
                : offset_estimate[14:5];

    // Output register, loaded at the end of cycle 3. Valid then starts 16.5 cycles after the
    // sampling instant, so a reader can take the first valid pulse a frame or more after it.
    logic output_enable, output_clk;

    assign output_enable = state == CONVERT && cycle == 4'd3;

    sg13g2_lgcp_1 output_gate (
        .GCLK(output_clk),
        .CLK (clk),
        .GATE(output_enable)
    );

    always_ff @(posedge output_clk or negedge reset_n) begin
        if (!reset_n)
            data <= '0;
        else
            data <= code;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            valid <= 1'b0;
        else
            valid <= output_enable;
    end

endmodule
