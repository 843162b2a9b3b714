// ------------------------------------------------------------------------------
// tetrarange_cosim.sv  d_cosim wrapper with its own 4 MHz clock
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tetrarange_cosim (
    input  wire  [5:0]  in_vec,
    output wire  [17:0] out_vec
);

    localparam real HALF_PERIOD_NS = 125.0;

    // ------------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------------

    // The clock stays inside Icarus, so its edges never force an analog time
    // step. Only output changes reach ngspice.
    logic clk;

    initial begin
        clk = 1'b0;
        forever #(HALF_PERIOD_NS) clk = ~clk;
    end

    // ------------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------------

    logic       f1_n, f2, f3_n, f4_n, f5_n, f6, strobe, cv, hold_valid, search_done, overrange,
                reversed;
    logic [2:0] sel;
    logic [1:0] range;

    tetrarange_ctrl ctrl (
        .clk         (clk),
        .rst_n       (in_vec[5]),
        .auto_range  (in_vec[4]),
        .cv_mode     (in_vec[3]),
        .range_strap (in_vec[2:1]),
        .decision    (in_vec[0]),
        .f1_n        (f1_n),
        .f2          (f2),
        .f3_n        (f3_n),
        .f4_n        (f4_n),
        .f5_n        (f5_n),
        .f6          (f6),
        .sel         (sel),
        .strobe      (strobe),
        .range       (range),
        .cv          (cv),
        .hold_valid  (hold_valid),
        .search_done (search_done),
        .overrange   (overrange),
        .reversed    (reversed)
    );

    // ------------------------------------------------------------------------------
    // Falling-edge marker
    // ------------------------------------------------------------------------------

    // The strobe rises on a falling edge, and ngspice needs an analog time
    // point there, or the output lands inside a step that it may still cut
    // back behind Icarus. arm toggles just after each rising edge that enables
    // a strobe, so that the deck can place time points on that falling edge
    // alone rather than on every one.
    logic arm = 1'b0;

    always @(posedge clk) begin
        #0.001;
        if (ctrl.strobe_enable)
            arm = ~arm;
    end

    // ngspice maps the first node of a d_cosim port list to the MSB, so the
    // instance lists its nodes in the order of these concatenations.
    assign out_vec = {f1_n, f2, f3_n, f4_n, f5_n, f6, sel, strobe, range, cv,
                      hold_valid, search_done, overrange, reversed, arm};

endmodule
