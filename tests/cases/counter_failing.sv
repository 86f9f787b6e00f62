`timescale 1ns / 1ps
module edge_counter_tb;
    initial begin
        $display("FAIL bounds: window 2 LO 5 HI 200 gave IN_RANGE 1");
        $display("failures = 3");
        $display("unknown_outputs = 1");
        $finish;
    end
endmodule
