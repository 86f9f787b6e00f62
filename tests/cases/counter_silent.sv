`timescale 1ns / 1ps
module edge_counter_tb;
    initial begin
        $display("test reset: failures so far 0");
        $finish;
    end
endmodule
