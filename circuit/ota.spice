* ------------------------------------------------------------------------------
* ota.spice  folded-cascode OTA with PMOS input pair
* ------------------------------------------------------------------------------

.subckt ota vdda vssa inp inn out ibias

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* input diode
* The comparator mirrors this node with gate-only 4u/2u devices, so keep it.
XMbias  ibias  ibias  vssa  vssa  sg13_hv_nmos w=4u   l=2u   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* tail reference
* half-width copy of the diode, 2.5 uA
XMnref  pref   ibias  vssa  vssa  sg13_hv_nmos w=2u   l=2u   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMpref  pref   pref   vdda  vdda  sg13_hv_pmos w=2u   l=2u   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* NMOS cascode gate
* 1.25 uA, long L halves the current of the 2u/2u copies
XMpnc   nbc    pref   vdda  vdda  sg13_hv_pmos w=2u   l=4u   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* narrow diode puts the folding nodes near 0.3 V, above the sinks' 0.22 V Vdsat
XMnbc   nbc    nbc    vssa  vssa  sg13_hv_nmos w=1u   l=8u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* PMOS cascode gate
* 1.25 uA
XMnpc   pbc    ibias  vssa  vssa  sg13_hv_nmos w=2u   l=4u   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* leaves 0.55 V across the mirror devices, 0.42 V Vdsat
XMpbc   pbc    pbc    vdda  vdda  sg13_hv_pmos w=1u   l=8u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------

* 28 copies of pref, 70 uA
XMtail  tail   pref   vdda  vdda  sg13_hv_pmos w=56u  l=2u   ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u

* Bodies sit on tail to keep the sources below vdda - 0.7 V at 3.0 V.
* W/L 960 for gm/Id near 20 at 35 uA, 240 um2 for 0.3 mV sigma
XM1     folda  inp    tail  tail  sg13_hv_pmos w=480u l=0.5u ng=8 as=109.2p ad=91.2p ps=603.6u pd=483u
XM2     foldb  inn    tail  tail  sg13_hv_pmos w=480u l=0.5u ng=8 as=109.2p ad=91.2p ps=603.6u pd=483u

* ------------------------------------------------------------------------------
* Folding sinks and cascodes
* ------------------------------------------------------------------------------

* 54 uA, 11 times the diode, 18 uA left for the cascodes; at 6u it takes W/L 19.3
* 696 um2 each, because their flicker noise led the range-4 estimate
XM3     folda  ibias  vssa  vssa  sg13_hv_nmos w=116u l=6u   ng=4 as=30.74p ad=22.04p ps=176.12u pd=117.52u
XM4     foldb  ibias  vssa  vssa  sg13_hv_nmos w=116u l=6u   ng=4 as=30.74p ad=22.04p ps=176.12u pd=117.52u

* Vdsat 0.13 V at 20 uA, lets out swing to 0.35 V
XM5     mirror nbc    folda vssa  sg13_hv_nmos w=20u  l=0.5u ng=2 as=6.8p   ad=3.8p   ps=41.36u pd=20.76u
XM6     out    nbc    foldb vssa  sg13_hv_nmos w=20u  l=0.5u ng=2 as=6.8p   ad=3.8p   ps=41.36u pd=20.76u

* ------------------------------------------------------------------------------
* Cascoded PMOS mirror
* ------------------------------------------------------------------------------

* Vdsat 0.15 V at 20 uA
XM7     mirror pbc    topa  vdda  sg13_hv_pmos w=20u  l=0.5u ng=2 as=6.8p   ad=3.8p   ps=41.36u pd=20.76u
XM8     out    pbc    topb  vdda  sg13_hv_pmos w=20u  l=0.5u ng=2 as=6.8p   ad=3.8p   ps=41.36u pd=20.76u

* low gm, 18 um2, adds 0.1 mV sigma at the input
XM9     topa   mirror vdda  vdda  sg13_hv_pmos w=6u   l=3u   as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
XM10    topb   mirror vdda  vdda  sg13_hv_pmos w=6u   l=3u   as=2.04p  ad=2.04p  ps=12.68u pd=12.68u

.ends ota
