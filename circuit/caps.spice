* ------------------------------------------------------------------------------
* caps.spice  integrating capacitors C1 and C2 on cap_cmim
* ------------------------------------------------------------------------------
* Each capacitor is eight 28.8 um units, 1.249 pF apiece at typical
* (1.5 fF/um2 and 40 aF/um of edge), so 9.99 pF. Bottom plates face `we`
* and `x`, the driven nodes, because the bottom plate carries the larger
* parasitic to the substrate.

.subckt caps we out x hold

* C1, out to we
XC1a out we cap_cmim w=28.8u l=28.8u
XC1b out we cap_cmim w=28.8u l=28.8u
XC1c out we cap_cmim w=28.8u l=28.8u
XC1d out we cap_cmim w=28.8u l=28.8u
XC1e out we cap_cmim w=28.8u l=28.8u
XC1f out we cap_cmim w=28.8u l=28.8u
XC1g out we cap_cmim w=28.8u l=28.8u
XC1h out we cap_cmim w=28.8u l=28.8u

* C2, hold to x
XC2a hold x cap_cmim w=28.8u l=28.8u
XC2b hold x cap_cmim w=28.8u l=28.8u
XC2c hold x cap_cmim w=28.8u l=28.8u
XC2d hold x cap_cmim w=28.8u l=28.8u
XC2e hold x cap_cmim w=28.8u l=28.8u
XC2f hold x cap_cmim w=28.8u l=28.8u
XC2g hold x cap_cmim w=28.8u l=28.8u
XC2h hold x cap_cmim w=28.8u l=28.8u

.ends caps
