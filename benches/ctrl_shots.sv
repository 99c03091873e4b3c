// Testbench only: the probed controller taken straight to the shots on C7 and then C2, three pairs each

`timescale 1ns / 1ps

module ligaro_ctrl_shots (
    input  logic [3:0]  ctrl_in,
    output logic [24:0] macro_out,
    output logic [11:0] digital_out
);

    localparam int PAIRS = 3;
    localparam int TARGET_C2 = 5;
    localparam int LAST_SHOT = 15;

    ligaro_ctrl_probe probe (
        .ctrl_in    (ctrl_in),
        .macro_out  (macro_out),
        .digital_out(digital_out)
    );

    // The deck starts from an operating point with the bias already up, so the bias wait is cut
    // to its last two cycles. The counters are forced on the edge that does not read them, and
    // released on the next, after which they keep the forced value until the controller writes them.
    always @(negedge ctrl_in[0]) begin
        if (probe.cosim.ctrl.reset_n && probe.cosim.ctrl.state == probe.cosim.ctrl.WAIT_BIAS
                && probe.cosim.ctrl.wait_count < 9'(probe.cosim.ctrl.BIAS_START_CYCLES - 2)) begin
            force probe.cosim.ctrl.wait_count = 9'(probe.cosim.ctrl.BIAS_START_CYCLES - 2);
            @(posedge ctrl_in[0]) release probe.cosim.ctrl.wait_count;
        end
    end

    // After PAIRS - 1 pairs the shot counter jumps to the last shot, so the target ends a pair later
    always @(negedge ctrl_in[0]) begin
        if (probe.cosim.ctrl.measuring && probe.cosim.ctrl.shot == 4'(PAIRS - 1)) begin
            force probe.cosim.ctrl.shot = 4'(LAST_SHOT);
            @(posedge ctrl_in[0]) release probe.cosim.ctrl.shot;
        end
    end

    // C7's end moves the target to C2 rather than C6. It is forced on the rising edge that would
    // advance it, because the falling-edge DAC registers read it for the next pattern; on that
    // rising edge the controller reads it only for the last shot, which is 15 for both. The weight
    // written at each target's end takes sums of targets that did not run, so the probe's
    // "measured" lines mean nothing here.
    always @(posedge ctrl_in[0]) begin
        if (probe.cosim.ctrl.measuring && probe.cosim.ctrl.target == 3'd0 && probe.cosim.ctrl.target_end) begin
            force probe.cosim.ctrl.target = 3'(TARGET_C2);
            @(negedge ctrl_in[0]) release probe.cosim.ctrl.target;
        end
    end

    // Each side's mean residue over the pairs after the first, and its spread, printed once C2 has
    // ended. The probe closes a shot on the falling edge of step 2, and we read it on the next rising edge.
    real residue_sum [2][2], residue_low [2][2], residue_high [2][2];
    int  residue_count [2][2], closed_count [2][2];
    real residue;
    int  capacitor;
    bit  printed;

    initial begin
        printed = 0;
        for (int c = 0; c < 2; c++)
            for (int s = 0; s < 2; s++) begin
                residue_sum[c][s] = 0.0;
                residue_count[c][s] = 0;
                closed_count[c][s] = 0;
                residue_low[c][s] = 1.0e9;
                residue_high[c][s] = -1.0e9;
            end
    end

    always @(posedge ctrl_in[0]) begin
        for (int target = 0; target < 6; target += 5)
            for (int s = 0; s < 2; s++) begin
                capacitor = target == 0 ? 0 : 1;
                if (probe.shot_count[target][s] > closed_count[capacitor][s]) begin
                    closed_count[capacitor][s] = probe.shot_count[target][s];
                    residue = probe.shot_residue / 32.0;
                    if (closed_count[capacitor][s] > 1) begin
                        residue_sum[capacitor][s] += residue;
                        residue_count[capacitor][s]++;
                        if (residue < residue_low[capacitor][s])
                            residue_low[capacitor][s] = residue;
                        if (residue > residue_high[capacitor][s])
                            residue_high[capacitor][s] = residue;
                    end
                end
            end

        if (!printed && probe.cosim.ctrl.target == 3'd6 && probe.cosim.ctrl.step >= 4'd3) begin
            printed = 1;
            for (int c = 0; c < 2; c++)
                for (int s = 0; s < 2; s++) begin
                    if (residue_count[c][s] == 0)
                        $display("ctrl_shots: no shot of C%0d on side %s after the first", c == 0 ? 7 : 2, s ? "N" : "P");
                    else begin
                        $display("shots_residue_c%0d_%s_lsb = %.4f", c == 0 ? 7 : 2, s ? "n" : "p",
                                 residue_sum[c][s] / residue_count[c][s]);
                        $display("shots_spread_c%0d_%s_lsb = %.4f", c == 0 ? 7 : 2, s ? "n" : "p",
                                 residue_high[c][s] - residue_low[c][s]);
                        $display("shots_counted_c%0d_%s = %0d", c == 0 ? 7 : 2, s ? "n" : "p", residue_count[c][s]);
                    end
                end
        end
    end

endmodule
