* schematic core of the recorded run, written by the tests
.subckt integrator_core vdda vssa vref ibias we inn out hold
Xcaps we out x hold caps
.ends integrator_core
