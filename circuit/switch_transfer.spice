* ------------------------------------------------------------------------------
* switch_transfer.spice  F2a and F2b transmission gate
* ------------------------------------------------------------------------------

.subckt switch_transfer a b gp gn vdda vssa

* Ra + Rb 343 ohm at slow_cold
XMn       a      gn     b     vssa  sg13_hv_nmos w=30u  l=0.45u ng=3  as=7.2p  ad=7.2p  ps=41.44u pd=41.44u
* keeps Rb flat up to 1.8 V
XMp       a      gp     b     vdda  sg13_hv_pmos w=70u  l=0.45u ng=7  as=14.8p ad=14.8p ps=82.96u pd=82.96u

* half-size dummies on b take back the channel charge F2b leaves on the hold
XMdn      b      gp     b     vssa  sg13_hv_nmos w=15u  l=0.45u ng=3  as=3.6p  ad=3.6p  ps=21.44u pd=21.44u
XMdp      b      gn     b     vdda  sg13_hv_pmos w=35u  l=0.45u ng=7  as=7.4p  ad=7.4p  ps=42.96u pd=42.96u

.ends switch_transfer
