// Ligaro SAR controller
//
// Each frame of 16 clock cycles tracks from the rising edge of cycle 0 to the falling edge of
// cycle 3, then takes one comparator decision on each falling edge of cycles 4 to 15 and, after
// each of the first eleven, switches the next capacitor of the higher side to ground. The twelve
// decisions are weighted with the capacitor weights (W2..W7 in registers for the start-up
// calibration) and the code appears one frame later with a one-cycle valid pulse. After reset we
// wait for the comparator bias, calibrate unless cal_skip is high, and then convert without end.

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

    localparam int BIAS_START_CYCLES = 336;

    // Weights in 1/16 LSB, W2..W7 = 240, 120, 70, 40, 20, 10 and W8..W12 = 5, 3, 2, 1, 0.5.
    // They are flat vectors with the first weight in the low bits, because Icarus has no array parameters.
    localparam logic [77:0] NOMINAL_MSB_WEIGHTS = {13'd160, 13'd320, 13'd640, 13'd1120, 13'd1920, 13'd3840};
    localparam logic [64:0] LSB_WEIGHTS = {13'd8, 13'd16, 13'd32, 13'd48, 13'd80};
    localparam int          LAST_DECISION_WEIGHT = 4;
    localparam int          MID_SCALE = 512 * 16;

    typedef enum logic [1:0] {
        WAIT_BIAS,
        CALIBRATE,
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
    logic       converting, advance;
    logic [3:0] cycle, cycle_next;
    logic       sequencer_enable, sequencer_clk;

    always_comb begin
        state_next = state;
        case (state)
            WAIT_BIAS:
                if (cal_skip)
                    state_next = FIRST_FRAME;
                else if (wait_count == 9'(BIAS_START_CYCLES - 1))
                    state_next = CALIBRATE;
            CALIBRATE:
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
    assign cycle_next = advance ? cycle + 4'd1 : cycle;

    // The sequencer stops clocking once it reaches CONVERT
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
        end else begin
            state <= state_next;
            if (state == WAIT_BIAS)
                wait_count <= wait_count + 9'd1;
        end
    end

    // The calibration sequence is not built yet, so the weights keep their nominal values and cal_done stays low.
    logic        weight_write;
    logic [2:0]  weight_select;
    logic [12:0] weight_value;

    assign weight_write  = 1'b0;
    assign weight_select = 3'd0;
    assign weight_value  = 13'd0;
    assign cal_reset     = 1'b0;
    assign cal_done      = 1'b0;

    // MSB weight registers
    logic [12:0] msb_weight [6];
    logic        weight_clk;

    sg13g2_lgcp_1 weight_gate (
        .GCLK(weight_clk),
        .CLK (clk),
        .GATE(weight_write)
    );

    always_ff @(posedge weight_clk or negedge reset_n) begin
        if (!reset_n) begin
            for (int i = 0; i < 6; i++)
                msb_weight[i] <= NOMINAL_MSB_WEIGHTS[13 * i +: 13];
        end else begin
            for (int i = 0; i < 6; i++)
                if (weight_write && weight_select == 3'(i))
                    msb_weight[i] <= weight_value;
        end
    end

    // Frame counter, idle at 15
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            cycle <= 4'd15;
        else
            cycle <= cycle_next;
    end

    // Track window: sample rises with the clock and falls on the falling edge of cycle 3
    logic track_rise, track_fall;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            track_rise <= 1'b1;
        else
            track_rise <= !advance || cycle_next <= 4'd3;
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            track_fall <= 1'b1;
        else
            track_fall <= cycle != 4'd3;
    end

    // The two never change on the same edge, so the AND cannot glitch
    assign sample = track_rise & track_fall;

    // Decisions on the falling edges
    logic last_decision;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            comp_en       <= 1'b0;
            dac_p         <= '0;
            dac_n         <= '0;
            last_decision <= 1'b0;
        end else begin
            comp_en <= converting && cycle >= 4'd3 && cycle <= 4'd14;

            if (cycle == 4'd0) begin
                dac_p <= '0;
                dac_n <= '0;
            end else if (converting && cycle >= 4'd4 && cycle <= 4'd14) begin
                dac_p[cycle - 4'd4] <= comp;
                dac_n[cycle - 4'd4] <= !comp;
            end

            if (converting && cycle == 4'd15)
                last_decision <= comp;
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
            decisions <= {last_decision, dac_p};
    end

    // Estimate: a decision of 1 (top_p above top_n) subtracts its weight
    logic signed [17:0] term [12];
    logic signed [17:0] estimate, offset_estimate;
    logic [9:0]         code;

    for (genvar i = 0; i < 6; i++) begin : msb_terms
        assign term[i] = decisions[i] ? -$signed({5'd0, msb_weight[i]}) : $signed({5'd0, msb_weight[i]});
    end

    for (genvar i = 0; i < 5; i++) begin : lsb_terms
        localparam logic signed [17:0] WEIGHT = $signed({5'd0, LSB_WEIGHTS[13 * i +: 13]});
        assign term[6 + i] = decisions[6 + i] ? -WEIGHT : WEIGHT;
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
                : offset_estimate > 18'sd16383 ? 10'd1023
                : offset_estimate[13:4];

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
