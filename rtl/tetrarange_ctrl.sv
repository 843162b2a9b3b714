// ------------------------------------------------------------------------------
// tetrarange_ctrl.sv  conversion sequencer and range search
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tetrarange_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       auto_range,
    input  logic       cv_mode,
    input  logic [1:0] range_strap,
    input  logic       decision,

    output logic       f1_n,
    output logic       f2,
    output logic       f3_n,
    output logic       f4_n,
    output logic       f5_n,
    output logic       f6,
    output logic [2:0] sel,
    output logic       strobe,
    output logic [1:0] range,
    output logic       cv,
    output logic       hold_valid,
    output logic       search_done,
    output logic       overrange,
    output logic       reversed
);

    // ------------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------------

    typedef enum logic [2:0] {
        INTEGRATE = 3'd0,
        ISOLATE   = 3'd1,
        REREF     = 3'd2,
        RELEASE   = 3'd3,
        RECONNECT = 3'd4
    } phase_t;

    localparam logic [2:0] SEL_THR     = 3'b000;
    localparam logic [2:0] SEL_LOW     = 3'b001;
    localparam logic [2:0] SEL_HIGH    = 3'b010;
    localparam logic [2:0] SEL_CV_HIGH = 3'b110;

    // Re-reference: F3 settles x in cycle 0, thr is strobed in cycle 1 and high
    // in cycle 2, and hold_valid covers cycles 4 and 5. The strobe's fall and
    // the tap's return at the start of cycle 3 kick the isolated hold by up to
    // 10 mV for a few nanoseconds, and F4 closes after cycle 6, so a whole
    // cycle on either side keeps every edge that moves the hold out of the
    // window.
    localparam int REREF_CYCLES     = 7;
    localparam int RELEASE_CYCLES   = 2;
    localparam int RECONNECT_CYCLES = 3;
    localparam int SEARCH_CYCLES    = 4;   // conversions per range while searching
    localparam int SETTLED_CYCLES   = 16;  // conversions on the chosen range

    // Release is lengthened by this many cycles after an over-range, so that
    // the double layer recovers with F1 closed: five times (Rs + 1/gm)*Cdl is
    // 11.7 us with 1 nF, 1 kohm and 0.75 mS. The wait is counted rather than
    // taken from we, because under a lasting overload we sits at
    // vref + offset + I/gm in reset and never comes back within 20 mV.
    localparam int RECOVERY_CYCLES  = 48;

    function automatic logic [11:0] integrate_last(input logic [1:0] code);
        case (code)
            2'd0:    integrate_last = 12'd7;
            2'd1:    integrate_last = 12'd63;
            2'd2:    integrate_last = 12'd511;
            default: integrate_last = 12'd4095;
        endcase
    endfunction

    // Over-range check period, less one, in integrate cycles. A check strobes one
    // tap in its cycle 1 and the other in its cycle 3, and every other check takes
    // them in the other order, so sel changes once a check. Each strobe or tap
    // change costs the cosimulation a few hundred time points, so the period grows
    // with the range: 4 cycles on range 1, 16 on range 2 and 64 on ranges 3 and 4.
    // A 0.4 uA step on range 3 or 4 (20 mV/us on 20 pF) then passes the low tap at
    // most 66 cycles (16.5 us) before the trip, which leaves at most 6.6 pC
    // (6.6 mV) on a 1 nF double layer.
    //
    // Every integration also ends with a check in its last four cycles, low tap
    // first, so that its last strobe falls in the last integrate cycle and an
    // over-range reached late is flagged before re-reference. On range 1 the
    // low tap is strobed in isolate instead of in the last integrate cycle, on
    // the finished hold: a trip in that cycle could not end the integration
    // sooner, and at slow_cold the OTA slews a 20 uA overload past the tap
    // only in the last half cycle. thr is selected from re-reference cycle 0,
    // 1.5 cycles ahead of its strobe.
    //
    // Range 1 in CV mode has a schedule of its own. The pattern above takes
    // cv_high last in cycle 5, so a negative current whose output passes it
    // after 1.6 us would go unflagged. A tap change needs 1.5 cycles to settle
    // in the comparator, so cv_low is strobed in cycles 1 and 7 and cv_high in
    // cycle 3, and cv_high is selected again through isolate and strobed in
    // re-reference cycle 0 on the finished hold. A high decision there flags
    // the conversion and cancels its shift.
    function automatic logic [11:0] check_mask(input logic [1:0] code);
        case (code)
            2'd0:    check_mask = 12'd3;
            2'd1:    check_mask = 12'd15;
            default: check_mask = 12'd63;
        endcase
    endfunction

    // ------------------------------------------------------------------------------
    // Reset and input synchronisers
    // ------------------------------------------------------------------------------

    logic       reset_meta, reset_sync_n;
    logic       auto_meta, auto_sync;
    logic       cv_meta, cv_sync;
    logic [1:0] strap_meta, strap_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            auto_meta  <= 1'b0;
            auto_sync  <= 1'b0;
            cv_meta    <= 1'b0;
            cv_sync    <= 1'b0;
            strap_meta <= 2'd0;
            strap_sync <= 2'd0;
        end else begin
            auto_meta  <= auto_range;
            auto_sync  <= auto_meta;
            cv_meta    <= cv_mode;
            cv_sync    <= cv_meta;
            strap_meta <= range_strap;
            strap_sync <= strap_meta;
        end
    end

    // The search runs only outside CV mode, where the strap sets the range.
    logic auto_wanted;

    assign auto_wanted = auto_sync && !cv_sync;

    // ------------------------------------------------------------------------------
    // Phase sequencer
    // ------------------------------------------------------------------------------

    phase_t      phase, phase_next;
    logic [11:0] cycle, cycle_next;
    logic [11:0] release_last;
    logic [1:0]  conversion_range;
    logic        conversion_cv;
    logic        boundary;

    logic strobe_enable;
    logic check_low, check_high, check_thr, check_rev, check_end, check_isolate;
    logic trip_low, trip_high, trip_end, trip_isolate;

    // A strobe ends on the rising edge that samples decision.
    assign check_low  = strobe_enable && phase == INTEGRATE && sel[1:0] == SEL_LOW[1:0];
    assign check_high = strobe_enable && phase == INTEGRATE && sel[1:0] == SEL_HIGH[1:0];
    assign check_thr  = strobe_enable && phase == REREF && cycle == 12'd1;
    assign check_rev  = strobe_enable && phase == REREF && cycle == 12'd2;
    assign check_end  = strobe_enable && phase == REREF && cycle == 12'd0;
    assign check_isolate = strobe_enable && phase == ISOLATE;

    assign trip_low  = check_low && !decision;
    assign trip_high = check_high && decision;
    assign trip_end  = check_end && decision;
    assign trip_isolate = check_isolate && !decision;

    // overrange holds the flag of the conversion in progress from the end of
    // its integration on
    assign release_last = overrange ? 12'(RELEASE_CYCLES + RECOVERY_CYCLES - 1) : 12'(RELEASE_CYCLES - 1);

    always_comb begin
        phase_next = phase;
        cycle_next = cycle + 12'd1;
        boundary   = 1'b0;

        case (phase)
            INTEGRATE:
                if (trip_low || trip_high || cycle == integrate_last(conversion_range)) begin
                    phase_next = ISOLATE;
                    cycle_next = 12'd0;
                end
            ISOLATE: begin
                phase_next = REREF;
                cycle_next = 12'd0;
            end
            REREF:
                if (cycle == 12'(REREF_CYCLES - 1)) begin
                    phase_next = RELEASE;
                    cycle_next = 12'd0;
                end
            RELEASE:
                if (cycle == release_last) begin
                    phase_next = RECONNECT;
                    cycle_next = 12'd0;
                end
            RECONNECT:
                if (cycle == 12'(RECONNECT_CYCLES - 1)) begin
                    phase_next = INTEGRATE;
                    cycle_next = 12'd0;
                    boundary   = 1'b1;
                end
            default: begin
                phase_next = RELEASE;
                cycle_next = 12'd0;
            end
        endcase
    end

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            phase <= RELEASE;
            cycle <= 12'd0;
        end else begin
            phase <= phase_next;
            cycle <= cycle_next;
        end
    end

    // ------------------------------------------------------------------------------
    // Range search
    // ------------------------------------------------------------------------------

    logic       auto_active;
    logic       searching;
    logic       search_reversed;
    logic [1:0] search_range;
    logic [1:0] search_count;
    logic [2:0] small_votes;
    logic [3:0] settled_count;
    logic       conversion_settled;
    logic       conversion_reversed;
    logic       tripped_low, tripped_high, held_small;

    logic       reversed_now, small_now;
    logic [2:0] votes_now;

    assign reversed_now = tripped_high || decision;
    assign small_now    = held_small && !reversed_now;
    assign votes_now    = small_votes + {2'b00, small_now};

    // Conversion start
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            conversion_range    <= 2'd0;
            conversion_cv       <= 1'b0;
            conversion_settled  <= 1'b0;
            conversion_reversed <= 1'b0;
            auto_active         <= 1'b0;
        end else if (boundary) begin
            auto_active   <= auto_wanted;
            conversion_cv <= cv_sync;
            if (!auto_wanted) begin
                conversion_range    <= strap_sync;
                conversion_settled  <= 1'b0;
                conversion_reversed <= 1'b0;
            end else if (!auto_active) begin
                conversion_range    <= 2'd0;
                conversion_settled  <= 1'b0;
                conversion_reversed <= 1'b0;
            end else begin
                conversion_range    <= search_range;
                conversion_settled  <= !searching;
                conversion_reversed <= !searching && search_reversed;
            end
        end
    end

    // Decision capture
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            tripped_low  <= 1'b0;
            tripped_high <= 1'b0;
            held_small   <= 1'b0;
        end else begin
            if (boundary) begin
                tripped_low  <= 1'b0;
                tripped_high <= 1'b0;
            end else begin
                if (trip_low || trip_isolate)
                    tripped_low <= 1'b1;
                if (trip_high)
                    tripped_high <= 1'b1;
            end
            if (check_thr)
                held_small <= decision;
        end
    end

    // Search update after the high check
    // A reversed current ends the search on the range below the one where it
    // tripped, or on range 1: a small reversed current passes the shorter ranges
    // as small, and restarting on each trip would never end the search.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            searching       <= 1'b1;
            search_reversed <= 1'b0;
            search_range    <= 2'd0;
            search_count    <= 2'd0;
            small_votes     <= 3'd0;
            settled_count   <= 4'd0;
        end else if (boundary && auto_wanted && !auto_active) begin
            searching       <= 1'b1;
            search_reversed <= 1'b0;
            search_range    <= 2'd0;
            search_count    <= 2'd0;
            small_votes     <= 3'd0;
            settled_count   <= 4'd0;
        end else if (check_rev && auto_active) begin
            if (tripped_low || (tripped_high && !searching)) begin
                searching       <= 1'b1;
                search_reversed <= 1'b0;
                search_range    <= 2'd0;
                search_count    <= 2'd0;
                small_votes     <= 3'd0;
            end else if (searching && reversed_now) begin
                searching       <= 1'b0;
                search_reversed <= 1'b1;
                search_count    <= 2'd0;
                small_votes     <= 3'd0;
                settled_count   <= 4'd0;
                if (search_range != 2'd0)
                    search_range <= search_range - 2'd1;
            end else if (searching) begin
                if (search_count != 2'(SEARCH_CYCLES - 1)) begin
                    search_count <= search_count + 2'd1;
                    small_votes  <= votes_now;
                end else begin
                    search_count <= 2'd0;
                    small_votes  <= 3'd0;
                    if (votes_now >= 3'd3)
                        search_range <= search_range + 2'd1;

                    // Range 4 is the last one, so reaching it ends the search.
                    if (votes_now < 3'd3 || search_range == 2'd2) begin
                        searching     <= 1'b0;
                        settled_count <= 4'd0;
                    end
                end
            end else if (settled_count == 4'(SETTLED_CYCLES - 1)) begin
                searching       <= 1'b1;
                search_reversed <= 1'b0;
                search_range    <= 2'd0;
                settled_count   <= 4'd0;
            end else begin
                settled_count <= settled_count + 4'd1;
            end
        end
    end

    // ------------------------------------------------------------------------------
    // Switch and comparator outputs
    // ------------------------------------------------------------------------------

    logic [1:0]  range_next;
    logic        cv_next;
    logic        cv_short;
    logic        end_check;
    logic [11:0] check_cycle;
    logic        high_first;
    logic        shift;
    logic [1:0]  tap;

    assign range_next  = boundary ? (!auto_wanted ? strap_sync :
                                     !auto_active ? 2'd0 : search_range)
                                  : conversion_range;
    assign cv_next     = boundary ? cv_sync : conversion_cv;
    assign cv_short    = cv_next && range_next == 2'd0;
    assign end_check   = range_next != 2'd0 && (cycle_next | 12'd3) == integrate_last(range_next);
    assign check_cycle = end_check ? {10'd0, cycle_next[1:0]} : cycle_next & check_mask(range_next);
    assign high_first  = !end_check && |(cycle_next & (check_mask(range_next) + 12'd1));
    assign tap         = ((check_cycle >= 12'd2) ^ high_first) ? SEL_HIGH[1:0] : SEL_LOW[1:0];

    // C2b's plate is shifted only in a CV conversion that did not over-range:
    // out near its low tap less 0.5 V would take the hold below vssa. The
    // range-1 check in re-reference cycle 0 cancels the shift on the edge
    // that samples it.
    assign shift = conversion_cv && !overrange && !trip_end;

    // F1, F3 and F4 close on a low control, and F5 as well, so that the all-low
    // word is the reset state. The channel then sits in reset before the logic
    // has run and while vddd is absent.
    //
    // F5 opens for the whole of re-reference and the first release cycle, and
    // F6 closes inside that window only, from re-reference cycle 1 to its end,
    // so that the two are never closed together and release returns C2b to
    // vref with the rest of C2. A range-1 conversion flagged in re-reference
    // cycle 0 has F5 open in that cycle alone and F6 never closed.

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            f1_n          <= 1'b0;
            f2            <= 1'b0;
            f3_n          <= 1'b0;
            f4_n          <= 1'b0;
            f5_n          <= 1'b0;
            f6            <= 1'b0;
            sel           <= SEL_THR;
            strobe_enable <= 1'b0;
            hold_valid    <= 1'b0;
        end else begin
            f1_n          <= 1'b0;
            f2            <= 1'b0;
            f3_n          <= 1'b1;
            f4_n          <= 1'b1;
            f5_n          <= 1'b0;
            f6            <= 1'b0;
            sel           <= SEL_THR;
            strobe_enable <= 1'b0;
            hold_valid    <= 1'b0;

            case (phase_next)
                INTEGRATE: begin
                    f1_n <= 1'b1;
                    f2   <= 1'b1;
                    if (cv_short) begin
                        sel           <= {1'b1, cycle_next[2:1] == 2'd1 ? SEL_HIGH[1:0] : SEL_LOW[1:0]};
                        strobe_enable <= cycle_next[0] && cycle_next[2:1] != 2'd2;
                    end else begin
                        sel           <= {cv_next, tap};
                        strobe_enable <= (check_cycle == 12'd1 || check_cycle == 12'd3)
                                         && !(range_next == 2'd0 && cycle_next == integrate_last(2'd0));
                    end
                end
                ISOLATE:
                    if (cv_short) begin
                        sel <= SEL_CV_HIGH;
                    end else if (range_next == 2'd0) begin
                        sel           <= SEL_LOW;
                        strobe_enable <= 1'b1;
                    end
                REREF: begin
                    f3_n       <= 1'b0;
                    f5_n       <= shift;
                    f6         <= shift && cycle_next != 12'd0;
                    hold_valid <= cycle_next == 12'd4 || cycle_next == 12'd5;

                    // The thr and high checks serve the search and the reversed
                    // flag. In CV mode the search is off and a hold above vref
                    // is a valid negative current, so they are left out there.
                    // cv_high moves the isolated hold by a few millivolts while
                    // it is selected, so thr is back from cycle 1.
                    if (!conversion_cv) begin
                        if (cycle_next == 12'd2)
                            sel <= SEL_HIGH;
                        strobe_enable <= cycle_next == 12'd1 || cycle_next == 12'd2;
                    end else if (cv_short && cycle_next == 12'd0) begin
                        sel           <= SEL_CV_HIGH;
                        strobe_enable <= 1'b1;
                    end
                end
                RELEASE: begin
                    f3_n <= 1'b0;
                    f4_n <= 1'b0;
                    f5_n <= shift && cycle_next == 12'd0;
                end
                RECONNECT:
                    f2 <= cycle_next != 12'd0;
                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------------
    // Strobe
    // ------------------------------------------------------------------------------

    // The strobe is the XOR of a falling-edge and a rising-edge flop rather than
    // strobe_enable gated with the clock. Only one input changes at each edge, so
    // it cannot glitch, and the flow times it as an ordinary flop-to-port path.
    logic strobe_rise, strobe_fall;

    always_ff @(negedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            strobe_rise <= 1'b0;
        else if (strobe_enable)
            strobe_rise <= ~strobe_rise;
    end

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            strobe_fall <= 1'b0;
        else
            strobe_fall <= strobe_rise;
    end

    assign strobe = strobe_rise ^ strobe_fall;

    // ------------------------------------------------------------------------------
    // Status outputs
    // ------------------------------------------------------------------------------

    // Status is loaded on the edge that ends the integration and holds through
    // the next integration, so it belongs to the hold that is valid. The
    // range-1 low check in isolate sets overrange one cycle later, the CV
    // range-1 check sets overrange and reversed two cycles later, and the high
    // check in re-reference sets reversed at the start of cycle 3, all ahead
    // of hold_valid. In a settled run that a reversed current ended, reversed
    // stays set, because its holds lie above vref.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            range       <= 2'd0;
            cv          <= 1'b0;
            overrange   <= 1'b0;
            reversed    <= 1'b0;
            search_done <= 1'b0;
        end else begin
            if (phase == INTEGRATE && phase_next == ISOLATE) begin
                range       <= conversion_range;
                cv          <= conversion_cv;
                overrange   <= tripped_low || tripped_high || trip_low || trip_high;
                reversed    <= tripped_high || trip_high || conversion_reversed;
                search_done <= conversion_settled;
            end else if (trip_end) begin
                overrange <= 1'b1;
                reversed  <= 1'b1;
            end else if (trip_isolate) begin
                overrange <= 1'b1;
            end else if (check_rev && decision) begin
                reversed <= 1'b1;
            end
        end
    end

endmodule
