// ------------------------------------------------------------------------------
// tetrarange_ctrl_tb.sv  self-checking testbench of the sequencer and model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tetrarange_ctrl_tb;

    // ------------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------------

    localparam real PERIOD    = 250.0;

    localparam logic [1:0] SEL_THR  = 2'b00;
    localparam logic [1:0] SEL_LOW  = 2'b01;
    localparam logic [1:0] SEL_HIGH = 2'b10;

    localparam logic [2:0] SEL_CV_HIGH = 3'b110;

    // switch patterns {f1, f2, f3, f4}, with F5 closed and F6 open unless a
    // CV conversion shifts C2b
    localparam logic [3:0] SW_INTEGRATE = 4'b0100;
    localparam logic [3:0] SW_ISOLATE   = 4'b1000;
    localparam logic [3:0] SW_REREF     = 4'b1010;
    localparam logic [3:0] SW_RELEASE   = 4'b1011;
    localparam logic [3:0] SW_RECONNECT = 4'b1000;
    localparam logic [3:0] SW_TRANSFER  = 4'b1100;

    localparam logic [1:0] PLATE_JOINED  = 2'b10;   // {f5, f6}
    localparam logic [1:0] PLATE_FLOAT   = 2'b00;
    localparam logic [1:0] PLATE_SHIFTED = 2'b01;

    localparam int REREF_CYCLES    = 7;
    localparam int RELEASE_CYCLES  = 2;
    localparam int RECOVERY_CYCLES = 48;

    localparam int MAX_REPORTED = 30;

    function automatic int integrate_cycles(input int code);
        return 8 << (3 * code);
    endfunction

    // cycles from one over-range check to the next
    function automatic int check_period(input int code);
        case (code)
            0:       return 4;
            1:       return 16;
            default: return 64;
        endcase
    endfunction

    // ------------------------------------------------------------------------------
    // Clock and device under test
    // ------------------------------------------------------------------------------

    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    logic       rst_n;
    logic       auto_range  = 1'b0;
    logic       cv_mode     = 1'b0;
    logic [1:0] range_strap = 2'd0;
    logic       decision;

    logic       f1_n, f2, f3_n, f4_n, f5_n, f6, strobe, cv, hold_valid, search_done, overrange,
                reversed;
    logic [2:0] sel;
    logic [1:0] range;

    tetrarange_ctrl dut (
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

    // switch states, 1 for closed
    wire        f1 = ~f1_n;
    wire        f3 = ~f3_n;
    wire        f4 = ~f4_n;
    wire        f5 = ~f5_n;

    // strobe is bit 7
    wire [16:0] outputs = {f1_n, f2, f3_n, f4_n, f5_n, f6, sel, strobe, range, cv,
                           hold_valid, search_done, overrange, reversed};
    wire [5:0]  switches = {f1, f2, f3, f4, f5, f6};

    // The inputs as the sequencer sees them, through two flops, so that the
    // checker takes a change at the same boundary as the sequencer.
    logic [4:0] inputs_meta, inputs_sync;

    always @(posedge clk) begin
        inputs_meta <= {cv_mode, auto_range, range_strap};
        inputs_sync <= inputs_meta;
    end

    // ------------------------------------------------------------------------------
    // Error counting
    // ------------------------------------------------------------------------------

    // cv_failures counts the failures of the CV scenarios and every failed
    // F5 or F6 check, wherever it falls.
    int failures       = 0;
    int reset_unknowns = 0;
    int cv_failures    = 0;
    bit cv_scenario    = 1'b0;

    task automatic fail(input string message, input bit plate = 1'b0);
        failures++;
        if (plate || cv_scenario)
            cv_failures++;
        if (failures <= MAX_REPORTED)
            $display("FAIL  %10.1f ns  %s", $realtime, message);
    endtask

    // The summary must stay the last output, so a failing run ends in a silent
    // $stop, which exits with status 1 under vvp -N.
    task automatic finish();
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("cv_failures = %0d", cv_failures);
        if (failures != 0 || reset_unknowns != 0 || cv_failures != 0)
            $stop(0);
        $finish(0);
    endtask

    task automatic check(input logic condition, input string message);
        if (condition !== 1'b1)
            fail(message);
    endtask

    // ------------------------------------------------------------------------------
    // Channel model
    // ------------------------------------------------------------------------------
    // The real-number model runs with its default parameters, the typical fit.

    real cell_current = 0.0;
    real hold, out, we, x, xb, double_layer;

    tetrarange_rnm channel (
        .f1_n         (f1_n),
        .f2           (f2),
        .f3_n         (f3_n),
        .f4_n         (f4_n),
        .f5_n         (f5_n),
        .f6           (f6),
        .sel          (sel),
        .strobe       (strobe),
        .decision     (decision),
        .cell_current (cell_current),
        .hold         (hold),
        .out          (out),
        .we           (we),
        .x            (x),
        .xb           (xb),
        .double_layer (double_layer)
    );

    task automatic set_current(input real amperes);
        cell_current = amperes;
    endtask

    // end of the last integration, and the first time the hold passed the low
    // tap once low_watch was set
    real integrate_end = 0.0;
    real low_reached   = -1.0;
    bit  low_watch     = 1'b0;

    always @(posedge f1_n or negedge f1_n)
        if (f1_n === 1'b0)
            integrate_end = $realtime;

    always @(hold)
        if (low_watch && low_reached < 0.0 && hold < channel.tap_low)
            low_reached = $realtime;

    always @(posedge strobe)
        if (sel[1:0] === 2'b11 || (^sel) === 1'bx)
            fail("strobe with no valid tap selected");

    // time that F1 spends closed between two integrations
    real reset_start = 0.0;
    int  reset_cycles = 0;

    always @(f1_n)
        if (f1_n === 1'b0)
            reset_start = $realtime;
        else if (f1_n === 1'b1)
            reset_cycles = $rtoi(($realtime - reset_start) / PERIOD + 0.5);

    // hold of each conversion, read at the end of hold_valid, and the lowest
    // hold in a CV conversion
    real last_held   = 0.0;
    real lowest_hold = 10.0;
    int  shifted_count = 0, unshifted_count = 0;

    always @(posedge hold_valid) begin
        #(2 * PERIOD - 5.0);
        last_held = hold;
    end

    always @(hold)
        if (cv_mode && hold < lowest_hold)
            lowest_hold = hold;

    always @(posedge hold_valid) begin
        #1;
        if (cv === 1'b1) begin
            if (f6 === 1'b1)
                shifted_count++;
            else
                unshifted_count++;
        end
    end

    // ------------------------------------------------------------------------------
    // Continuous checks
    // ------------------------------------------------------------------------------

    bit reset_seen = 1'b0;

    always @(negedge rst_n)
        reset_seen = 1'b1;

    // Icarus 13 returns 1 from $isunknown of a concatenation inside an automatic
    // task, so the reduction XOR is used, which is x when any bit is x or z.
    task automatic check_known(input string where);
        if (reset_seen && (^{outputs, strobe}) === 1'bx) begin
            reset_unknowns++;
            if (reset_unknowns <= MAX_REPORTED)
                $display("FAIL  %10.1f ns  unknown output %b %s", $realtime, {outputs, strobe}, where);
        end
    endtask

    always @(clk) begin
        #1 check_known("after a clock edge");
    end

    always @(rst_n) begin
        #1 check_known("after a reset edge");
    end

    always @(f2 or f3)
        if (f2 === 1'b1 && f3 === 1'b1)
            fail("F2 and F3 closed together");

    // F5 and F6 never closed together, F6 closed only in re-reference, and F5
    // open only in re-reference and release
    always @(f5_n or f6 or f1_n or f2 or f3_n or f4_n) begin
        #1;
        if (f5 === 1'b1 && f6 === 1'b1)
            fail("F5 and F6 closed together", 1'b1);
        if (f6 !== 1'b0 && switches[5:2] !== SW_REREF)
            fail($sformatf("F6 closed outside re-reference, switches %b", switches), 1'b1);
        if (f5 !== 1'b1 && switches[5:2] !== SW_REREF && switches[5:2] !== SW_RELEASE)
            fail($sformatf("F5 open outside re-reference and release, switches %b", switches), 1'b1);
    end

    // reset word, all low while rst_n is low
    always @(rst_n or clk or outputs) begin
        #1;
        if (rst_n === 1'b0 && {f1_n, f2, f3_n, f4_n, f5_n, f6, sel, strobe} !== 10'b0)
            fail($sformatf("reset: word %b, expected all low",
                           {f1_n, f2, f3_n, f4_n, f5_n, f6, sel, strobe}));
    end

    // The strobe must rise only on a falling clock edge and fall only on a
    // rising one, so any other strobe edge is a glitch.
    always @(posedge strobe)
        if (clk !== 1'b0)
            fail("strobe rose while the clock was high");

    always @(negedge strobe)
        if (clk !== 1'b1 && rst_n === 1'b1)
            fail("strobe fell while the clock was low");

    // Every edge that can move the hold (a switch, the tap or the strobe) lies
    // a whole cycle or more outside hold_valid, and the status that the ADC
    // reads with the hold stays put while hold_valid is high. The outputs are
    // sampled 1 ns after each clock edge, because the sequencer's default
    // assignments give zero-width pulses in the simulator.
    logic [9:0] moving_last;
    logic [5:0] status_last;
    logic       valid_last;
    realtime    last_move = -1.0e9;
    realtime    last_valid_fall = -1.0e9;

    always @(clk) begin : window_check
        logic [9:0] moving;
        logic [5:0] status;
        realtime    edge_time;
        bit         moved;

        #1;
        edge_time = $realtime - 1.0;
        moving    = {f1_n, f2, f3_n, f4_n, f5_n, f6, sel, strobe};
        status    = {range, cv, overrange, reversed, search_done};
        moved     = moving !== moving_last;
        if (rst_n === 1'b1) begin
            if (moved && (hold_valid === 1'b1 || valid_last === 1'b1))
                fail($sformatf("a switch, the tap or the strobe moved at an edge of hold_valid or inside it (%b)",
                               moving));
            if (hold_valid === 1'b1 && valid_last !== 1'b1 && edge_time - last_move < PERIOD)
                fail("hold_valid rose within a cycle after a switch, the tap or the strobe moved");
            if (moved && edge_time - last_valid_fall < PERIOD)
                fail("a switch, the tap or the strobe moved within a cycle after hold_valid fell");
            if (hold_valid === 1'b1 && status !== status_last)
                fail($sformatf("status changed inside hold_valid: %b, before %b", status, status_last));
        end
        if (moved)
            last_move = edge_time;
        if (valid_last === 1'b1 && hold_valid !== 1'b1)
            last_valid_fall = edge_time;
        moving_last = moving;
        status_last = status;
        valid_last  = hold_valid;
    end

    // ------------------------------------------------------------------------------
    // Sequence checker
    // ------------------------------------------------------------------------------

    // The checker walks the phase table in step with the device and keeps its own
    // copy of the search. It takes the inputs through its own two flops, so they
    // may change at any time away from a rising edge.
    typedef struct packed {
        int  number;
        int  code;
        int  length;
        int  release_cycles;
        bit  cv;
        bit  tripped;
        bit  tripped_low;
        bit  end_trip;
        bit  reversed_seen;
        bit  reversed;
        bit  settled;
        bit  settled_reversed;
        bit  is_small;
    } conversion_t;

    conversion_t last;
    event        conversion_done;
    event        integrate_started;
    int          conversion_number = 0;

    bit model_auto      = 1'b0;
    bit model_searching = 1'b1;
    bit model_reversed  = 1'b0;
    int model_range     = 0;
    int model_count     = 0;
    int model_votes     = 0;
    int model_settled   = 0;

    task automatic step_cycle(input logic [5:0] switches_expected,
                              input logic [2:0] sel_expected,
                              input logic       strobe_expected,
                              input logic       hold_valid_expected,
                              input string      phase_name);
        logic [16:0] early;

        @(posedge clk);
        #60;
        early = outputs;
        if (switches !== switches_expected)
            fail($sformatf("%s: switches %b, expected %b", phase_name, switches, switches_expected),
                 switches[1:0] !== switches_expected[1:0]);
        if (sel !== sel_expected)
            fail($sformatf("%s: sel %b, expected %b", phase_name, sel, sel_expected));
        if (hold_valid !== hold_valid_expected)
            fail($sformatf("%s: hold_valid %b, expected %b", phase_name, hold_valid, hold_valid_expected));
        if (strobe !== 1'b0)
            fail($sformatf("%s: strobe high in the first half cycle", phase_name));

        #130;
        if (strobe !== strobe_expected)
            fail($sformatf("%s: strobe %b in the second half cycle, expected %b",
                           phase_name, strobe, strobe_expected));
        if ({early[16:8], early[6:0]} !== {outputs[16:8], outputs[6:0]})
            fail($sformatf("%s: outputs changed within the cycle", phase_name));
    endtask

    task automatic check_status(input conversion_t conversion, input string phase_name);
        if (range !== 2'(conversion.code))
            fail($sformatf("%s: range %0d, expected %0d", phase_name, range, conversion.code));
        if (cv !== conversion.cv)
            fail($sformatf("%s: cv %b, expected %b", phase_name, cv, conversion.cv));
        if (overrange !== conversion.tripped)
            fail($sformatf("%s: overrange %b, expected %b", phase_name, overrange, conversion.tripped));
        if (search_done !== conversion.settled)
            fail($sformatf("%s: search_done %b, expected %b", phase_name, search_done, conversion.settled));
        if (reversed !== conversion.reversed)
            fail($sformatf("%s: reversed %b, expected %b", phase_name, reversed, conversion.reversed));
    endtask

    task automatic model_restart();
        model_searching = 1'b1;
        model_reversed  = 1'b0;
        model_range     = 0;
        model_count     = 0;
        model_votes     = 0;
        model_settled   = 0;
    endtask

    task automatic model_boundary(inout conversion_t conversion);
        logic [1:0] strap;
        logic       auto, cv_now;

        {cv_now, auto, strap} = inputs_sync;
        auto = auto && !cv_now;
        conversion.cv               = cv_now;
        conversion.settled          = 1'b0;
        conversion.settled_reversed = 1'b0;
        if (!auto) begin
            conversion.code = strap;
        end else if (!model_auto) begin
            model_restart();
            conversion.code = 0;
        end else begin
            conversion.code             = model_range;
            conversion.settled          = !model_searching;
            conversion.settled_reversed = !model_searching && model_reversed;
        end
        model_auto = auto;
    endtask

    task automatic model_search(input conversion_t conversion);
        if (!model_auto)
            return;

        if (conversion.tripped_low || (conversion.tripped && !model_searching)) begin
            model_restart();
        end else if (model_searching && conversion.reversed_seen) begin
            if (model_range > 0)
                model_range--;
            model_searching = 1'b0;
            model_reversed  = 1'b1;
            model_count     = 0;
            model_votes     = 0;
            model_settled   = 0;
        end else if (model_searching) begin
            model_count++;
            model_votes += conversion.is_small;
            if (model_count == 4) begin
                if (model_votes >= 3)
                    model_range++;
                if (model_votes < 3 || model_range == 3) begin
                    model_searching = 1'b0;
                    model_settled   = 0;
                end
                model_count = 0;
                model_votes = 0;
            end
        end else begin
            model_settled++;
            if (model_settled == 16)
                model_restart();
        end
    endtask

    task automatic run_conversion();
        conversion_t conversion;
        logic        decision_thr, decision_high;
        logic        strobe_expected;
        logic [1:0]  tap;
        logic [2:0]  sel_expected;
        logic [1:0]  plate_reref, plate_shift;
        int          cycles, period, position;
        bit          high_first, shift, cv_short;

        conversion.number        = ++conversion_number;
        conversion.tripped       = 1'b0;
        conversion.tripped_low   = 1'b0;
        conversion.end_trip      = 1'b0;
        conversion.reversed_seen = 1'b0;
        model_boundary(conversion);
        conversion.reversed = conversion.settled_reversed;
        cycles   = integrate_cycles(conversion.code);
        period   = check_period(conversion.code);
        cv_short = conversion.cv && conversion.code == 0;

        // integrate
        // Icarus 13 ignores a break from a loop body that declares variables,
        // so the per-cycle expectations are declared above.
        // A check strobes in cycles 1 and 3 of its period. Every other check
        // takes high first, and sel holds its tap from one check to the next.
        // Ranges 2 to 4 end with a check of their own in the last four cycles,
        // low first; on range 1 the second check is the end check, whose low
        // strobe falls in isolate rather than in the last cycle. Range 1 in
        // CV mode strobes cv_low in cycles 1 and 7 and cv_high in cycle 3.
        conversion.length = 0;
        tap               = SEL_THR;
        for (int k = 0; k < cycles; k++) begin
            strobe_expected = 1'b0;
            if (cv_short) begin
                tap             = (k == 2 || k == 3) ? SEL_HIGH : SEL_LOW;
                strobe_expected = k == 1 || k == 3 || k == 7;
            end else if (conversion.code != 0 && k >= cycles - 4) begin
                position   = k - (cycles - 4);
                high_first = 1'b0;
            end else begin
                position   = k % period;
                high_first = (k / period) % 2 == 1;
            end
            if (!cv_short && position < 4) begin
                tap             = ((position >= 2) ^ high_first) ? SEL_HIGH : SEL_LOW;
                strobe_expected = (position % 2 == 1) && !(conversion.code == 0 && k == cycles - 1);
            end
            sel_expected = {conversion.cv, tap};
            step_cycle({SW_INTEGRATE, PLATE_JOINED}, sel_expected, strobe_expected, 1'b0, "integrate");
            conversion.length++;
            if (k == 0)
                -> integrate_started;

            if (strobe_expected && tap == SEL_LOW && decision == 1'b0) begin
                conversion.tripped     = 1'b1;
                conversion.tripped_low = 1'b1;
            end
            if (strobe_expected && tap == SEL_HIGH && decision == 1'b1) begin
                conversion.tripped       = 1'b1;
                conversion.reversed_seen = 1'b1;
                conversion.reversed      = 1'b1;
            end
            if (conversion.tripped)
                break;
        end

        // A CV conversion that did not over-range shifts C2b: F5 open through
        // re-reference and release cycle 0, F6 closed in re-reference cycles 1 to 6.
        shift       = conversion.cv && !conversion.tripped;
        plate_reref = shift ? PLATE_FLOAT : PLATE_JOINED;

        // isolate and re-reference, with the low check in isolate on range 1,
        // the thr and high checks outside CV mode, and the cv_high check in
        // cycle 0 on CV range 1. A high decision there flags the conversion
        // and cancels the shift from cycle 1 on.
        step_cycle({SW_ISOLATE, PLATE_JOINED},
                   cv_short ? SEL_CV_HIGH : {1'b0, conversion.code == 0 ? SEL_LOW : SEL_THR},
                   !conversion.cv && conversion.code == 0, 1'b0, "isolate");
        check_status(conversion, "isolate");
        if (!conversion.cv && conversion.code == 0 && decision === 1'b0) begin
            conversion.end_trip    = !conversion.tripped;
            conversion.tripped     = 1'b1;
            conversion.tripped_low = 1'b1;
        end
        step_cycle({SW_REREF, plate_reref}, cv_short ? SEL_CV_HIGH : {1'b0, SEL_THR}, cv_short, 1'b0,
                   "re-reference 0");
        if (cv_short && decision === 1'b1) begin
            conversion.end_trip = !conversion.tripped;
            conversion.tripped  = 1'b1;
            conversion.reversed = 1'b1;
            shift               = 1'b0;
        end
        plate_shift = shift ? PLATE_SHIFTED : PLATE_JOINED;
        plate_reref = shift ? PLATE_FLOAT : PLATE_JOINED;
        step_cycle({SW_REREF, plate_shift}, SEL_THR, !conversion.cv, 1'b0, "re-reference 1");
        check_status(conversion, "re-reference 1");
        decision_thr = decision;
        step_cycle({SW_REREF, plate_shift}, conversion.cv ? SEL_THR : SEL_HIGH, !conversion.cv, 1'b0,
                   "re-reference 2");
        check_status(conversion, "re-reference 2");
        decision_high = decision;
        step_cycle({SW_REREF, plate_shift}, SEL_THR, 1'b0, 1'b0, "re-reference 3");
        if (!conversion.cv) begin
            conversion.reversed_seen = conversion.reversed_seen || decision_high;
            conversion.reversed      = conversion.reversed || decision_high;
            conversion.is_small      = decision_thr && !decision_high;
        end
        check_status(conversion, "re-reference 3");
        step_cycle({SW_REREF, plate_shift}, SEL_THR, 1'b0, 1'b1, "re-reference 4");
        check_status(conversion, "re-reference 4");
        step_cycle({SW_REREF, plate_shift}, SEL_THR, 1'b0, 1'b1, "re-reference 5");
        check_status(conversion, "re-reference 5");
        step_cycle({SW_REREF, plate_shift}, SEL_THR, 1'b0, 1'b0, "re-reference 6");

        // release, lengthened after an over-range, and reconnect
        conversion.release_cycles = RELEASE_CYCLES + (conversion.tripped ? RECOVERY_CYCLES : 0);
        step_cycle({SW_RELEASE, plate_reref}, SEL_THR, 1'b0, 1'b0, "release 0");
        for (int k = 1; k < conversion.release_cycles; k++)
            step_cycle({SW_RELEASE, PLATE_JOINED}, SEL_THR, 1'b0, 1'b0, "release");
        step_cycle({SW_RECONNECT, PLATE_JOINED}, SEL_THR, 1'b0, 1'b0, "reconnect 0");
        step_cycle({SW_TRANSFER, PLATE_JOINED}, SEL_THR, 1'b0, 1'b0, "reconnect 1");
        step_cycle({SW_TRANSFER, PLATE_JOINED}, SEL_THR, 1'b0, 1'b0, "reconnect 2");
        check_status(conversion, "reconnect 2");

        model_search(conversion);
        last = conversion;
        -> conversion_done;
    endtask

    task automatic run_from_reset();
        int release_cycles;

        model_auto     = 1'b0;
        release_cycles = 0;
        while (1) begin
            @(posedge clk);
            #60;
            if (switches === {SW_RECONNECT, PLATE_JOINED})
                break;
            if (switches !== {SW_RELEASE, PLATE_JOINED})
                fail($sformatf("after reset: switches %b, expected release", switches));
            release_cycles++;
            if (release_cycles > 4) begin
                fail("after reset: release lasts more than 4 cycles");
                break;
            end
        end
        if (release_cycles < 2)
            fail($sformatf("after reset: release lasts %0d cycles", release_cycles));

        #130;
        step_cycle({SW_TRANSFER, PLATE_JOINED}, SEL_THR, 1'b0, 1'b0, "first reconnect 1");
        step_cycle({SW_TRANSFER, PLATE_JOINED}, SEL_THR, 1'b0, 1'b0, "first reconnect 2");
        forever
            run_conversion();
    endtask

    always begin : sequence_checker
        wait (rst_n === 1'b1);
        run_from_reset();
    end

    always @(negedge rst_n)
        disable sequence_checker;

    // ------------------------------------------------------------------------------
    // Scenario helpers
    // ------------------------------------------------------------------------------

    task automatic apply_reset(input int cycles);
        @(negedge clk);
        #20 rst_n = 1'b0;
        #2;
        check(switches === {SW_RELEASE, PLATE_JOINED}, "reset: switches not at the reset state without a clock edge");
        repeat (cycles) begin
            @(posedge clk);
            #60;
            check(switches === {SW_RELEASE, PLATE_JOINED}, "reset: switches left the reset state");
            check(strobe === 1'b0 && hold_valid === 1'b0, "reset: strobe or hold_valid asserted");
            check({range, cv, search_done, overrange, reversed} === 6'b0, "reset: status not cleared");
        end
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic wait_conversions(input int count);
        repeat (count)
            @(conversion_done);
    endtask

    // Run until the search reports done and return the range it chose.
    task automatic wait_search_done(input int limit, output int code, output int taken);
        code  = -1;
        taken = 0;
        while (taken < limit) begin
            @(conversion_done);
            taken++;
            if (last.settled) begin
                code = last.code;
                return;
            end
        end
    endtask

    task automatic search_case(input string label, input real amperes, input int expected_code);
        int code, taken;

        auto_range = 1'b1;
        set_current(amperes);
        apply_reset(4);
        wait_search_done(40, code, taken);
        $display("      %-18s range %0d after %0d conversions", label, code + 1, taken);
        check(code == expected_code,
              $sformatf("%s: search ended on range %0d, expected %0d", label, code + 1, expected_code + 1));
    endtask

    // Four range-1 conversions, each small (0.2 uA) or not (3 uA) as the pattern
    // says, then the range of the fifth. The current is switched just after each
    // integration starts. The cases run with a 100 pF double layer, the
    // smallest that the specification names: with 1 nF the charge that a 3 uA
    // step leaves on the double layer moves the next hold by more than the step
    // itself does, and the decisions would follow the history of the current.
    task automatic vote_case(input logic [3:0] pattern, input int expected_code);
        auto_range = 1'b1;
        set_current(3e-6);
        apply_reset(4);
        for (int n = 3; n >= 0; n--) begin
            @(integrate_started);
            set_current(pattern[n] ? 0.2e-6 : 3e-6);
        end
        @(conversion_done);
        @(conversion_done);
        $display("      small votes %b    range %0d next", pattern, last.code + 1);
        check(last.code == expected_code,
              $sformatf("votes %b: next range %0d, expected %0d", pattern, last.code + 1, expected_code + 1));
    endtask

    function automatic real abs_real(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Search from reset with a reversed current: it must end on the range
    // below the first reversed trip, or on range 1, with both flags raised.
    task automatic reversed_case(input string label, input real amperes, input int expected_code);
        int code, taken, highest_code;

        auto_range = 1'b1;
        cv_mode    = 1'b0;
        set_current(amperes);
        apply_reset(4);
        wait_search_done(40, code, taken);
        $display("      %-18s range %0d after %0d conversions, reversed %b", label, code + 1, taken,
                 last.reversed);
        check(code == expected_code,
              $sformatf("%s: search ended on range %0d, expected %0d", label, code + 1, expected_code + 1));
        check(last.settled && last.reversed, $sformatf("%s: search_done and reversed not both set", label));

        highest_code = 0;
        repeat (40) begin
            @(conversion_done);
            if (last.code > highest_code)
                highest_code = last.code;
        end
        check(highest_code <= expected_code + 1,
              $sformatf("%s: search climbed to range %0d", label, highest_code + 1));
    endtask

    // Three conversions on the strap with a current past the span: each is
    // flagged, and none is shifted. The double layer takes the step at first
    // (2.3 us with 1 nF), so the conversion in which it starts is not counted.
    // end_trips returns how many were flagged only by the range-1 check on the
    // finished hold, in isolate or, in CV mode, in re-reference.
    task automatic overrange_case(input string label, input real amperes, input bit cv_wanted,
                                  output int end_trips);
        int tripped_count, shortest, shifted_before;

        @(conversion_done);
        set_current(amperes);
        @(conversion_done);
        tripped_count  = 0;
        end_trips      = 0;
        shortest       = 8;
        shifted_before = shifted_count;
        repeat (3) begin
            @(conversion_done);
            check(last.cv == cv_wanted, $sformatf("%s: cv %b", label, last.cv));
            tripped_count += last.tripped;
            end_trips     += last.end_trip;
            if (last.length < shortest)
                shortest = last.length;
        end
        $display("      %-18s %0d of 3 flagged, %0d on the finished hold, shortest integration %0d cycles",
                 label, tripped_count, end_trips, shortest);
        check(tripped_count == 3, $sformatf("%s: %0d of 3 conversions flagged", label, tripped_count));
        check(shifted_count == shifted_before,
              $sformatf("%s: %0d flagged conversions shifted", label, shifted_count - shifted_before));
        check(last.release_cycles == RELEASE_CYCLES + RECOVERY_CYCLES,
              $sformatf("%s: release of %0d cycles after an over-range", label, last.release_cycles));
        set_current(0.0);
        wait_conversions(2);
    endtask

    // CV hold on range 1 against the model's own zero, vref*C2b/(C2 + Chold)
    // below vref, less I*T/(C1 + C2). 15 mV catches a missing shift (0.5 V)
    // and a swapped sign or a factor of two of the current.
    task automatic cv_case(input string label, input real amperes);
        real zero, expected;

        set_current(amperes);
        wait_conversions(6);
        zero     = channel.vref - channel.vref * channel.c2b / (channel.c2 + channel.c_hold);
        expected = zero - amperes * 8.0 * PERIOD * 1e-9 / (channel.c1 + channel.c2);
        $display("      %-18s held %.4f V, expected %.4f V", label, last_held, expected);
        check(last.cv && !last.tripped && abs_real(last_held - expected) < 15e-3,
              $sformatf("CV %s: held %.4f V, expected %.4f V", label, last_held, expected));
    endtask

    // ------------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------------

    initial begin
        int  code, taken, end_trips;
        real unregulated, settled_held;
        int  step_cycles[4];

        // reset from time zero
        rst_n = 1'b0;
        #1;
        check(switches === {SW_RELEASE, PLATE_JOINED}, "reset: switches not at the reset state at time zero");
        check({f1_n, f2, f3_n, f4_n, f5_n, f6, sel, strobe} === 10'b0, "reset: word not all low at time zero");
        repeat (6) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        // strapped ranges and changes at the boundary
        $display("test  strapped ranges 1 to 4, 5 nA");
        set_current(5e-9);
        for (int code_strap = 0; code_strap < 4; code_strap++) begin
            @(integrate_started);
            range_strap = 2'(code_strap);
            @(conversion_done);
            check(last.code == (code_strap + 3) % 4 || code_strap == 0,
                  "strap: change took effect inside a conversion");
            wait_conversions(2);
            check(last.code == code_strap, $sformatf("strap: range %0d not reached", code_strap + 1));
        end

        // asynchronous reset in mid-integration
        $display("test  reset during integration");
        @(integrate_started);
        repeat (3) @(posedge clk);
        apply_reset(3);
        range_strap = 2'd0;
        wait_conversions(1);

        // searches
        $display("test  range search");
        search_case("3 uA",    3e-6,  0);
        search_case("0.4 uA",  0.4e-6, 1);
        search_case("50 nA",   50e-9, 2);
        search_case("8 nA",    8e-9,  3);

        // vote count
        $display("test  three of four votes");
        channel.cdl = 100e-12;
        vote_case(4'b1010, 0);
        vote_case(4'b1101, 1);
        vote_case(4'b0111, 1);
        channel.cdl = 1e-9;

        // restart after 16 settled conversions
        $display("test  restart after 16 conversions");
        search_case("3 uA",    3e-6,  0);
        for (int n = 1; n < 16; n++) begin
            @(conversion_done);
            check(last.settled && last.code == 0, "restart: settled run shorter than 16 conversions");
        end
        @(conversion_done);
        check(!last.settled && last.code == 0, "restart: search did not restart on range 1");
        wait_search_done(8, code, taken);
        check(code == 0 && taken == 4, "restart: second search did not end on range 1 after 4 conversions");

        // current step on range 4
        // The step times put the low-tap crossing at four phases of the check
        // period, one of them just after a low check.
        $display("test  step from 10 nA to 0.4 uA on range 4");
        step_cycles = '{22, 40, 62, 84};
        foreach (step_cycles[n]) begin
            search_case("10 nA",   10e-9, 3);
            @(integrate_started);
            repeat (step_cycles[n]) @(posedge clk);
            low_reached = -1.0;
            low_watch   = 1'b1;
            set_current(0.4e-6);
            @(conversion_done);
            low_watch   = 1'b0;
            unregulated = integrate_end - low_reached;
            $display("      step after %0d cycles: tripped after %0d of 4096, %0.2f us after the low tap",
                     step_cycles[n], last.length, unregulated * 1e-3);
            check(last.code == 3 && last.tripped && last.length < 4096,
                  "step: range-4 integration did not end early with overrange");
            check(low_reached > 0.0 && unregulated > 0.0 && unregulated <= 67 * PERIOD,
                  "step: integration ended more than one check period after the low tap");
        end
        @(conversion_done);
        check(last.code == 0 && !last.settled, "step: search did not restart on range 1");
        wait_search_done(20, code, taken);
        check(code == 1, "step: search did not settle on range 2");

        // reversed current
        $display("test  reversed current ends the search");
        reversed_case("-50 nA", -50e-9, 1);
        reversed_case("-1 uA",  -1e-6,  0);
        reversed_case("-2 uA",  -2e-6,  0);

        // over-range on range 1, then the reset extension and recovery
        $display("test  over-range on range 1");
        auto_range  = 1'b0;
        range_strap = 2'd0;
        set_current(5e-6);
        apply_reset(4);
        wait_conversions(4);
        settled_held = last_held;
        // Range 1 strobes the low tap in cycle 1 and in isolate. 20 uA passes
        // it after cycle 1, so the check in isolate flags each conversion.
        overrange_case("20 uA", 20e-6, 1'b0, end_trips);
        check(end_trips == 3, $sformatf("20 uA: %0d of 3 flagged in isolate", end_trips));

        // The overload ends with the integration that it tripped, so that the
        // double layer recovers during the extension.
        @(conversion_done);
        set_current(20e-6);
        wait_conversions(1);
        @(negedge f1_n);
        set_current(5e-6);
        @(conversion_done);
        check(last.tripped, "recovery: 20 uA not flagged");
        @(integrate_started);
        $display("      %-18s F1 closed %0d cycles before the next integration", "recovery", reset_cycles);
        check(reset_cycles == 1 + REREF_CYCLES + RELEASE_CYCLES + RECOVERY_CYCLES + 3,
              $sformatf("recovery: F1 closed %0d cycles after an over-range", reset_cycles));
        @(conversion_done);
        $display("      %-18s first hold %.4f V, settled %.4f V", "5 uA after it", last_held, settled_held);
        check(!last.tripped && abs_real(last_held - settled_held) < 0.03,
              "recovery: first conversion after the over-range more than 3 % FS from the settled hold");
        @(integrate_started);
        check(reset_cycles == 1 + REREF_CYCLES + RELEASE_CYCLES + 3,
              $sformatf("recovery: F1 closed %0d cycles after a conversion in range", reset_cycles));

        // CV mode, entered in the middle of a conversion and left at a boundary
        $display("test  CV mode on range 1");
        cv_scenario = 1'b1;
        auto_range  = 1'b1;
        range_strap = 2'd0;
        set_current(0.0);
        apply_reset(4);
        wait_conversions(2);
        @(integrate_started);
        repeat (2) @(negedge clk);
        cv_mode = 1'b1;
        @(conversion_done);
        check(!last.cv, "cv_mode: taken inside a conversion");
        @(conversion_done);
        check(last.cv && last.code == 0 && !last.settled, "cv_mode: not taken at the next boundary");
        cv_case("0",        0.0);
        cv_case("+2.45 uA", 2.45e-6);
        cv_case("-2.45 uA", -2.45e-6);
        cv_case("+4.5 uA",  4.5e-6);
        cv_case("-4.5 uA",  -4.5e-6);

        // Just past the span, out passes cv_high after the integration's last
        // cv_high strobe in cycle 3, so only the check in re-reference flags it.
        overrange_case("CV +20 uA",  20e-6,   1'b1, end_trips);
        overrange_case("CV -20 uA",  -20e-6,  1'b1, end_trips);
        overrange_case("CV +8.5 uA", 8.5e-6,  1'b1, end_trips);
        overrange_case("CV -8.5 uA", -8.5e-6, 1'b1, end_trips);
        check(end_trips == 3, $sformatf("CV -8.5 uA: %0d of 3 flagged in re-reference", end_trips));
        check(lowest_hold > 0.0, $sformatf("CV over-range: hold down to %.3f V", lowest_hold));

        // the search stays off in CV mode, on the strap
        range_strap = 2'd1;
        set_current(-50e-9);
        wait_conversions(3);
        check(last.cv && last.code == 1 && !last.settled && !last.tripped,
              "cv_mode: search not off, or strap range 2 not taken");

        // A change just ahead of a boundary reaches the sequencer after it, so it
        // takes effect one conversion later.
        @(conversion_done);
        cv_mode = 1'b0;
        @(conversion_done);
        check(last.cv, "cv_mode: change ahead of a boundary taken within two cycles");
        @(conversion_done);
        check(!last.cv && last.code == 0 && !last.settled, "cv_mode: search did not restart on range 1");
        $display("      %0d CV conversions shifted, %0d over-ranged and not shifted", shifted_count,
                 unshifted_count);
        check(shifted_count > 0 && unshifted_count > 0, "cv_mode: shifted or unshifted case not run");
        cv_scenario = 1'b0;

        // back to straps and into the search again
        $display("test  auto_range off and on");
        auto_range  = 1'b0;
        range_strap = 2'd2;
        set_current(1e-9);
        wait_conversions(3);
        check(last.code == 2 && !last.settled, "mode: strap range 3 not taken");
        @(integrate_started);
        auto_range = 1'b1;
        wait_conversions(2);
        check(last.code == 0, "mode: search did not start on range 1");

        finish();
    end

    // ------------------------------------------------------------------------------
    // Watchdog
    // ------------------------------------------------------------------------------

    initial begin
        #200_000_000;
        fail("watchdog: run did not finish");
        finish();
    end

endmodule
