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

* vdda coupling
* The pull-up is far too weak to follow a supply ramp of microseconds, and
* absent lagged vdda by 0.5 V at slow_cold, so F1 opened while vdda rose
* through 1 V. 0.6 pF to vdda carries absent up with the ramp, and XMsense
* discharges it in tens of nanoseconds once vddd is up.
XCup      absent vdda   cap_cmim w=20u l=20u

.ends vddd_detect
