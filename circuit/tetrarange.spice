* ------------------------------------------------------------------------------
* tetrarange.spice  integrator and comparator of one channel
* ------------------------------------------------------------------------------
* Assembly of the leaves. The benches include it; it is not a listed cell.

.include integrator.spice

.subckt tetrarange vdda vssa vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe
+                  decision

Xint    vdda vssa vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 absent integrator
Xcmp    vdda vssa vddd vref ibias hold sel2 sel1 sel0 strobe decision absent comparator

* estimated wire loads, hold route to the comparator
Xw_cmp  hold vssa cparasitic c=20f

.ends tetrarange
