// Counts rising SW_LV edges over a window of WIN bench-clock cycles and flags the count against LO and HI.
`timescale 1ns / 1ps

module edge_counter (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        SW_LV,
    input  logic [15:0] WIN,       // window length in CLK cycles, 0 means 65536
    input  logic [7:0]  LO,
    input  logic [7:0]  HI,
    output logic [7:0]  COUNT,
    output logic        DONE,
    output logic        IN_RANGE
);

    // SYNCHRONISER
    // The line is held inverted, so the reset state reads high and a line that is
    // already high at reset release does not count as an edge.
    logic sw_low_meta;
    logic sw_low_sync;
    logic sw_low_last;
    logic rise;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            sw_low_meta <= 1'b0;
            sw_low_sync <= 1'b0;
            sw_low_last <= 1'b0;
        end else begin
            sw_low_meta <= ~SW_LV;
            sw_low_sync <= sw_low_meta;
            sw_low_last <= sw_low_sync;
        end
    end

    assign rise = sw_low_last & ~sw_low_sync;

    // WINDOW AND COUNT
    logic [15:0] cycle;
    logic [7:0]  running;
    logic [7:0]  total;
    logic        window_end;

    assign total      = (rise && running != 8'hff) ? running + 8'd1 : running;
    assign window_end = (cycle == WIN - 16'd1);

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            cycle    <= '0;
            running  <= '0;
            COUNT    <= '0;
            DONE     <= 1'b0;
            IN_RANGE <= 1'b0;
        end else if (window_end) begin
            cycle    <= '0;
            running  <= '0;
            COUNT    <= total;
            DONE     <= 1'b1;
            IN_RANGE <= (total >= LO) && (total <= HI);
        end else begin
            cycle    <= cycle + 16'd1;
            running  <= total;
            DONE     <= 1'b0;
        end
    end

endmodule
