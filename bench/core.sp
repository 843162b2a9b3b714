step that F2 leaves on the hold, integrator core alone
* ------------------------------------------------------------------------------
* core.sp  hold step at the opening of F2, core driven directly
* ------------------------------------------------------------------------------
* The bench drives the core's gate lines itself, each through 2 kohm with 3 ns
* edges between vssa and vdda. The run starts in the reset state, releases and
* reconnects as the channel does, integrates no cell current for three cycles
* and then opens F2 with F1 still open, so that the step on the hold is F2's
* alone.
.param treset=1u
.param topen3={treset+2*tc}
.param tclose2={treset+3*tc}
.param topen1={treset+5*tc}
.param topen2={treset+8*tc}
.param tedge=3n
.include environment.inc
.include ../circuit/integrator_core.spice

* core, we joined to inn as in the integrator
Xcore vdda 0 vref ibias we we out hold f1_gp f1_gn f2_gp f2_gn f3_gp f3_gn f4_gp f4_gn
+     0 vdda 0 integrator_core
Xcell we dl ref0 randles cdl=1n
Cadc  hold 0 0.5p

* ------------------------------------------------------------------------------
* Gate lines
* ------------------------------------------------------------------------------
* gp low and gn high close a switch

Vf1p  f1ps 0 pwl(0 0      {topen1} 0      {topen1+tedge} {vdd})
Vf1n  f1ns 0 pwl(0 {vdd}  {topen1} {vdd}  {topen1+tedge} 0)
Vf2p  f2ps 0 pwl(0 {vdd}  {tclose2} {vdd} {tclose2+tedge} 0 {topen2} 0 {topen2+tedge} {vdd})
Vf2n  f2ns 0 pwl(0 0      {tclose2} 0     {tclose2+tedge} {vdd} {topen2} {vdd} {topen2+tedge} 0)
Vf3p  f3ps 0 pwl(0 0      {topen3} 0      {topen3+tedge} {vdd})
Vf3n  f3ns 0 pwl(0 {vdd}  {topen3} {vdd}  {topen3+tedge} 0)
Vf4p  f4ps 0 pwl(0 0      {topen3} 0      {topen3+tedge} {vdd})
Vf4n  f4ns 0 pwl(0 {vdd}  {topen3} {vdd}  {topen3+tedge} 0)

Rf1p  f1ps f1_gp 2k
Rf1n  f1ns f1_gn 2k
Rf2p  f2ps f2_gp 2k
Rf2n  f2ns f2_gn 2k
Rf3p  f3ps f3_gp 2k
Rf3n  f3ns f3_gn 2k
Rf4p  f4ps f4_gp 2k
Rf4n  f4ns f4_gn 2k

* ------------------------------------------------------------------------------
* Run and figure
* ------------------------------------------------------------------------------

.tran 1n {topen2+300n} 0 2n
.save v(hold) v(out) v(we)

.meas tran hold_before find v(hold) at={topen2-10n}
.meas tran hold_after  find v(hold) at={topen2+200n}
.meas tran f2_step_mv  param='(hold_after-hold_before)*1000'

.end
