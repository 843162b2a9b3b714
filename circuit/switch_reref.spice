* ------------------------------------------------------------------------------
* switch_reref.spice  F3 and F4 transmission gate, to vref
* ------------------------------------------------------------------------------

.subckt switch_reref a b gp gn vdda vssa

* 1.1 kohm, settles 11 pF in 250 ns
XMn       a      gn     b     vssa  sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
* small for low injection
XMp       a      gp     b     vdda  sg13_hv_pmos w=8u   l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends switch_reref
