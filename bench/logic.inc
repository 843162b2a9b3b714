* ------------------------------------------------------------------------------
* logic.inc  sequencer through d_cosim, with its bridges
* ------------------------------------------------------------------------------
* The deck drives rst_n, auto_range, strap1 and strap0 as analog nodes at vddd
* levels. The phase and comparator signals reach the channel through 2 kohm
* with 1 ns edges; the status outputs are plain nodes for the post step.

* bridges
.model logic_in  adc_bridge(in_low=0.35 in_high=0.7 rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2}
+                           input_load=1e-15 t_rise=1n t_fall=1n)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tetrarange_cosim.vvp"]

Ain    [rst_n auto_range strap1 strap0 decision]
+      [d_rst_n d_auto d_strap1 d_strap0 d_decision] logic_in
Aseq   [d_rst_n d_auto d_strap1 d_strap0 d_decision]
+      [d_f1 d_f2 d_f3 d_f4 d_sel1 d_sel0 d_strobe d_range1 d_range0
+       d_hold_valid d_search_done d_overrange d_reversed] sequencer
Aout   [d_f1 d_f2 d_f3 d_f4 d_sel1 d_sel0 d_strobe d_range1 d_range0
+       d_hold_valid d_search_done d_overrange d_reversed]
+      [f1s f2s f3s f4s sel1s sel0s strobes range1 range0
+       hold_valid search_done overrange reversed] logic_out

* output drive
Rf1     f1s     f1     2k
Rf2     f2s     f2     2k
Rf3     f3s     f3     2k
Rf4     f4s     f4     2k
Rsel1   sel1s   sel1   2k
Rsel0   sel0s   sel0   2k
Rstrobe strobes strobe 2k
