* ------------------------------------------------------------------------------
* comparator.spice  tap divider, preamplified latch and output stage
* ------------------------------------------------------------------------------

.subckt comparator vdda vssa vddd vref ibias in sel1 sel0 strobe decision

* ------------------------------------------------------------------------------
* Tap divider
* ------------------------------------------------------------------------------
* Every segment below vref is the same 50 kohm unit (w=1u l=33.7u, 34 um2 for
* 0.7 % sigma), so thr = vref*31/33 and low = vref*9/33 hold as ratios over the
* res corners. The chain above vref returns about the 1 uA that the lower chain
* draws, so vref carries almost no net current at 3.3 V.

* vdda to high, 1.55 Mohm, coarse
Xru1    vdda   up1    vssa rhigh w=1u l=337u
Xru2    up1    up2    vssa rhigh w=1u l=337u
Xru3    up2    up3    vssa rhigh w=1u l=337u
Xru4    up3    high   vssa rhigh w=1u l=33.7u

* high to vref, 100 mV at 3.3 V
Xrh1    high   hmid   vssa rhigh w=1u l=33.7u
Xrh2    hmid   vref   vssa rhigh w=1u l=33.7u

* vref to thr, two units for 0.5 mV sigma of thr
Xrt1    vref   tmid   vssa rhigh w=1u l=33.7u
Xrt2    tmid   thr    vssa rhigh w=1u l=33.7u

* thr to low, 22 units
Xrm01   thr    m01    vssa rhigh w=1u l=33.7u
Xrm02   m01    m02    vssa rhigh w=1u l=33.7u
Xrm03   m02    m03    vssa rhigh w=1u l=33.7u
Xrm04   m03    m04    vssa rhigh w=1u l=33.7u
Xrm05   m04    m05    vssa rhigh w=1u l=33.7u
Xrm06   m05    m06    vssa rhigh w=1u l=33.7u
Xrm07   m06    m07    vssa rhigh w=1u l=33.7u
Xrm08   m07    m08    vssa rhigh w=1u l=33.7u
Xrm09   m08    m09    vssa rhigh w=1u l=33.7u
Xrm10   m09    m10    vssa rhigh w=1u l=33.7u
Xrm11   m10    m11    vssa rhigh w=1u l=33.7u
Xrm12   m11    m12    vssa rhigh w=1u l=33.7u
Xrm13   m12    m13    vssa rhigh w=1u l=33.7u
Xrm14   m13    m14    vssa rhigh w=1u l=33.7u
Xrm15   m14    m15    vssa rhigh w=1u l=33.7u
Xrm16   m15    m16    vssa rhigh w=1u l=33.7u
Xrm17   m16    m17    vssa rhigh w=1u l=33.7u
Xrm18   m17    m18    vssa rhigh w=1u l=33.7u
Xrm19   m18    m19    vssa rhigh w=1u l=33.7u
Xrm20   m19    m20    vssa rhigh w=1u l=33.7u
Xrm21   m20    m21    vssa rhigh w=1u l=33.7u
Xrm22   m21    low    vssa rhigh w=1u l=33.7u

* low to vssa, 9 units
Xrl1    low    l1     vssa rhigh w=1u l=33.7u
Xrl2    l1     l2     vssa rhigh w=1u l=33.7u
Xrl3    l2     l3     vssa rhigh w=1u l=33.7u
Xrl4    l3     l4     vssa rhigh w=1u l=33.7u
Xrl5    l4     l5     vssa rhigh w=1u l=33.7u
Xrl6    l5     l6     vssa rhigh w=1u l=33.7u
Xrl7    l6     l7     vssa rhigh w=1u l=33.7u
Xrl8    l7     l8     vssa rhigh w=1u l=33.7u
Xrl9    l8     vssa   vssa rhigh w=1u l=33.7u

* ------------------------------------------------------------------------------
* Level shifters, vddd to vdda
* ------------------------------------------------------------------------------
* The input inverters run on vddd. With vddd absent every input is low, so
* each cross-coupled pair keeps its state and draws nothing.

* inverters on vddd
Xis1p   sel1n    sel1   vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xis1n   sel1n    sel1   vssa vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xis0p   sel0n    sel0   vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xis0n   sel0n    sel0   vssa vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xistp   stroben  strobe vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xistn   stroben  strobe vssa vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sel1
Xls1a   s1n      sel1    vssa vssa sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xls1b   s1       sel1n   vssa vssa sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xls1c   s1n      s1      vdda vdda sg13_hv_pmos w=0.5u l=1.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xls1d   s1       s1n     vdda vdda sg13_hv_pmos w=0.5u l=1.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sel0
Xls0a   s0n      sel0    vssa vssa sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xls0b   s0       sel0n   vssa vssa sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xls0c   s0n      s0      vdda vdda sg13_hv_pmos w=0.5u l=1.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xls0d   s0       s0n     vdda vdda sg13_hv_pmos w=0.5u l=1.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* strobe
Xlsta   stn      strobe  vssa vssa sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xlstb   st       stroben vssa vssa sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xlstc   stn      st      vdda vdda sg13_hv_pmos w=0.5u l=1.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlstd   st       stn     vdda vdda sg13_hv_pmos w=0.5u l=1.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Tap selector
* ------------------------------------------------------------------------------
* 01 low, 10 high, 00 and 11 thr

* decode
Xdl1p   dl1      s1      vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdl2p   en_low   s0n     dl1  vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdl1n   en_low   s1      vssa vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdl2n   en_low   s0n     vssa vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdh1p   dh1      s1n     vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdh2p   en_high  s0      dh1  vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdh1n   en_high  s1n     vssa vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdh2n   en_high  s0      vssa vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdt1p   dt1      en_low  vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdt2p   en_thr   en_high dt1  vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xdt1n   en_thr   en_low  vssa vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdt2n   en_thr   en_high vssa vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* complements
Xel_p   en_lown  en_low  vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xel_n   en_lown  en_low  vssa vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xeh_p   en_highn en_high vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xeh_n   en_highn en_high vssa vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xet_p   en_thrn  en_thr  vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xet_n   en_thrn  en_thr  vssa vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* transmission gates onto ref
Xtgtn   thr      en_thr   ref  vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtgtp   thr      en_thrn  ref  vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtgln   low      en_low   ref  vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtglp   low      en_lown  ref  vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtghn   high     en_high  ref  vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtghp   high     en_highn ref  vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
* PMOS pair, because the low tap sits at 0.45 V. The pair's well is tied to
* its sources to keep headroom with the high tap at vdda = 3.0 V.

* bias, 5 uA from the channel's diode
Xbn     pbias    ibias   vssa vssa sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xbp     pbias    pbias   vdda vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtail   tail     pbias   vdda vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* input pair
Xpin    pre_in   in      tail tail sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xpref   pre_ref  ref     tail tail sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* loads, 240 kohm
Xlin    pre_in   vssa    vssa rhigh w=1u l=162u
Xlref   pre_ref  vssa    vssa rhigh w=1u l=162u

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* PMOS-input StrongARM on vdda, reset low while the strobe is low. The side
* driven by pre_in rises when in is above the tap.

* strobe buffer
Xbs1p   stb1     stn     vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xbs1n   stb1     stn     vssa vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbs2p   clkn     stb1    vdda vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xbs2n   clkn     stb1    vssa vssa sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail and inputs
Xlt     lsw      clkn    vdda    vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xlc1    ltail    pbias   lsw     vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xlc2    ltail    pbias   lsw     vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xli     xp       pre_in  ltail   vdda sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xlr     xn       pre_ref ltail   vdda sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* regeneration
Xlcp1   latp     latn    xp      vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xlcp2   latn     latp    xn      vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xlcn1   latp     latn    vssa    vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlcn2   latn     latp    vssa    vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset
Xlrs1   latp     clkn    vssa    vssa sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlrs2   latn     clkn    vssa    vssa sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlrs3   xp       clkn    vssa    vssa sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlrs4   xn       clkn    vssa    vssa sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Output latch and stage
* ------------------------------------------------------------------------------
* NOR set-reset pair holds the decision while the StrongARM is reset.

Xq1p    q1       latn    vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xq2p    q        qn      q1   vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xq1n    q        latn    vssa vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xq2n    q        qn      vssa vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xqn1p   qn1      latp    vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xqn2p   qn       q       qn1  vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xqn1n   qn       latp    vssa vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xqn2n   qn       q       vssa vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverter on vddd
Xop     decision qn      vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xon     decision qn      vssa vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
