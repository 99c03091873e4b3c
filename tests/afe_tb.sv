// Known answers of the analog macro model, run in Icarus with tests/cases/afe_known.txt and then
// tests/cases/afe_sides.txt (+sides=FILE)

`timescale 1ns/1ps

module afe_tb;

    localparam real LSB_UV = 1953.125;
    localparam real ATTENUATION = 0.75;

    logic clk = 1'b0, sample = 1'b0, cal_reset = 1'b1, comp_en = 1'b0;
    logic [10:0] dac_p = '0, dac_n = '0;
    logic signed [31:0] vin_uv = 0;
    logic comp;
    int failures = 0;
    string sides_file;

    ligaro_afe afe (.*);

    always #3.125 clk = !clk;

    task automatic expect_difference(input string what, input real expected_uv);
        real seen_uv;
        seen_uv = afe.top_difference($realtime) * 1e6;
        if (seen_uv < expected_uv - 0.5 || seen_uv > expected_uv + 0.5) begin
            $display("FAIL %s: %.2f uV, expected %.2f uV", what, seen_uv, expected_uv);
            failures++;
        end
    endtask

    task automatic expect_comp(input string what, input logic expected);
        if (comp !== expected) begin
            $display("FAIL %s: comp %b, expected %b", what, comp, expected);
            failures++;
        end
    endtask

    initial begin
        // The comparator is dead for the first 20 ns
        @(negedge clk);
        comp_en = 1'b1;
        cal_reset = 1'b0;
        sample = 1'b1;
        vin_uv = -500000;
        @(negedge clk);
        sample = 1'b0;
        @(negedge clk);
        expect_comp("dead comparator", 1'b0);

        // Sampling: d = -attenuation vin
        sample = 1'b1;
        vin_uv = 300000;
        repeat (3) @(negedge clk);
        sample = 1'b0;
        #3.0;
        expect_difference("sampled input", -ATTENUATION * 300000.0);
        @(negedge clk);
        expect_comp("negative difference", 1'b0);

        // C2 of side N to ground raises d by attenuation W2; the move starts 1 ns after the edge
        // and settles with 100 ps
        dac_n[0] = 1'b1;
        #1.0;
        expect_difference("before the launch", -ATTENUATION * 300000.0);
        #0.1;
        expect_difference("one time constant after the launch",
                          -ATTENUATION * 300000.0 + ATTENUATION * 200.0 * LSB_UV * (1.0 - $exp(-1.0)));
        @(negedge clk);
        expect_difference("settled step", -ATTENUATION * 300000.0 + ATTENUATION * 200.0 * LSB_UV);
        expect_comp("positive difference", 1'b1);

        // Calibration reset: d is 0 while it is high, then C7 (9.75 LSB) against C8..C12 (11.5 LSB)
        sample = 1'b0;
        cal_reset = 1'b1;
        dac_n = '0;
        dac_p = 11'b11111000000;
        repeat (2) @(negedge clk);
        expect_difference("calibration reset", 0.0);
        cal_reset = 1'b0;
        @(negedge clk);
        expect_difference("released", 0.0);
        dac_p = 11'b00000100000;
        @(negedge clk);
        expect_difference("C7 residue", ATTENUATION * 1.75 * LSB_UV);
        expect_comp("C7 residue above the offset", 1'b1);

        // The offset of 2 mV on the top plates outweighs a residue of 1 LSB
        dac_p[10] = 1'b1;
        dac_p[9] = 1'b1;
        @(negedge clk);
        expect_difference("residue less C11 and C12", ATTENUATION * 0.25 * LSB_UV);
        expect_comp("residue below the offset", 1'b0);

        // Unequal sides: each bit moves d by its own side's weight
        if (!$value$plusargs("sides=%s", sides_file))
            $fatal(1, "afe_tb: no file of unequal sides, give +sides=FILE");
        afe.read_parameters(sides_file);
        cal_reset = 1'b1;
        dac_p = '0;
        dac_n = '0;
        repeat (2) @(negedge clk);
        cal_reset = 1'b0;
        @(negedge clk);
        expect_difference("released with unequal sides", 0.0);
        dac_p[0] = 1'b1;
        dac_n[0] = 1'b1;
        @(negedge clk);
        expect_difference("C2 of both sides, side N 10 LSB lighter", -ATTENUATION * 10.0 * LSB_UV);
        dac_p = 11'b11111000000;
        dac_n = 11'b00000100000;
        @(negedge clk);
        expect_difference("C8 to C12 of side P against C7 of side N", -ATTENUATION * 1.0 * LSB_UV);

        $display("afe_tb: %0d failures", failures);
        if (failures != 0)
            $fatal(1, "afe_tb failed");
        $finish;
    end

endmodule
