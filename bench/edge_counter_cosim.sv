// Edge counter with the window and bounds of the switching bench, for co-simulation under ngspice.
`timescale 1ns / 1ps

// A 50 MHz clock and WIN of 250 give a 5 us window. LO and HI are the edge counts of 0.7
// and 3.5 MHz over that window, rounded inward.
module edge_counter_cosim #(
    parameter int WIN = 250,
    parameter int LO  = 4,
    parameter int HI  = 17
) (
    input  logic [2:0] digital_in,     // CLK, RST_N, SW_LV
    output logic [9:0] digital_out     // COUNT, DONE, IN_RANGE
);

    edge_counter counter (
        .CLK(digital_in[2]),
        .RST_N(digital_in[1]),
        .SW_LV(digital_in[0]),
        .WIN(16'(WIN)),
        .LO(8'(LO)),
        .HI(8'(HI)),
        .COUNT(digital_out[9:2]),
        .DONE(digital_out[1]),
        .IN_RANGE(digital_out[0])
    );

endmodule
