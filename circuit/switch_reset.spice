* ------------------------------------------------------------------------------
* switch_reset.spice  F1 transmission gate, out to we
* ------------------------------------------------------------------------------

.subckt switch_reset a b gp gn vdda vssa

* 87 ohm at 1.65 V, slow_cold
XMn       a      gn     b     vssa  sg13_hv_nmos w=50u  l=0.45u ng=5  as=11p   ad=11p   ps=62.2u  pd=62.2u
* PMOS carries most at 1.65 V
XMp       a      gp     b     vdda  sg13_hv_pmos w=150u l=0.45u ng=15 as=30p   ad=30p   ps=166u   pd=166u

.ends switch_reset
