* ------------------------------------------------------------------------------
* driver_reset.spice  F1 gate driver, break-before-make on closing
* ------------------------------------------------------------------------------

.subckt driver_reset on_n absent gp gn vdda vssa vddd

* The switch closes on a low control, so that the logic's all-low word and
* its reset both close it. lsb follows on_n at vdda levels.
Xls       on_n   lsb    ls     absent vdda  vssa  vddd  level_shifter


* ------------------------------------------------------------------------------
* Closing delay
* ------------------------------------------------------------------------------

* sb follows lsb but falls through a weak pull-down, so only closing is delayed
XMdl1n    dly    lsb    vssa  vssa  sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMdl1p    dly    lsb    vdda  vdda  sg13_hv_pmos w=2u  l=0.45u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
* slow fall, 5 ns or more at fast_hot
XMdl2n    sb     dly    vssa  vssa  sg13_hv_nmos w=1u  l=4u    as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMdl2p    sb     dly    vdda  vdda  sg13_hv_pmos w=2u  l=0.45u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
* gate capacitance of the delay
XMdlc     vssa   sb     vssa  vssa  sg13_hv_nmos w=10u l=10u   as=3.4p  ad=3.4p  ps=20.68u pd=20.68u

* ------------------------------------------------------------------------------
* Gate logic
* ------------------------------------------------------------------------------

* closed with on and the delayed on, or with vddd absent
XMor1n1   both    lsb    vssa    vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMor1n2   both    sb     vssa    vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMor1p1   or1_mid lsb    vdda    vdda sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMor1p2   both    sb     or1_mid vdda sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMor2n1   closeb  both   vssa    vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMor2n2   closeb  absent vssa    vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMor2p1   or2_mid both   vdda    vdda sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMor2p2   closeb  absent or2_mid vdda sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcln     close   closeb vssa    vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMclp     close   closeb vdda    vdda sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Gate drivers
* ------------------------------------------------------------------------------

XMgpn     gp     close  vssa  vssa  sg13_hv_nmos w=6u  l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMgpp     gp     close  vdda  vdda  sg13_hv_pmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMgnn     gn     gp     vssa  vssa  sg13_hv_nmos w=6u  l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMgnp     gn     gp     vdda  vdda  sg13_hv_pmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* About 0.1 fF per um of Metal1 (35 aF/um2 over the area, 40 aF/um on each
* edge and 29 aF/um to a neighbour in the kit's extraction rules), about
* 10 um a net inside a driver of 30 by 20 um, 20 um where a net spans it.
Xw_lsb     lsb     vssa  cparasitic c=2f
Xw_ls      ls      vssa  cparasitic c=1f
Xw_dly     dly     vssa  cparasitic c=1f
Xw_sb      sb      vssa  cparasitic c=1f
Xw_both    both    vssa  cparasitic c=1f
Xw_or1_mid or1_mid vssa  cparasitic c=0.5f
Xw_closeb  closeb  vssa  cparasitic c=1f
Xw_or2_mid or2_mid vssa  cparasitic c=0.5f
Xw_close   close   vssa  cparasitic c=2f

.ends driver_reset
