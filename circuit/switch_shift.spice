* ------------------------------------------------------------------------------
* switch_shift.spice  F6, C2b's plate to vssa
* ------------------------------------------------------------------------------

.subckt switch_shift a gn vssa

* NMOS alone, because the plate goes to ground; about 0.6 kohm at xb = 1.65 V,
* so the shift settles to within 1 uV in 100 ns even at slow_cold
XMn       a      gn     vssa  vssa  sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u  pd=8.68u

.ends switch_shift
