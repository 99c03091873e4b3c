// Behavioural stand-in for the kit's sg13g2_lgcp_1 clock gate, for Verilator only: the kit's
// Verilog model is built from UDPs, which Verilator does not read. Latch open while CLK is low.

`timescale 1ns/1ps

module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic CLK,
    input  logic GATE
);

    logic enable;

    always_latch
        if (!CLK)
            enable = GATE;

    assign GCLK = CLK & enable;

endmodule
