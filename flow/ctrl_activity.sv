// Controller activity for the power estimate: a VCD of ctrl_tb.dut over eight conversion frames

`timescale 1ns / 1ps

module ctrl_activity;

    localparam int SETTLE_FRAMES = 16;
    localparam int FRAMES = 8;

    string file;

    // The window starts on a rise of sample, well after reset, and lasts whole frames.
    initial begin
        if (!$value$plusargs("activity=%s", file)) begin
            $display("ctrl_activity: no +activity=FILE given");
            $finish_and_return(1);
        end
        repeat (SETTLE_FRAMES) @(posedge ctrl_tb.sample);
        $dumpfile(file);
        $dumpvars(0, ctrl_tb.dut);
        repeat (FRAMES) @(posedge ctrl_tb.sample);
        $dumpflush;
        $display("ctrl_activity: %0d frames from %0.3f ns", FRAMES, $realtime - FRAMES * 16 * 6.25);
        $finish(0);
    end

endmodule
