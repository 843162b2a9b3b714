* ------------------------------------------------------------------------------
* driver_transfer.spice  gate driver of F2a and F2b
* ------------------------------------------------------------------------------

.subckt driver_transfer on absent gp gn vdda vssa vddd

* lsb is the complement of on at vdda levels
Xls       on     ls     lsb    absent vdda  vssa  vddd  level_shifter


* ------------------------------------------------------------------------------
* Gate logic
* ------------------------------------------------------------------------------

* closed with on and vddd present
XMandn1   close   lsb    vssa    vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMandn2   close   absent vssa    vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMandp1   and_mid lsb    vdda    vdda sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMandp2   close   absent and_mid vdda sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Gate drivers
* ------------------------------------------------------------------------------

* one driver for both switches, twice the single switch's
XMgpn     gp     close  vssa  vssa  sg13_hv_nmos w=8u  l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMgpp     gp     close  vdda  vdda  sg13_hv_pmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMgnn     gn     gp     vssa  vssa  sg13_hv_nmos w=8u  l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMgnp     gn     gp     vdda  vdda  sg13_hv_pmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* About 0.1 fF per um of Metal1 (35 aF/um2 over the area, 40 aF/um on each
* edge and 29 aF/um to a neighbour in the kit's extraction rules), about
* 10 um a net inside a driver of 30 by 20 um, 20 um where a net spans it.
Xw_ls      ls      vssa  cparasitic c=1f
Xw_lsb     lsb     vssa  cparasitic c=2f
Xw_and_mid and_mid vssa  cparasitic c=0.5f
Xw_close   close   vssa  cparasitic c=2f

.ends driver_transfer
