// ------------------------------------------------------------------------------
// tetrarange_rnm.sv  real-number model of the channel
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tetrarange_rnm (
    input  logic       f1_n,
    input  logic       f2,
    input  logic       f3_n,
    input  logic       f4_n,
    input  logic       f5_n,
    input  logic       f6,
    input  logic [2:0] sel,
    input  logic       strobe,
    output logic       decision,

    input  real        cell_current,
    output real        hold,
    output real        out,
    output real        we,
    output real        x,
    output real        xb,
    output real        double_layer
);

    // ------------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------------
    // Defaults are the model bench's fit at typical on the drawn core, rounded.
    // Each one can be set at run time as a plusarg of the same name
    // (+gm=7.5e-4).

    real vref     = 1.65;
    real gm       = 0.7505e-3;  // OTA transconductance, S
    real gain     = 5776.0;     // OTA DC gain A
    real offset   = 0.022e-3;   // OTA input offset at out = vref, V
    real out_low  = 0.30;       // OTA output swing, V
    real out_high = 2.80;
    real c1       = 10.070e-12;
    real c2       = 10.016e-12; // C2a and C2b together
    real c2b      = 3.339e-12;  // C2b, on xb
    real c_we     = 0.573e-12;  // node capacitances to ground
    real c_out    = 0.258e-12;
    real c_hold   = 0.754e-12;  // ADC, comparator, wiring and switches, up to 1.15 V
    real c_hold_high = 0.915e-12; // the same from 1.65 V up
    real c_x      = 0.361e-12;
    real r_f1     = 51.9;       // switch on-resistances, ohm
    real r_f2     = 73.7;
    real r_f34    = 694.0;      // F3, F4 and F5
    real r_f6     = 600.0;
    real q_f1_we  = 16.95e-15;  // charge left by an opening switch, C
    real q_f1_out = 14.29e-15;
    real q_f2a    = -1.48e-15;
    real q_f2b    = -1.47e-15;
    real q_f3     = -1.52e-15;
    real q_f4     = -1.12e-15;
    real tap_thr  = 1.550;      // comparator trip points, V
    real tap_low  = 0.450;
    real tap_high = 1.750;
    real tap_cv_low  = 1.050;
    real tap_cv_high = 2.250;
    real rs       = 1.0e3;      // Randles cell
    real cdl      = 1.0e-9;
    real rct      = 10.0e6;
    real step     = 25.0;       // time step, ns

    localparam real G_OFF = 1.0e-12;   // open switch

    task automatic read_plusarg(input string name, inout real value);
        real given;
        if ($value$plusargs({name, "=%f"}, given))
            value = given;
    endtask

    initial begin
        read_plusarg("vref",     vref);
        read_plusarg("gm",       gm);
        read_plusarg("gain",     gain);
        read_plusarg("offset",   offset);
        read_plusarg("out_low",  out_low);
        read_plusarg("out_high", out_high);
        read_plusarg("c1",       c1);
        read_plusarg("c2",       c2);
        read_plusarg("c2b",      c2b);
        read_plusarg("c_we",     c_we);
        read_plusarg("c_out",    c_out);
        read_plusarg("c_hold",   c_hold);
        read_plusarg("c_hold_high", c_hold_high);
        read_plusarg("c_x",      c_x);
        read_plusarg("r_f1",     r_f1);
        read_plusarg("r_f2",     r_f2);
        read_plusarg("r_f34",    r_f34);
        read_plusarg("r_f6",     r_f6);
        read_plusarg("q_f1_we",  q_f1_we);
        read_plusarg("q_f1_out", q_f1_out);
        read_plusarg("q_f2a",    q_f2a);
        read_plusarg("q_f2b",    q_f2b);
        read_plusarg("q_f3",     q_f3);
        read_plusarg("q_f4",     q_f4);
        read_plusarg("tap_thr",  tap_thr);
        read_plusarg("tap_low",  tap_low);
        read_plusarg("tap_high", tap_high);
        read_plusarg("tap_cv_low",  tap_cv_low);
        read_plusarg("tap_cv_high", tap_cv_high);
        read_plusarg("rs",       rs);
        read_plusarg("cdl",      cdl);
        read_plusarg("rct",      rct);
        read_plusarg("step",     step);
    end

    // ------------------------------------------------------------------------------
    // Switches
    // ------------------------------------------------------------------------------
    // Only a defined active level opens F1, F3, F4 and F5 or closes F2 and F6,
    // so an unknown control word leaves the channel in reset, as the circuit
    // does.

    wire f1_closed = f1_n !== 1'b1;
    wire f2_closed = f2 === 1'b1;
    wire f3_closed = f3_n !== 1'b1;
    wire f4_closed = f4_n !== 1'b1;
    wire f5_closed = f5_n !== 1'b1;
    wire f6_closed = f6 === 1'b1;

    // ------------------------------------------------------------------------------
    // Node equations
    // ------------------------------------------------------------------------------
    // Nodes: the double layer DL behind Rs, the electrode WE (the OTA's inverting
    // input), the plates X of C2a and XB of C2b, the OTA output OUT and the HOLD.
    // XB has no capacitance of its own: it matters only while F5 joins it to X,
    // and c_x is fitted with the two joined. Each step
    // solves backward Euler, G v = i, with each capacitor as C/dt in parallel with
    // a current from its last voltage. The OTA sinks from OUT
    //     gm (we - vref - offset - (vref - out)/A),
    // so that the electrode sits I/gm above vref while the OTA sinks the cell
    // current (the droop) and follows the output by 1/A. At a rail the output
    // is held there, and the electrode is no longer regulated.

    localparam int DL = 0, WE = 1, X = 2, XB = 3, OUT = 4, HOLD = 5, NODES = 6;

    real v      [0:NODES-1];
    real v_last [0:NODES-1];
    real g      [0:NODES-1][0:NODES-1];
    real i      [0:NODES-1];
    real lu     [0:NODES-1][0:NODES-1];
    int  pivot  [0:NODES-1];
    real b      [0:NODES-1];

    int  rail = 0;   // -1 held at out_low, +1 at out_high

    task automatic conductance(input int a, input int b, input real value);
        g[a][a] += value;
        g[b][b] += value;
        g[a][b] -= value;
        g[b][a] -= value;
    endtask

    task automatic to_vref(input int a, input real value);
        g[a][a] += value;
        i[a]    += value * vref;
    endtask

    // Capacitors as conductances of the time step. advance() uses the values of
    // the last build, so that a parameter changed during a run takes effect
    // whole at the next switch change.
    real y_dl, y_c1, y_c2a, y_c2b, y_we, y_out, y_hold, y_x;

    // The hold's own capacitance rises by about a quarter from 1.15 V to
    // 1.65 V, where the comparator's input pair and the switches' junctions
    // change, and a CV shift from above vref crosses that span. It is taken as
    // linear between the two fitted levels and flat beyond them, and each step
    // uses its chord over the step, so that the hold's charge is kept exactly.
    localparam real HOLD_KNEE_LOW  = 1.15;
    localparam real HOLD_KNEE_HIGH = 1.65;

    real c_hold_step = 0.0;

    function automatic real hold_charge(input real volts);
        real slope, low, high;
        slope = (c_hold_high - c_hold) / (HOLD_KNEE_HIGH - HOLD_KNEE_LOW);
        low   = volts < HOLD_KNEE_LOW ? volts : HOLD_KNEE_LOW;
        high  = volts > HOLD_KNEE_HIGH ? volts - HOLD_KNEE_HIGH : 0.0;
        hold_charge = c_hold * low + c_hold_high * high;
        if (volts > HOLD_KNEE_LOW) begin
            low = (volts < HOLD_KNEE_HIGH ? volts : HOLD_KNEE_HIGH) - HOLD_KNEE_LOW;
            hold_charge += c_hold * low + slope * low * low / 2.0;
        end
    endfunction

    function automatic real hold_chord(input real from, input real to);
        if (to - from < 1e-6 && from - to < 1e-6)
            hold_chord = (hold_charge(to + 0.5e-6) - hold_charge(to - 0.5e-6)) / 1e-6;
        else
            hold_chord = (hold_charge(to) - hold_charge(from)) / (to - from);
    endfunction

    // conductances and constant sources of the present switch state
    task automatic build_matrix();
        real dt;
        dt     = step * 1e-9;
        y_dl   = cdl / dt;
        y_c1   = c1 / dt;
        y_c2a  = (c2 - c2b) / dt;
        y_c2b  = c2b / dt;
        y_we   = c_we / dt;
        y_out  = c_out / dt;
        y_hold = c_hold_step / dt;
        y_x    = c_x / dt;
        for (int r = 0; r < NODES; r++) begin
            i[r] = 0.0;
            for (int c = 0; c < NODES; c++)
                g[r][c] = 0.0;
        end

        // cell
        g[DL][DL] += y_dl;
        to_vref(DL, 1.0 / rct);
        conductance(DL, WE, 1.0 / rs);

        // capacitors
        conductance(WE, OUT, y_c1);
        conductance(X, HOLD, y_c2a);
        conductance(XB, HOLD, y_c2b);
        g[WE][WE]     += y_we;
        g[OUT][OUT]   += y_out;
        g[HOLD][HOLD] += y_hold;
        g[X][X]       += y_x;

        // switches
        conductance(WE, OUT, f1_closed ? 1.0 / r_f1 : G_OFF);
        conductance(WE, X, f2_closed ? 1.0 / r_f2 : G_OFF);
        conductance(OUT, HOLD, f2_closed ? 1.0 / r_f2 : G_OFF);
        to_vref(X, f3_closed ? 1.0 / r_f34 : G_OFF);
        to_vref(HOLD, f4_closed ? 1.0 / r_f34 : G_OFF);
        conductance(X, XB, f5_closed ? 1.0 / r_f34 : G_OFF);
        g[XB][XB] += f6_closed ? 1.0 / r_f6 : G_OFF;

        // OTA, or the output held at its rail
        if (rail == 0) begin
            g[OUT][WE]  += gm;
            g[OUT][OUT] += gm / gain;
            i[OUT]      += gm * (vref + offset + vref / gain);
        end else begin
            for (int c = 0; c < NODES; c++)
                g[OUT][c] = 0.0;
            g[OUT][OUT] = 1.0;
            i[OUT]      = rail < 0 ? out_low : out_high;
        end

        factor();
    endtask

    // LU factors with partial pivoting, in place of the matrix copy
    task automatic factor();
        int  best;
        real swap, ratio;
        for (int r = 0; r < NODES; r++) begin
            pivot[r] = r;
            for (int c = 0; c < NODES; c++)
                lu[r][c] = g[r][c];
        end
        for (int k = 0; k < NODES; k++) begin
            best = k;
            for (int r = k + 1; r < NODES; r++)
                if ((lu[r][k] < 0 ? -lu[r][k] : lu[r][k]) > (lu[best][k] < 0 ? -lu[best][k] : lu[best][k]))
                    best = r;
            if (best != k) begin
                for (int c = 0; c < NODES; c++) begin
                    swap        = lu[k][c];
                    lu[k][c]    = lu[best][c];
                    lu[best][c] = swap;
                end
                pivot[k] = best;
            end
            for (int r = k + 1; r < NODES; r++) begin
                ratio    = lu[r][k] / lu[k][k];
                lu[r][k] = ratio;
                for (int c = k + 1; c < NODES; c++)
                    lu[r][c] -= ratio * lu[k][c];
            end
        end
    endtask

    // forward and back substitution of b, in place
    task automatic substitute();
        real swap;
        for (int k = 0; k < NODES; k++)
            if (pivot[k] != k) begin
                swap         = b[k];
                b[k]         = b[pivot[k]];
                b[pivot[k]]  = swap;
            end
        for (int r = 1; r < NODES; r++)
            for (int c = 0; c < r; c++)
                b[r] -= lu[r][c] * b[c];
        for (int r = NODES - 1; r >= 0; r--) begin
            for (int c = r + 1; c < NODES; c++)
                b[r] -= lu[r][c] * b[c];
            b[r] /= lu[r][r];
        end
    endtask

    // ------------------------------------------------------------------------------
    // Time steps
    // ------------------------------------------------------------------------------

    logic [5:0] switches, switches_last;
    real        injected [0:NODES-1];

    // current that the rest of the channel drives into OUT, which the OTA sinks
    function automatic real out_inflow();
        return y_c1 * ((v[WE] - v[OUT]) - (v_last[WE] - v_last[OUT]))
             - y_out * (v[OUT] - v_last[OUT])
             + (v[WE] - v[OUT]) * (f1_closed ? 1.0 / r_f1 : G_OFF)
             + (v[HOLD] - v[OUT]) * (f2_closed ? 1.0 / r_f2 : G_OFF);
    endfunction

    function automatic real ota_sink();
        return gm * (v[WE] - vref - offset - (vref - v[OUT]) / gain);
    endfunction

    task automatic advance();
        real dt;
        dt = step * 1e-9;
        for (int r = 0; r < NODES; r++)
            b[r] = i[r] + injected[r] / dt;
        b[DL]   += cell_current + y_dl * v_last[DL];
        b[WE]   += y_c1 * (v_last[WE] - v_last[OUT]) + y_we * v_last[WE];
        b[OUT]  += y_c1 * (v_last[OUT] - v_last[WE]) + y_out * v_last[OUT];
        b[X]    += y_c2a * (v_last[X] - v_last[HOLD]) + y_x * v_last[X];
        b[XB]   += y_c2b * (v_last[XB] - v_last[HOLD]);
        b[HOLD] += y_c2a * (v_last[HOLD] - v_last[X]) + y_c2b * (v_last[HOLD] - v_last[XB])
                 + y_hold * v_last[HOLD];
        if (rail != 0)
            b[OUT] = rail < 0 ? out_low : out_high;
        substitute();
        for (int r = 0; r < NODES; r++)
            v[r] = b[r];
    endtask

    // charge that each opening switch leaves on its nodes; F1 takes back its
    // whole channel charge from the joined nodes when it closes
    //
    // F5 and F6 carry none: each of their edges falls where X and XB are driven
    // (re-reference) or are emptied afterwards (release), so their charge never
    // reaches the hold.
    task automatic switch_charges();
        for (int r = 0; r < NODES; r++)
            injected[r] = 0.0;
        if (switches_last[5] && !switches[5]) begin
            injected[WE]  += q_f1_we;
            injected[OUT] += q_f1_out;
        end
        if (!switches_last[5] && switches[5])
            injected[WE] -= q_f1_we + q_f1_out;
        if (switches_last[4] && !switches[4]) begin
            injected[X]    += q_f2a;
            injected[HOLD] += q_f2b;
        end
        if (switches_last[3] && !switches[3])
            injected[X] += q_f3;
        if (switches_last[2] && !switches[2])
            injected[HOLD] += q_f4;
    endtask

    task automatic publish();
        hold         = v[HOLD];
        out          = v[OUT];
        we           = v[WE];
        x            = v[X];
        xb           = v[XB];
        double_layer = v[DL];
    endtask

    initial begin : stepping
        real chord;
        decision = 1'b0;
        for (int r = 0; r < NODES; r++) begin
            v[r]      = vref;
            v_last[r] = vref;
        end
        publish();
        #0.001;
        switches_last = {f1_closed, f2_closed, f3_closed, f4_closed, f5_closed, f6_closed};
        c_hold_step   = hold_chord(vref, vref);
        build_matrix();

        // Steps fall midway between the 4 MHz clock edges, so that a control
        // change is taken at the next step whichever edge moved it.
        #(step / 2.0 - 0.001);
        forever begin
            switches = {f1_closed, f2_closed, f3_closed, f4_closed, f5_closed, f6_closed};
            switch_charges();
            if (switches != switches_last)
                build_matrix();
            for (int r = 0; r < NODES; r++)
                v_last[r] = v[r];
            advance();

            // hold capacitance over the step
            chord = hold_chord(v_last[HOLD], v[HOLD]);
            if (chord - c_hold_step > 1e-3 * c_hold_step || c_hold_step - chord > 1e-3 * c_hold_step) begin
                c_hold_step = chord;
                build_matrix();
                advance();
            end

            // output rail
            if (rail == 0 && (v[OUT] < out_low || v[OUT] > out_high)) begin
                rail = v[OUT] < out_low ? -1 : 1;
                build_matrix();
                advance();
            end else if (rail != 0 && (rail < 0 ? ota_sink() < out_inflow() : ota_sink() > out_inflow())) begin
                rail = 0;
                build_matrix();
            end

            switches_last = switches;
            publish();
            #(step);
        end
    end

    // ------------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------------
    // The latch decides on the strobe's rising edge and holds its decision until
    // the next strobe: high when the hold lies above the selected tap. sel[2]
    // picks the CV pair of over-range taps.

    function automatic real tap(input logic [2:0] code);
        case (code)
            3'b001:  return tap_low;
            3'b010:  return tap_high;
            3'b101:  return tap_cv_low;
            3'b110:  return tap_cv_high;
            default: return tap_thr;
        endcase
    endfunction

    always @(posedge strobe) begin : latch
        logic result;
        result = hold > tap(sel);
        #5 decision = result;
    end

endmodule
