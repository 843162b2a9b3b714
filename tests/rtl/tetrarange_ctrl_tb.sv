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

    // switch patterns {f1, f2, f3, f4}
    localparam logic [3:0] SW_INTEGRATE = 4'b0100;
    localparam logic [3:0] SW_ISOLATE   = 4'b1000;
    localparam logic [3:0] SW_REREF     = 4'b1010;
    localparam logic [3:0] SW_RELEASE   = 4'b1011;
    localparam logic [3:0] SW_RECONNECT = 4'b1000;
    localparam logic [3:0] SW_TRANSFER  = 4'b1100;

    localparam int MAX_REPORTED = 30;

    function automatic int integrate_cycles(input int code);
        return 8 << (3 * code);
    endfunction

    // cycles from one over-range check to the next
    function automatic int check_period(input int code);
        return code == 1 ? 16 : 64;
    endfunction

    // ------------------------------------------------------------------------------
    // Clock and device under test
    // ------------------------------------------------------------------------------

    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    logic       rst_n;
    logic       auto_range  = 1'b0;
    logic [1:0] range_strap = 2'd0;
    logic       decision;

    logic       f1_n, f2, f3_n, f4_n, strobe, hold_valid, search_done, overrange, reversed;
    logic [1:0] sel, range;

    tetrarange_ctrl dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .auto_range  (auto_range),
        .range_strap (range_strap),
        .decision    (decision),
        .f1_n        (f1_n),
        .f2          (f2),
        .f3_n        (f3_n),
        .f4_n        (f4_n),
        .sel         (sel),
        .strobe      (strobe),
        .range       (range),
        .hold_valid  (hold_valid),
        .search_done (search_done),
        .overrange   (overrange),
        .reversed    (reversed)
    );

    // switch states, 1 for closed
    wire        f1 = ~f1_n;
    wire        f3 = ~f3_n;
    wire        f4 = ~f4_n;

    wire [12:0] outputs = {f1_n, f2, f3_n, f4_n, sel, strobe, range,
                           hold_valid, search_done, overrange, reversed};
    wire [3:0]  switches = {f1, f2, f3, f4};

    // ------------------------------------------------------------------------------
    // Error counting
    // ------------------------------------------------------------------------------

    int failures       = 0;
    int reset_unknowns = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_REPORTED)
            $display("FAIL  %10.1f ns  %s", $realtime, message);
    endtask

    // The summary must stay the last output, so a failing run ends in a silent
    // $stop, which exits with status 1 under vvp -N.
    task automatic finish();
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        if (failures != 0 || reset_unknowns != 0)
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
    real hold, out, we, x, double_layer;

    tetrarange_rnm channel (
        .f1_n         (f1_n),
        .f2           (f2),
        .f3_n         (f3_n),
        .f4_n         (f4_n),
        .sel          (sel),
        .strobe       (strobe),
        .decision     (decision),
        .cell_current (cell_current),
        .hold         (hold),
        .out          (out),
        .we           (we),
        .x            (x),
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
        if (sel === 2'b11 || (^sel) === 1'bx)
            fail("strobe with no valid tap selected");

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

    // reset word, all low while rst_n is low
    always @(rst_n or clk or outputs) begin
        #1;
        if (rst_n === 1'b0 && {f1_n, f2, f3_n, f4_n, sel, strobe} !== 7'b0)
            fail($sformatf("reset: word %b, expected all low",
                           {f1_n, f2, f3_n, f4_n, sel, strobe}));
    end

    // The strobe must rise only on a falling clock edge and fall only on a
    // rising one, so any other strobe edge is a glitch.
    always @(posedge strobe)
        if (clk !== 1'b0)
            fail("strobe rose while the clock was high");

    always @(negedge strobe)
        if (clk !== 1'b1 && rst_n === 1'b1)
            fail("strobe fell while the clock was low");

    // ------------------------------------------------------------------------------
    // Sequence checker
    // ------------------------------------------------------------------------------

    // The checker walks the phase table in step with the device and keeps its own
    // copy of the search. Inputs change only in mid-integration, well ahead of the
    // boundary and of the two-flop synchronisers.
    typedef struct packed {
        int  number;
        int  code;
        int  length;
        bit  tripped;
        bit  reversed;
        bit  settled;
        bit  is_small;
    } conversion_t;

    conversion_t last;
    event        conversion_done;
    event        integrate_started;
    int          conversion_number = 0;

    bit model_auto      = 1'b0;
    bit model_searching = 1'b1;
    int model_range     = 0;
    int model_count     = 0;
    int model_votes     = 0;
    int model_settled   = 0;

    task automatic step_cycle(input logic [3:0] switches_expected,
                              input logic [1:0] sel_expected,
                              input logic       strobe_expected,
                              input logic       hold_valid_expected,
                              input string      phase_name);
        logic [12:0] early;

        @(posedge clk);
        #60;
        early = outputs;
        if (switches !== switches_expected)
            fail($sformatf("%s: switches %b, expected %b", phase_name, switches, switches_expected));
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
        if ({early[12:7], early[5:0]} !== {outputs[12:7], outputs[5:0]})
            fail($sformatf("%s: outputs changed within the cycle", phase_name));
    endtask

    task automatic check_status(input conversion_t conversion, input string phase_name);
        if (range !== 2'(conversion.code))
            fail($sformatf("%s: range %0d, expected %0d", phase_name, range, conversion.code));
        if (overrange !== conversion.tripped)
            fail($sformatf("%s: overrange %b, expected %b", phase_name, overrange, conversion.tripped));
        if (search_done !== conversion.settled)
            fail($sformatf("%s: search_done %b, expected %b", phase_name, search_done, conversion.settled));
        if (reversed !== conversion.reversed)
            fail($sformatf("%s: reversed %b, expected %b", phase_name, reversed, conversion.reversed));
    endtask

    task automatic model_boundary(inout conversion_t conversion);
        if (!auto_range) begin
            conversion.code    = range_strap;
            conversion.settled = 1'b0;
        end else if (!model_auto) begin
            model_searching    = 1'b1;
            model_range        = 0;
            model_count        = 0;
            model_votes        = 0;
            model_settled      = 0;
            conversion.code    = 0;
            conversion.settled = 1'b0;
        end else begin
            conversion.code    = model_range;
            conversion.settled = !model_searching;
        end
        model_auto = auto_range;
    endtask

    task automatic model_search(input conversion_t conversion);
        if (!model_auto)
            return;

        if (conversion.tripped) begin
            model_searching = 1'b1;
            model_range     = 0;
            model_count     = 0;
            model_votes     = 0;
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
            if (model_settled == 16) begin
                model_searching = 1'b1;
                model_range     = 0;
                model_settled   = 0;
            end
        end
    endtask

    task automatic run_conversion();
        conversion_t conversion;
        logic        decision_thr, decision_high;
        logic        strobe_expected;
        logic [1:0]  sel_expected;
        int          cycles, period, position;
        bit          high_first;

        conversion.number   = ++conversion_number;
        conversion.tripped  = 1'b0;
        conversion.reversed = 1'b0;
        model_boundary(conversion);
        cycles = integrate_cycles(conversion.code);
        period = check_period(conversion.code);

        // integrate
        // Icarus 13 ignores a break from a loop body that declares variables,
        // so the per-cycle expectations are declared above.
        // A check strobes in cycles 1 and 3 of its period, low then high. Every
        // other check takes high first, and sel holds its tap from one check to
        // the next.
        conversion.length = 0;
        sel_expected      = SEL_THR;
        for (int k = 0; k < cycles; k++) begin
            strobe_expected = 1'b0;
            position        = k % period;
            high_first      = (k / period) % 2 == 1;
            if (conversion.code != 0 && position < 4) begin
                sel_expected    = ((position >= 2) ^ high_first) ? SEL_HIGH : SEL_LOW;
                strobe_expected = (position % 2 == 1);
            end
            step_cycle(SW_INTEGRATE, sel_expected, strobe_expected, 1'b0, "integrate");
            conversion.length++;
            if (k == 0)
                -> integrate_started;

            if (strobe_expected && sel_expected == SEL_LOW && decision == 1'b0)
                conversion.tripped = 1'b1;
            if (strobe_expected && sel_expected == SEL_HIGH && decision == 1'b1) begin
                conversion.tripped  = 1'b1;
                conversion.reversed = 1'b1;
            end
            if (conversion.tripped)
                break;
        end

        // isolate and re-reference
        step_cycle(SW_ISOLATE, SEL_THR, 1'b0, 1'b0, "isolate");
        check_status(conversion, "isolate");
        step_cycle(SW_REREF, SEL_THR, 1'b0, 1'b0, "re-reference 0");
        step_cycle(SW_REREF, SEL_THR, 1'b1, 1'b1, "re-reference 1");
        check_status(conversion, "re-reference 1");
        decision_thr = decision;
        step_cycle(SW_REREF, SEL_HIGH, 1'b1, 1'b1, "re-reference 2");
        check_status(conversion, "re-reference 2");
        decision_high = decision;
        step_cycle(SW_REREF, SEL_THR, 1'b0, 1'b0, "re-reference 3");
        conversion.reversed = conversion.reversed || decision_high;
        conversion.is_small    = decision_thr && !decision_high;
        check_status(conversion, "re-reference 3");

        // release and reconnect
        step_cycle(SW_RELEASE, SEL_THR, 1'b0, 1'b0, "release 0");
        step_cycle(SW_RELEASE, SEL_THR, 1'b0, 1'b0, "release 1");
        step_cycle(SW_RECONNECT, SEL_THR, 1'b0, 1'b0, "reconnect 0");
        step_cycle(SW_TRANSFER, SEL_THR, 1'b0, 1'b0, "reconnect 1");
        step_cycle(SW_TRANSFER, SEL_THR, 1'b0, 1'b0, "reconnect 2");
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
            if (switches === SW_RECONNECT)
                break;
            if (switches !== SW_RELEASE)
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
        step_cycle(SW_TRANSFER, SEL_THR, 1'b0, 1'b0, "first reconnect 1");
        step_cycle(SW_TRANSFER, SEL_THR, 1'b0, 1'b0, "first reconnect 2");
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
        check(switches === SW_RELEASE, "reset: switches not at the reset state without a clock edge");
        repeat (cycles) begin
            @(posedge clk);
            #60;
            check(switches === SW_RELEASE, "reset: switches left the reset state");
            check(strobe === 1'b0 && hold_valid === 1'b0, "reset: strobe or hold_valid asserted");
            check({range, search_done, overrange, reversed} === 5'b0, "reset: status not cleared");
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

    // ------------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------------

    initial begin
        int  code, taken;
        int  reversed_count, overrange_count, highest_code;
        real unregulated;
        int  step_cycles[4];

        // reset from time zero
        rst_n = 1'b0;
        #1;
        check(switches === SW_RELEASE, "reset: switches not at the reset state at time zero");
        check({f1_n, f2, f3_n, f4_n, sel, strobe} === 7'b0, "reset: word not all low at time zero");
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
        $display("test  reversed current, -1 uA");
        auto_range = 1'b1;
        set_current(-1e-6);
        apply_reset(4);
        reversed_count  = 0;
        overrange_count = 0;
        highest_code    = 0;
        repeat (40) begin
            @(conversion_done);
            reversed_count  += last.reversed;
            overrange_count += last.tripped;
            if (last.code > highest_code)
                highest_code = last.code;
        end
        $display("      40 conversions: %0d reversed, %0d overrange, highest range %0d",
                 reversed_count, overrange_count, highest_code + 1);
        check(reversed_count > 0, "reversed: flag never raised");
        check(overrange_count > 0, "reversed: integration never ended early");
        check(highest_code < 3, "reversed: search climbed to range 4");

        // reversed beyond the high tap on range 1, seen only in re-reference
        $display("test  reversed current, -2 uA");
        search_case("-2 uA", -2e-6, 0);
        check(last.reversed && !last.tripped, "reversed: -2 uA on range 1 not flagged in re-reference");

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
