* ------------------------------------------------------------------------------
* vddd_detect.spice  flags an absent logic supply
* ------------------------------------------------------------------------------

.subckt vddd_detect absent vdda vssa vddd

* The pull-up gate sits on vddd, so it weakens to a fraction of a microamp
* once vddd is present. absent is high while vddd is missing.

* beats the leak at vddd 1.08 V
XMsense   absent vddd   vssa  vssa  sg13_hv_nmos w=2u   l=1u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.3 uA at 3.6 V with vddd up
XMleak    absent vddd   vdda  vdda  sg13_hv_pmos w=0.5u l=60u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends vddd_detect
