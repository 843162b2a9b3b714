* ------------------------------------------------------------------------------
* driver_reref.spice  gate driver of F3 or F4
* ------------------------------------------------------------------------------

.subckt driver_reref on_n absent gp gn vdda vssa vddd

* The switch closes on a low control, so that the logic's all-low word and
* its reset both close it. ls is the complement of on_n at vdda levels.
Xls       on_n   lsb    ls     absent vdda  vssa  vddd  level_shifter


* ------------------------------------------------------------------------------
* Gate logic
* ------------------------------------------------------------------------------

* closed with on, or with vddd absent
XMorn1    closeb ls     vssa   vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMorn2    closeb absent vssa   vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMorp1    or_mid ls     vdda   vdda sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMorp2    closeb absent or_mid vdda sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcln     close  closeb vssa   vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMclp     close  closeb vdda   vdda sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Gate drivers
* ------------------------------------------------------------------------------

XMgpn     gp     close  vssa  vssa  sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgpp     gp     close  vdda  vdda  sg13_hv_pmos w=2u  l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgnn     gn     gp     vssa  vssa  sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgnp     gn     gp     vdda  vdda  sg13_hv_pmos w=2u  l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* About 0.1 fF per um of Metal1 (35 aF/um2 over the area, 40 aF/um on each
* edge and 29 aF/um to a neighbour in the kit's extraction rules), about
* 10 um a net inside a driver of 30 by 20 um, 20 um where a net spans it.
Xw_lsb     lsb     vssa  cparasitic c=1f
Xw_ls      ls      vssa  cparasitic c=2f
Xw_or_mid  or_mid  vssa  cparasitic c=0.5f
Xw_closeb  closeb  vssa  cparasitic c=1f
Xw_close   close   vssa  cparasitic c=2f

.ends driver_reref
