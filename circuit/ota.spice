* ------------------------------------------------------------------------------
* ota.spice  folded-cascode OTA with PMOS input pair
* ------------------------------------------------------------------------------

.subckt ota vdda vssa inp inn out ibias

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* input diode, shared with the comparator's mirrors
XMbias  ibias ibias vssa vssa sg13_hv_nmos w=4u  l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail reference, 2.5 uA
XMnref  pref  ibias vssa vssa sg13_hv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpref  pref  pref  vdda vdda sg13_hv_pmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NMOS cascode gate, 2.5 uA into a narrow diode
XMpnc   nbc   pref  vdda vdda sg13_hv_pmos w=2u  l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnbc   nbc   nbc   vssa vssa sg13_hv_nmos w=1u  l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS cascode gate, 2.5 uA out of a narrow diode
XMnpc   pbc   ibias vssa vssa sg13_hv_nmos w=2u  l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpbc   pbc   pbc   vdda vdda sg13_hv_pmos w=1u  l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------

XMtail  tail  pref  vdda vdda sg13_hv_pmos w=56u  l=2u   ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u
XM1     folda inp   tail tail sg13_hv_pmos w=480u l=0.5u ng=8 as=109.2p ad=91.2p ps=603.6u pd=483u
XM2     foldb inn   tail tail sg13_hv_pmos w=480u l=0.5u ng=8 as=109.2p ad=91.2p ps=603.6u pd=483u

* ------------------------------------------------------------------------------
* Folding sinks and cascodes
* ------------------------------------------------------------------------------

XM3     folda ibias vssa vssa sg13_hv_nmos w=44u l=2u   ng=4 as=11.66p ad=8.36p ps=68.12u pd=45.52u
XM4     foldb ibias vssa vssa sg13_hv_nmos w=44u l=2u   ng=4 as=11.66p ad=8.36p ps=68.12u pd=45.52u
XM5     mirror nbc  folda vssa sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p  ad=3.8p  ps=41.36u pd=20.76u
XM6     out   nbc   foldb vssa sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p  ad=3.8p  ps=41.36u pd=20.76u

* ------------------------------------------------------------------------------
* Cascoded PMOS mirror
* ------------------------------------------------------------------------------

XM7     mirror pbc  topa vdda sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p  ad=3.8p  ps=41.36u pd=20.76u
XM8     out   pbc   topb vdda sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p  ad=3.8p  ps=41.36u pd=20.76u
XM9     topa  mirror vdda vdda sg13_hv_pmos w=6u l=3u   as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM10    topb  mirror vdda vdda sg13_hv_pmos w=6u l=3u   as=2.04p ad=2.04p ps=12.68u pd=12.68u

.ends ota
