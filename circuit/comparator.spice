* ------------------------------------------------------------------------------
* comparator.spice  tap divider, preamplified latch and output stage
* ------------------------------------------------------------------------------

.subckt comparator vdda vssa vddd vref ibias in sel2 sel1 sel0 strobe decision absent

* ------------------------------------------------------------------------------
* Tap divider
* ------------------------------------------------------------------------------
* thr = vref*31/33, cv_low = vref*21/33 and low = vref*9/33 are ratios of one
* string of w=1u rhigh strips, so they hold over the res corners. A strip is
* 1478 ohm/um plus 161 ohm of heads at typical, and only the body follows the
* corner, so the lengths below are trimmed for the heads. The upper string
* returns the 1 uA that the lower one draws, so vref carries almost no net
* current at 3.3 V. cv_high = vref*45/33 comes from the tap amplifier.

* vdda to high, 1.55 Mohm, coarse
Xrtop   vdda   high   vssa rhigh w=1u l=1046u
* high to vref, 100 mV at 3.3 V, coarse
Xrhigh  high   vref   vssa rhigh w=1u l=67.4u
* vref to thr, 67 um2 for 0.7 mV sigma of thr
Xrthr   vref   thr    vssa rhigh w=1u l=67.4u
* thr to low in two strips, 10 and 12 units, and low to vssa, for 0.2 % and
* 0.3 % sigma
Xrmid   thr    cv_low vssa rhigh w=1u l=337.4u
Xrcv    cv_low low    vssa rhigh w=1u l=404.9u
Xrlow   low    vssa   vssa rhigh w=1u l=303.7u

* tap decoupling
* The strobe kicks the selected tap through the selector and the preamplifier's
* gate. 0.5 pF on each tap holds it, and with the taps bare 4 of 8 mismatch
* samples at fast_hot stopped with a time step too small at a strobe.
XChigh  high   vssa   cap_cmim w=18u l=18u
XCthr   thr    vssa   cap_cmim w=18u l=18u
XClow   low    vssa   cap_cmim w=18u l=18u
XCcvl   cv_low vssa   cap_cmim w=18u l=18u

* cv_high, vref + 0.60 V, with its own 0.5 pF
Xamp    vdda   vssa   ibias vref cv_high sense sense tap_amplifier

* ------------------------------------------------------------------------------
* Level shifters, vddd to vdda
* ------------------------------------------------------------------------------
Xls2    sel2   s2   s2n  absent vdda vssa vddd level_shifter
Xls1    sel1   s1   s1n  absent vdda vssa vddd level_shifter
Xls0    sel0   s0   s0n  absent vdda vssa vddd level_shifter
Xlst    strobe st   stn  absent vdda vssa vddd level_shifter

* ------------------------------------------------------------------------------
* Tap selector
* ------------------------------------------------------------------------------
* sel2 low: 01 low, 10 high, 00 and 11 thr. sel2 high: 01 cv_low, 10 cv_high,
* 00 and 11 thr. A tree of transmission gates on the level shifters' own
* outputs needs no decoder. ref only drives a gate, so the gates in series cost
* no accuracy. Small gates suffice, because ref settles through the divider's
* 100 to 380 kohm in any case.

* cv_high never reaches ref. On its word ref floats at the last tap, because
* the NMOS path below decides and the PMOS pair is off, so ref keeps its
* charge for the next cv_low strobe. Shared charge is slow to leave a string
* tap: a change from high to low moved the low tap 141 mV, and 38 mV were
* left 375 ns later, when a check's second strobe comes.

* sel2 picks cv_low over low, and floats the high branch
Xm2ln   low      s2n      y0   vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm2lp   low      s2       y0   vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm2cn   cv_low   s2       y0   vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm2cp   cv_low   s2n      y0   vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm2hn   high     s2n      y1   vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm2hp   high     s2       y1   vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sel0 picks the lower tap over thr
Xm0tn   thr      s0n      x0   vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm0tp   thr      s0       x0   vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm0ln   y0       s0       x0   vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm0lp   y0       s0n      x0   vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sel0 picks thr over the upper tap
Xm1hn   y1       s0n      x1   vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm1hp   y1       s0       x1   vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm1tn   thr      s0       x1   vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm1tp   thr      s0n      x1   vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sel1 picks between them
Xmr0n   x0       s1n      ref  vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmr0p   x0       s1       ref  vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmr1n   x1       s1       ref  vssa sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmr1p   x1       s1n      ref  vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
* PMOS pair, because the low tap sits at 0.45 V. The pair's well is tied to
* its sources to keep headroom with the high tap at vdda = 3.0 V. Above about
* 1.85 V at vdda = 3.0 V the pair has no current, so cv_high is decided by an
* NMOS pair of its own, and the PMOS pair's tail is switched off on that word.

* bias, 5 uA from the channel's diode
Xbn     pbias    ibias   vssa vssa sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xbp     pbias    pbias   vdda vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtail   tail     pbias   tsrc vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* tail supply, off only on the cv_high word (s2, s1 and s0n high), wide for
* a drop of a few millivolts with one device on
Xts2    tsrc     s2      vdda vdda sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xts1    tsrc     s1      vdda vdda sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xts0    tsrc     s0n     vdda vdda sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* input pair, 40 um2 for 0.7 mV sigma
Xpin    pre_in   in      tail tail sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
Xpref   pre_ref  ref     tail tail sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* loads, 240 kohm for a gain near 18. More gain lifts the common mode and
* leaves the pair too little drain voltage on the low tap.
Xlin    pre_in   vssa    vssa rhigh w=1u l=162u
Xlref   pre_ref  vssa    vssa rhigh w=1u l=162u

* ------------------------------------------------------------------------------
* NMOS path for cv_high
* ------------------------------------------------------------------------------
* A pair with its reference gate on cv_high for good, enabled on the cv_high
* word alone. Its drain currents are mirrored crosswise into the same loads,
* so that in above the tap lowers pre_in as the PMOS pair does. The mirrors
* give twice the pair's current, 2 uA a side at balance, which keeps the loads'
* common mode near the PMOS pair's 0.6 V.

* 2 uA tail below the enable switches
Xne2    ntail    s2      ne1  vssa sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xne1    ne1      s1      ne0  vssa sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xne0    ne0      s0n     nsrc vssa sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnsink  nsrc     ibias   vssa vssa sg13_hv_nmos w=1.6u l=2u as=0.54p ad=0.54p ps=3.88u pd=3.88u

* pair, 4 um2, small on the hold node; the CV taps are coarse
Xnin    nd_in    in      ntail vssa sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xnref   nd_ref   cv_high ntail vssa sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* diodes and crosswise mirrors, 1:2
Xndin   nd_in    nd_in   vdda vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xndref  nd_ref   nd_ref  vdda vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnmin   pre_ref  nd_in   vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xnmref  pre_in   nd_ref  vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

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
* 20 uA, four copies of pbias, held at vdda with the switch below it. A 10 uA
* tail left both outputs near the NOR threshold for over 10 ns after a close
* decision, where ngspice's solution broke down, and a source below the switch
* kicked pbias at every strobe. A bare switch decides faster still, but its
* kick into the preamplifier moved the trip point 10 mV at fast_hot.
Xlc     lsw      pbias   vdda    vdda sg13_hv_pmos w=32u l=2u as=10.9p ad=10.9p ps=64.68u pd=64.68u
Xlt     ltail    clkn    lsw     vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2 um2. Their offset reaches the input divided by the preamplifier's gain
* of about 18 (0.18 mV sigma). As a strobe falls, the tail and drains fall
* from vdda through these gates and drive the preamplifier's outputs below
* vssa, which kicks the hold through the input pair, so they are kept small.
Xli     xp       pre_in  ltail   vdda sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xlr     xn       pre_ref ltail   vdda sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* regeneration
* 4 and 2 um2 for matching, whose offset reaches the input divided by the gain
Xlcp1   latp     latn    xp      vdda sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xlcp2   latn     latp    xn      vdda sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xlcn1   latp     latn    vssa    vssa sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xlcn2   latn     latp    vssa    vssa sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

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

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* About 0.1 fF per um of Metal1 (35 aF/um2 over the area, 40 aF/um on each
* edge and 29 aF/um to a neighbour in the kit's extraction rules), over each
* net's estimated route in a block of about 200 by 150 um with the strips
* meandered beside the latch. The taps carry 0.5 pF and get none.

* selector lines from the shifters, 40 um
Xw_s2     s2       vssa cparasitic c=4f
Xw_s2n    s2n      vssa cparasitic c=4f
Xw_s1     s1       vssa cparasitic c=4f
Xw_s1n    s1n      vssa cparasitic c=4f
Xw_s0     s0       vssa cparasitic c=4f
Xw_s0n    s0n      vssa cparasitic c=4f
Xw_st     st       vssa cparasitic c=1f
Xw_stn    stn      vssa cparasitic c=1f

* selector tree and bias, 20 to 30 um
Xw_y0     y0       vssa cparasitic c=2f
Xw_y1     y1       vssa cparasitic c=2f
Xw_x0     x0       vssa cparasitic c=2f
Xw_x1     x1       vssa cparasitic c=2f
Xw_ref    ref      vssa cparasitic c=2f
Xw_pbias  pbias    vssa cparasitic c=3f
Xw_tail   tail     vssa cparasitic c=2f
Xw_tsrc   tsrc     vssa cparasitic c=2f

* NMOS path, 10 to 30 um
Xw_ntail  ntail    vssa cparasitic c=1f
Xw_ne1    ne1      vssa cparasitic c=0.5f
Xw_ne0    ne0      vssa cparasitic c=0.5f
Xw_nsrc   nsrc     vssa cparasitic c=1f
Xw_ndin   nd_in    vssa cparasitic c=2f
Xw_ndref  nd_ref   vssa cparasitic c=2f

* preamplifier to latch, 30 um
Xw_prein  pre_in   vssa cparasitic c=3f
Xw_preref pre_ref  vssa cparasitic c=3f

* latch and its clock, 5 to 20 um
Xw_stb1   stb1     vssa cparasitic c=1f
Xw_clkn   clkn     vssa cparasitic c=2f
Xw_lsw    lsw      vssa cparasitic c=1f
Xw_ltail  ltail    vssa cparasitic c=1f
Xw_xp     xp       vssa cparasitic c=1f
Xw_xn     xn       vssa cparasitic c=1f
Xw_latp   latp     vssa cparasitic c=2f
Xw_latn   latn     vssa cparasitic c=2f

* output latch, 5 to 20 um
Xw_q1     q1       vssa cparasitic c=0.5f
Xw_qn1    qn1      vssa cparasitic c=0.5f
Xw_q      q        vssa cparasitic c=2f
Xw_qn     qn       vssa cparasitic c=2f

.ends comparator
