integrator core switching with no cell current
* ------------------------------------------------------------------------------
* model_steps.sp  charge that each switch edge leaves, core alone
* ------------------------------------------------------------------------------
* The core runs two range-1 conversions in the phases of phases.inc with no
* cell current, its gate lines driven through 2 kohm with 3 ns edges between
* vssa and vdda. F1 closes 10 ns after F2 opens, as its driver's
* break-before-make does. The hold carries its channel load.
.param ncycles=8 treset=1u tedge=3n tbbm=10n
.include environment.inc
.param tconv={(ncycles+10)*tc}

* core, cell and hold load
Xcore vdda 0 vref ibias we we out hold f1_gp f1_gn f2_gp f2_gn f3_gp f3_gn f4_gp f4_gn
+     0 vdda 0 integrator_core
Xcell we dl ref0 randles cdl=1n
Xcmp  vdda 0 vddd vref ibias hold 0 0 0 0 decision absent comparator
Xw    hold 0 cparasitic c=20f
Cadc  hold 0 0.5p
Vabs  absent 0 0

* ------------------------------------------------------------------------------
* Gate lines
* ------------------------------------------------------------------------------
* gp low and gn high close a switch

Vf1p  f1ps 0 pulse(0 {vdd} {treset+5*tc} {tedge} {tedge} {ncycles*tc+tbbm-tedge} {tconv})
Vf1n  f1ns 0 pulse({vdd} 0 {treset+5*tc} {tedge} {tedge} {ncycles*tc+tbbm-tedge} {tconv})
Vf2p  f2ps 0 pulse({vdd} 0 {treset+3*tc} {tedge} {tedge} {(ncycles+2)*tc-tedge} {tconv})
Vf2n  f2ns 0 pulse(0 {vdd} {treset+3*tc} {tedge} {tedge} {(ncycles+2)*tc-tedge} {tconv})
Vf3p  f3ps 0 pulse(0 {vdd} {treset+2*tc} {tedge} {tedge} {(ncycles+4)*tc-tedge} {tconv})
Vf3n  f3ns 0 pulse({vdd} 0 {treset+2*tc} {tedge} {tedge} {(ncycles+4)*tc-tedge} {tconv})
Vf4p  f4ps 0 pulse(0 {vdd} {treset+2*tc} {tedge} {tedge} {(ncycles+8)*tc-tedge} {tconv})
Vf4n  f4ns 0 pulse({vdd} 0 {treset+2*tc} {tedge} {tedge} {(ncycles+8)*tc-tedge} {tconv})

Rf1p  f1ps f1_gp 2k
Rf1n  f1ns f1_gn 2k
Rf2p  f2ps f2_gp 2k
Rf2n  f2ns f2_gn 2k
Rf3p  f3ps f3_gp 2k
Rf3n  f3ns f3_gn 2k
Rf4p  f4ps f4_gp 2k
Rf4n  f4ns f4_gn 2k

* comparator output pair, not small through the operating point
.ic v(xcmp.q)=0 v(xcmp.qn)={vdd}
.tran 1n {treset+2*tconv} 0 2n

.save v(out) v(we) v(hold) v(xcore.x) v(dl) v(ref0)

.control
run
let out = v(out)
let we = v(we)
let hold = v(hold)
let x = v(xcore.x)
let dl = v(dl)
let ref = v(ref0)
set wr_singlescale
set wr_vecnames
wrdata steps.txt we out hold x dl ref
.endc

.end
