* ------------------------------------------------------------------------------
* sequencer.inc  sequencer through d_cosim, with its bridges
* ------------------------------------------------------------------------------
* The deck drives rst_n, auto_range, cv_mode, strap1 and strap0 as analog nodes
* at vddd levels. The bridges give the phase and comparator signals as f1s to
* strobes with 3 ns edges, and the status outputs as plain nodes for the post
* step. The deck's drive file takes f1s to strobes on to the channel.

* bridges
.model logic_in  adc_bridge(in_low=0.35 in_high=0.7 rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2}
+                           input_load=1e-15 t_rise=3n t_fall=3n)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tetrarange_cosim.vvp"]

Ain    [rst_n auto_range cv_mode strap1 strap0 decision]
+      [d_rst_n d_auto d_cv_mode d_strap1 d_strap0 d_decision] logic_in
Aseq   [d_rst_n d_auto d_cv_mode d_strap1 d_strap0 d_decision]
+      [d_f1_n d_f2 d_f3_n d_f4_n d_f5_n d_f6 d_sel2 d_sel1 d_sel0 d_strobe d_range1 d_range0
+       d_cv d_hold_valid d_search_done d_overrange d_reversed d_arm] sequencer
Aout   [d_f1_n d_f2 d_f3_n d_f4_n d_f5_n d_f6 d_sel2 d_sel1 d_sel0 d_strobe d_range1 d_range0
+       d_cv d_hold_valid d_search_done d_overrange d_reversed]
+      [f1s f2s f3s f4s f5s f6s sel2s sel1s sel0s strobes range1 range0
+       cv hold_valid search_done overrange reversed] logic_out

* time points at the clock edges
* Icarus cannot go back in time. A vertex 10 ps after each rising edge of
* the 4 MHz clock puts an analog time point there, so the logic's outputs
* never fall inside an analog step that ngspice may still cut back. Only a
* strobe changes on a falling edge, and arm announces it half a cycle ahead:
* its toggle, delayed to 10 ps after that falling edge, puts a time point
* there through a bridge.
Vtick  tick 0 pwl(0 0 125.01n 0 375.01n 1) r=125.01n
.model falling_edge d_buffer(rise_delay=124.009n fall_delay=124.009n)
Afall  d_arm d_fall falling_edge

* time points through each decision
* A time step across the comparator's regeneration can throw the first Newton
* iterate tens of volts away, and ngspice retries the shorter step from that
* iterate, because PSP does no voltage limiting. Such steps stopped
* cosimulated runs at fast_hot. A chain of 0.5 ns delays from the falling edge
* puts a time point every 0.5 ns for 13 ns after each strobe, which carries
* the latch and its output pair through their flips.
.model decision_step d_buffer(rise_delay=0.5n fall_delay=0.5n)
Astep1  d_fall  d_step1  decision_step
Astep2  d_step1 d_step2  decision_step
Astep3  d_step2 d_step3  decision_step
Astep4  d_step3 d_step4  decision_step
Astep5  d_step4 d_step5  decision_step
Astep6  d_step5 d_step6  decision_step
Astep7  d_step6 d_step7  decision_step
Astep8  d_step7 d_step8  decision_step
Astep9  d_step8 d_step9  decision_step
Astep10 d_step9 d_step10 decision_step
Astep11 d_step10 d_step11 decision_step
Astep12 d_step11 d_step12 decision_step
Astep13 d_step12 d_step13 decision_step
Astep14 d_step13 d_step14 decision_step
Astep15 d_step14 d_step15 decision_step
Astep16 d_step15 d_step16 decision_step
Astep17 d_step16 d_step17 decision_step
Astep18 d_step17 d_step18 decision_step
Astep19 d_step18 d_step19 decision_step
Astep20 d_step19 d_step20 decision_step
Astep21 d_step20 d_step21 decision_step
Astep22 d_step21 d_step22 decision_step
Astep23 d_step22 d_step23 decision_step
Astep24 d_step23 d_step24 decision_step
Astep25 d_step24 d_step25 decision_step
Astep26 d_step25 d_step26 decision_step
.model step_marker dac_bridge(out_low=0 out_high=1 t_rise=0.5n t_fall=0.5n)
Amark  [d_fall d_step1 d_step2 d_step3 d_step4 d_step5 d_step6 d_step7 d_step8
+       d_step9 d_step10 d_step11 d_step12 d_step13 d_step14 d_step15 d_step16
+       d_step17 d_step18 d_step19 d_step20 d_step21 d_step22 d_step23 d_step24
+       d_step25 d_step26]
+      [mark0 mark1 mark2 mark3 mark4 mark5 mark6 mark7 mark8 mark9 mark10 mark11
+       mark12 mark13 mark14 mark15 mark16 mark17 mark18 mark19 mark20 mark21
+       mark22 mark23 mark24 mark25 mark26] step_marker

* logic input load on the decision, its pin and route
* Unloaded, the comparator's output inverter switches in a few picoseconds,
* and the cosimulated runs stopped with a time step too small as the
* decision changed.
Cdecision decision 0 50f
