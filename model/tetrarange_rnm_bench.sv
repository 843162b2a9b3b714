// ------------------------------------------------------------------------------
// tetrarange_rnm_bench.sv  model runs for the model bench and ramp
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tetrarange_rnm_bench;

    localparam real PERIOD      = 250.0;
    localparam real RESET_END   = 1000.0;   // ns, rst_n rises
    localparam real CELL_START  = 500.0;    // ns, once the reset state holds
    localparam real SETTLE      = 5.0;      // ns, a hold is read this early

    // ------------------------------------------------------------------------------
    // Run options
    // ------------------------------------------------------------------------------
    // +mode=search     auto_range from reset at +current, prints range
    // +mode=strapped   range +strap, +conversions at +current, prints each hold
    // +mode=cv         CV mode on range +strap, +conversions at +current, then
    //                  as many at -current, prints each hold
    // +mode=scan       CV mode on range +strap: +conversions at no current, then
    //                  a scan of the faradaic source and the double layer, prints
    //                  each hold with the source's mean current over its window
    // +mode=ramp       range +strap, +levels steps of current up to +current,
    //                  each held for +conversions, prints the last hold of each
    // +mode=phases     the switch phases of the transistor decks, no logic, one
    //                  row of node voltages a step

    string mode        = "strapped";
    real   current     = 0.0;
    int    strap       = 0;
    int    conversions = 10;
    int    levels      = 12;
    bit    phases      = 1'b0;

    // scan of the source potential E from e_start to e_end and back, volts
    real   e_start     = -0.2;
    real   e_end       = 0.2;
    real   e0          = 0.0;
    real   rate        = 0.1;      // V/s
    real   i_lim       = 7.5e-9;

    initial begin
        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("current=%f", current));
        void'($value$plusargs("strap=%d", strap));
        void'($value$plusargs("conversions=%d", conversions));
        void'($value$plusargs("levels=%d", levels));
        void'($value$plusargs("e_start=%f", e_start));
        void'($value$plusargs("e_end=%f", e_end));
        void'($value$plusargs("e0=%f", e0));
        void'($value$plusargs("rate=%f", rate));
        void'($value$plusargs("i_lim=%f", i_lim));
        phases = mode == "phases";
    end

    // ------------------------------------------------------------------------------
    // Sequencer and model
    // ------------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       auto_range = 1'b0;
    logic       cv_mode = 1'b0;
    logic [1:0] range_strap = 2'd0;
    logic       decision;
    real        cell_current = 0.0;

    logic       f1_n, f2, f3_n, f4_n, f5_n, f6, strobe, cv, hold_valid, search_done, overrange,
                reversed;
    logic [2:0] sel;
    logic [1:0] range;

    logic       p1_n = 1'b0, p2 = 1'b0, p3_n = 1'b0, p4_n = 1'b0;

    real hold, out, we, x, xb, double_layer;

    always #(PERIOD / 2) clk = ~clk;

    tetrarange_ctrl ctrl (
        .clk         (clk),
        .rst_n       (rst_n),
        .auto_range  (auto_range),
        .cv_mode     (cv_mode),
        .range_strap (range_strap),
        .decision    (decision),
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

    tetrarange_rnm channel (
        .f1_n         (phases ? p1_n : f1_n),
        .f2           (phases ? p2 : f2),
        .f3_n         (phases ? p3_n : f3_n),
        .f4_n         (phases ? p4_n : f4_n),
        .f5_n         (phases ? 1'b0 : f5_n),
        .f6           (phases ? 1'b0 : f6),
        .sel          (phases ? 3'b000 : sel),
        .strobe       (phases ? 1'b0 : strobe),
        .decision     (decision),
        .cell_current (cell_current),
        .hold         (hold),
        .out          (out),
        .we           (we),
        .x            (x),
        .xb           (xb),
        .double_layer (double_layer)
    );

    // ------------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------------

    task automatic start(input real amperes);
        #(CELL_START);
        cell_current = amperes;
        #(RESET_END - CELL_START);
        rst_n = 1'b1;
    endtask

    // hold of each conversion, read just before hold_valid falls
    task automatic next_hold(output real value);
        @(posedge hold_valid);
        #(2 * PERIOD - SETTLE);
        value = hold;
    endtask

    task automatic run_search();
        auto_range = 1'b1;
        start(current);
        fork
            begin
                @(posedge search_done);
                #(2 * PERIOD);
                $display("range = %0d", range + 1);
            end
            begin
                #(20_000_000);
                $display("error: the search for %g A did not end within 20 ms", current);
                $fatal(1);
            end
        join_any
        disable fork;
    endtask

    task automatic run_strapped();
        real value;
        range_strap = 2'(strap);
        start(current);
        for (int n = 1; n <= conversions; n++) begin
            next_hold(value);
            $display("conversion %0d range %0d current %.6e held %.9f", n, range + 1, cell_current, value);
            if (n == conversions)
                $display("held = %.9f", value);
        end
    endtask

    // The sign changes as release starts, as in the transistor deck.
    task automatic run_cv();
        real value;
        range_strap = 2'(strap);
        cv_mode     = 1'b1;
        start(current);
        for (int n = 1; n <= 2 * conversions; n++) begin
            next_hold(value);
            $display("conversion %0d range %0d current %.6e held %.9f", n, range + 1, cell_current, value);
            if (n == conversions) begin
                @(negedge f4_n);
                cell_current = -current;
            end
        end
    endtask

    // The source follows the scan in steps of one clock cycle. Its charge and
    // potential are summed over the cycles in which F1 is open, and their means
    // over the window are printed with the hold that follows.
    real source_charge = 0.0;
    real potential_sum = 0.0;
    int  window_cycles = 0;
    real potential     = 0.0;

    function automatic real sigmoid(input real e);
        return i_lim * (2.0 / (1.0 + $exp(-(e - e0) / 25.7e-3)) - 1.0);
    endfunction

    task automatic run_scan();
        real value, span, elapsed, slope, window_mean, window_potential;
        int  window_length;
        range_strap = 2'(strap);
        cv_mode     = 1'b1;
        start(0.0);
        for (int n = 1; n <= conversions; n++) begin
            next_hold(value);
            $display("zero %0d range %0d held %.9f", n, range + 1, value);
        end

        // from the start of an integration
        @(posedge f1_n);
        span = e_end - e_start;
        elapsed = 0.0;
        // The source is sampled in mid-cycle, away from the edges that move F1.
        #(PERIOD / 2);
        fork
            forever begin
                slope     = elapsed * rate < span ? rate : -rate;
                potential = elapsed * rate < span ? e_start + elapsed * rate
                                                  : e_end - (elapsed * rate - span);
                cell_current = sigmoid(potential) + channel.cdl * slope;
                if (f1_n === 1'b1) begin
                    source_charge += cell_current * PERIOD * 1e-9;
                    potential_sum += potential;
                    window_cycles++;
                end
                #(PERIOD);
                elapsed += PERIOD * 1e-9;
            end
            forever begin
                @(negedge f1_n);
                window_mean      = source_charge / (window_cycles * PERIOD * 1e-9);
                window_potential = potential_sum / window_cycles;
                window_length    = window_cycles;
                source_charge    = 0.0;
                potential_sum    = 0.0;
                window_cycles    = 0;
                next_hold(value);
                $display("scan %.6e %.6f %.6e %.9f %0d %0d", $realtime * 1e-9, window_potential, window_mean,
                         value, window_length, overrange);
            end
            begin
                #(2.0 * span / rate * 1e9);
            end
        join_any
        disable fork;
    endtask

    // A current level is set as an integration starts and held for
    // +conversions, so that the double layer settles; the last hold of each
    // level is printed.
    task automatic run_ramp();
        real value;
        range_strap = 2'(strap);
        start(0.0);
        for (int level = 1; level <= levels; level++) begin
            @(posedge f1_n);
            cell_current = current * real'(level) / real'(levels);
            repeat (conversions)
                next_hold(value);
            $display("conversion %0d range %0d current %.6e held %.9f", level, range + 1, cell_current, value);
        end
    endtask

    // the phases of bench/phases.inc on range 1: release 0-1, reconnect 2-4 (F2
    // from 3), integrate 5-12, isolate 13, re-reference 14-17
    task automatic run_phases();
        cell_current = current;
        #(RESET_END);
        for (int k = 0; k < conversions; k++) begin
            #(2 * PERIOD)            {p3_n, p4_n} = 2'b11;
            #(PERIOD)                p2 = 1'b1;
            #(2 * PERIOD)            p1_n = 1'b1;
            #(8 * PERIOD)            {p1_n, p2} = 2'b00;
            #(PERIOD)                p3_n = 1'b0;
            #(4 * PERIOD)            p4_n = 1'b0;
        end
        #(2 * PERIOD);
    endtask

    // one row a model step, just after it
    initial begin
        #(channel.step / 2.0 + 0.01);
        forever begin
            if (phases)
                $display("%.6e %.9f %.9f %.9f %.9f %.9f", $realtime * 1e-9, we, out, hold, x, double_layer);
            #(channel.step);
        end
    end

    initial begin
        #0.01;
        if (mode == "search")
            run_search();
        else if (mode == "strapped")
            run_strapped();
        else if (mode == "ramp")
            run_ramp();
        else if (mode == "cv")
            run_cv();
        else if (mode == "scan")
            run_scan();
        else if (phases) begin
            $display("time we out hold x dl");
            run_phases();
        end else begin
            $display("error: unknown mode %s", mode);
            $fatal(1);
        end
        $finish(0);
    end

endmodule
