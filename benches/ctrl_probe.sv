// Testbench only: the co-simulated controller with its calibration residues and weights printed

`timescale 1ns / 1ps

module ligaro_ctrl_probe (
    input  logic [3:0]  ctrl_in,
    output logic [24:0] macro_out,
    output logic [11:0] digital_out
);

    ligaro_ctrl_cosim cosim (
        .ctrl_in    (ctrl_in),
        .macro_out  (macro_out),
        .digital_out(digital_out)
    );

    // Capacitor measured by each calibration target, C7 first
    function automatic int capacitor(input int target);
        return 7 - target;
    endfunction

    // Per-shot residues, read on the falling edge when the rising-edge registers are stable.
    // A shot's residue is what the sum gained from its step 5 to step 1 of the next shot,
    // because the two final decisions are added at the start of the next shot.
    int  shot_sum [6][2];
    int  shot_count [6][2];
    int  shot_start, shot_target, shot_side, shot_residue;
    bit  shot_open;

    initial begin
        $display("ctrl_probe loaded");
        for (int target = 0; target < 6; target++)
            for (int side = 0; side < 2; side++) begin
                shot_sum[target][side] = 0;
                shot_count[target][side] = 0;
            end
        shot_open = 0;
    end

    always @(negedge ctrl_in[0]) begin
        if (cosim.ctrl.reset_n && cosim.ctrl.measuring) begin
            if (shot_open && cosim.ctrl.step == 4'd2) begin
                shot_residue = int'(cosim.ctrl.residue_sum) - shot_start;
                shot_sum[shot_target][shot_side] += shot_residue;
                shot_count[shot_target][shot_side]++;
                $display("ctrl_probe shot C%0d %s %0d residue %.4f LSB at %.1f ns",
                         capacitor(shot_target), shot_side ? "N" : "P",
                         shot_count[shot_target][shot_side], shot_residue / 32.0, $realtime);
                shot_open = 0;
            end
            if (cosim.ctrl.step == 4'd5 && cosim.ctrl.target < 3'd6) begin
                shot_start  = int'(cosim.ctrl.residue_sum);
                shot_target = cosim.ctrl.target;
                shot_side   = cosim.ctrl.side;
                shot_open   = 1;
            end
        end
    end

    // Measured weights as written, before the scaling
    always @(negedge ctrl_in[0]) begin
        if (cosim.ctrl.reset_n && cosim.ctrl.weight_write && cosim.ctrl.measuring)
            $display("ctrl_probe measured W%0d %.4f LSB at %.1f ns", cosim.ctrl.weight_select + 2,
                     cosim.ctrl.weight_value / 32.0, $realtime);
    end

    // Mean residues by side and the stored weights
    always @(posedge digital_out[0]) begin
        for (int target = 0; target < 6; target++)
            for (int side = 0; side < 2; side++)
                if (shot_count[target][side] > 0)
                    $display("residue_c%0d_%s_lsb = %.4f", capacitor(target), side ? "n" : "p",
                             shot_sum[target][side] / (32.0 * shot_count[target][side]));
        for (int target = 0; target < 6; target++)
            $display("shots_c%0d = %0d", capacitor(target), shot_count[target][0] + shot_count[target][1]);
        for (int i = 0; i < 6; i++)
            $display("stored_w%0d = %.4f", i + 2, cosim.ctrl.msb_weight[i] / 32.0);
        for (int i = 0; i < 5; i++)
            $display("stored_w%0d = %.4f", i + 8, cosim.ctrl.lsb_weight[i] / 32.0);
    end

endmodule
