* ------------------------------------------------------------------------------
* switch_transfer.spice  F2a and F2b transfer switch
* ------------------------------------------------------------------------------

.subckt switch_transfer a b on vdda vssa vddd

* ------------------------------------------------------------------------------
* vddd detector
* ------------------------------------------------------------------------------

* absent is high while vddd is missing. The pull-up gate sits on vddd, so
* it weakens to a fraction of a microamp once vddd is present.
* beats the leak at vddd 1.08 V
XMsense   absent vddd   vssa  vssa  sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.3 uA at 3.6 V with vddd up
XMleak    absent vddd   vdda  vdda  sg13_hv_pmos w=0.5u l=60u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Level shifter
* ------------------------------------------------------------------------------

* input inverter on vddd
XMinvn    onb    on     vssa  vssa  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinvp    onb    on     vddd  vddd  sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled pair, pull-downs strong enough at vddd 1.08 V
XMls1     lsb    on     vssa  vssa  sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMls2     ls     onb    vssa  vssa  sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMls3     lsb    ls     vdda  vdda  sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMls4     ls     lsb    vdda  vdda  sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Gate logic
* ------------------------------------------------------------------------------

* closed with on and vddd present
XMandn1   close  lsb    vssa  vssa  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMandn2   close  absent vssa  vssa  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMandp1   and_mid lsb    vdda  vdda  sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMandp2   close  absent and_mid vdda  sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate drivers
XMgpn     gp     close  vssa  vssa  sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgpp     gp     close  vdda  vdda  sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMgnn     gn     gp     vssa  vssa  sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgnp     gn     gp     vdda  vdda  sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* Transmission gate
* ------------------------------------------------------------------------------

* Ra + Rb 343 ohm at slow_cold
XMn       a      gn     b     vssa  sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
* keeps Rb flat up to 1.8 V
XMp       a      gp     b     vdda  sg13_hv_pmos w=70u l=0.45u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u

* half-size dummies on b take back the channel charge F2b leaves on the hold
* half of Mn
XMdn      b      gp     b     vssa  sg13_hv_nmos w=15u l=0.45u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
* half of Mp
XMdp      b      gn     b     vdda  sg13_hv_pmos w=35u l=0.45u ng=7 as=7.4p ad=7.4p ps=42.96u pd=42.96u

.ends switch_transfer
