// Controller as seen by ngspice's d_cosim through Icarus (vvp)
//
// d_cosim numbers the bits of each vector port from its most significant bit, and its Icarus
// interface passes at most 32 bits a port, so the 37 outputs are split in two vectors, the
// 25 that drive the analog macro and the 12 digital ones.

`timescale 1ns / 1ps

module ligaro_ctrl_cosim (
    input  logic [3:0]  ctrl_in,
    output logic [24:0] macro_out,
    output logic [11:0] digital_out
);

    logic        sample, cal_reset, comp_en, valid, cal_done;
    logic [10:0] dac_p, dac_n;
    logic [9:0]  data;

    ligaro_ctrl ctrl (
        .clk      (ctrl_in[0]),
        .rst_n    (ctrl_in[1]),
        .cal_skip (ctrl_in[2]),
        .comp     (ctrl_in[3]),
        .sample   (sample),
        .cal_reset(cal_reset),
        .comp_en  (comp_en),
        .dac_p    (dac_p),
        .dac_n    (dac_n),
        .data     (data),
        .valid    (valid),
        .cal_done (cal_done)
    );

    // First bit first: sample, cal_reset, comp_en, dac_p2..dac_p12, dac_n2..dac_n12
    always_comb begin
        macro_out[24] = sample;
        macro_out[23] = cal_reset;
        macro_out[22] = comp_en;
        for (int i = 0; i < 11; i++) begin
            macro_out[21 - i] = dac_p[i];
            macro_out[10 - i] = dac_n[i];
        end
    end

    // data0..data9, valid, cal_done
    always_comb begin
        for (int i = 0; i < 10; i++)
            digital_out[11 - i] = data[i];
        digital_out[1] = valid;
        digital_out[0] = cal_done;
    end

endmodule
