// ------------------------------------------------------------------------------
// tetrarange_cosim.sv  d_cosim wrapper with its own 4 MHz clock
// ------------------------------------------------------------------------------
//
// ngspice maps the first node of a d_cosim port list to the most significant
// bit of the Verilog vector, so the instance lists the nodes in the order of
// the concatenations below.
//
//   in  [4:0]   rst_n auto_range range_strap[1] range_strap[0] decision
//   out [12:0]  f1 f2 f3 f4 sel[1] sel[0] strobe range[1] range[0]
//               hold_valid search_done overrange reversed
//
// The clock is generated here rather than brought in from the deck, so that
// its edges never force analog time steps. Only output changes reach ngspice.

`timescale 1ns / 1ps

module tetrarange_cosim (
    input  wire  [4:0]  in_vec,
    output wire  [12:0] out_vec
);

    localparam real HALF_PERIOD_NS = 125.0;

    // ------------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------------

    logic clk;

    initial begin
        clk = 1'b0;
        forever #(HALF_PERIOD_NS) clk = ~clk;
    end

    // ------------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------------

    logic       f1, f2, f3, f4, strobe, hold_valid, search_done, overrange, reversed;
    logic [1:0] sel, range;

    tetrarange_ctrl ctrl (
        .clk         (clk),
        .rst_n       (in_vec[4]),
        .auto_range  (in_vec[3]),
        .range_strap (in_vec[2:1]),
        .decision    (in_vec[0]),
        .f1          (f1),
        .f2          (f2),
        .f3          (f3),
        .f4          (f4),
        .sel         (sel),
        .strobe      (strobe),
        .range       (range),
        .hold_valid  (hold_valid),
        .search_done (search_done),
        .overrange   (overrange),
        .reversed    (reversed)
    );

    assign out_vec = {f1, f2, f3, f4, sel, strobe, range,
                      hold_valid, search_done, overrange, reversed};

endmodule
