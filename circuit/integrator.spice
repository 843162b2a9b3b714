* ------------------------------------------------------------------------------
* integrator.spice  re-referencing integrator with its switch drivers
* ------------------------------------------------------------------------------
* Assembly of the blocks. The benches include it; it is not a listed cell.

.subckt integrator vdda vssa vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 absent

Xdet    absent vdda vssa vddd vddd_detect

* gate drivers
Xd1     f1_n absent f1_gp f1_gn vdda vssa vddd driver_reset
Xd2     f2   absent f2_gp f2_gn vdda vssa vddd driver_transfer
Xd3     f3_n absent f3_gp f3_gn vdda vssa vddd driver_reref
Xd4     f4_n absent f4_gp f4_gn vdda vssa vddd driver_reref
Xd5     f5_n absent f5_gp f5_gn vdda vssa vddd driver_reref
Xd6     f6   absent f6_gp f6_gn vdda vssa vddd driver_transfer

Xcore   vdda vssa vref ibias we we out hold f1_gp f1_gn f2_gp f2_gn f3_gp f3_gn f4_gp f4_gn
+       f5_gp f5_gn f6_gn integrator_core

* estimated wire loads, driver to core
Xw_f1p  f1_gp vssa cparasitic c=15f
Xw_f1n  f1_gn vssa cparasitic c=15f
Xw_f2p  f2_gp vssa cparasitic c=15f
Xw_f2n  f2_gn vssa cparasitic c=15f
Xw_f3p  f3_gp vssa cparasitic c=15f
Xw_f3n  f3_gn vssa cparasitic c=15f
Xw_f4p  f4_gp vssa cparasitic c=15f
Xw_f4n  f4_gn vssa cparasitic c=15f
Xw_f5p  f5_gp vssa cparasitic c=15f
Xw_f5n  f5_gn vssa cparasitic c=15f
Xw_f6n  f6_gn vssa cparasitic c=15f

.ends integrator
