* ------------------------------------------------------------------------------
* integrator_core.spice  OTA, switches and capacitors, as drawn
* ------------------------------------------------------------------------------
* The core brings the OTA's inverting input out as inn, so that the loop
* bench can break the loop there; the integrator joins it to we. The gate
* lines of the switches come from the drivers outside the core.

.subckt integrator_core vdda vssa vref ibias we inn out hold
+                       f1_gp f1_gn f2_gp f2_gn f3_gp f3_gn f4_gp f4_gn f5_gp f5_gn f6_gn

* amplifier, we held at vref
Xota    vdda vssa vref inn out ibias ota

* switches
Xf1     out  we   f1_gp f1_gn vdda vssa switch_reset
Xf2a    we   x    f2_gp f2_gn vdda vssa switch_transfer
Xf2b    out  hold f2_gp f2_gn vdda vssa switch_transfer
Xf3     x    vref f3_gp f3_gn vdda vssa switch_reref
Xf4     hold vref f4_gp f4_gn vdda vssa switch_reref

* C2b's plate, joined to x except while it is shifted to vssa
* F5 lies in series with C2b while integrating. Its 1.1 kohm at slow_cold
* costs about 0.6 mV of held value at 10 uA, a gain error of 0.06 %. A wider
* F5 would halve that, but the figure is far inside the held-error limit.
Xf5     x    xb   f5_gp f5_gn vdda vssa switch_reref
Xf6     xb   f6_gn vssa switch_shift

* C1 we-out, C2a x-hold, C2b xb-hold
Xcaps   we out x xb hold caps

.ends integrator_core
