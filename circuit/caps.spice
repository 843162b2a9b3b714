* ------------------------------------------------------------------------------
* caps.spice  integrating capacitors C1 and C2 on cap_cmim
* ------------------------------------------------------------------------------
* Each capacitor is twelve 23.5 um units, 0.832 pF apiece at typical
* (1.5 fF/um2 and 40 aF/um of edge), so 9.99 pF. C2 is split into C2a, eight
* units on x, and C2b, four units on xb, whose plate moves the hold by
* vref*C2b/(C2 + Chold), about 0.51 V, when it is re-referenced to vssa.
* Bottom plates face `we`, `x` and `xb`, the driven nodes, because the bottom
* plate carries the larger parasitic to the substrate.

.subckt caps we out x xb hold

* C1, out to we
XC1a out we cap_cmim w=23.5u l=23.5u
XC1b out we cap_cmim w=23.5u l=23.5u
XC1c out we cap_cmim w=23.5u l=23.5u
XC1d out we cap_cmim w=23.5u l=23.5u
XC1e out we cap_cmim w=23.5u l=23.5u
XC1f out we cap_cmim w=23.5u l=23.5u
XC1g out we cap_cmim w=23.5u l=23.5u
XC1h out we cap_cmim w=23.5u l=23.5u
XC1i out we cap_cmim w=23.5u l=23.5u
XC1j out we cap_cmim w=23.5u l=23.5u
XC1k out we cap_cmim w=23.5u l=23.5u
XC1l out we cap_cmim w=23.5u l=23.5u

* C2a, hold to x
XC2a hold x cap_cmim w=23.5u l=23.5u
XC2b hold x cap_cmim w=23.5u l=23.5u
XC2c hold x cap_cmim w=23.5u l=23.5u
XC2d hold x cap_cmim w=23.5u l=23.5u
XC2e hold x cap_cmim w=23.5u l=23.5u
XC2f hold x cap_cmim w=23.5u l=23.5u
XC2g hold x cap_cmim w=23.5u l=23.5u
XC2h hold x cap_cmim w=23.5u l=23.5u

* C2b, hold to xb
XC2i hold xb cap_cmim w=23.5u l=23.5u
XC2j hold xb cap_cmim w=23.5u l=23.5u
XC2k hold xb cap_cmim w=23.5u l=23.5u
XC2l hold xb cap_cmim w=23.5u l=23.5u

.ends caps
