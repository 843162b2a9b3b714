comparator trip points at the cv_low and cv_high taps
* ------------------------------------------------------------------------------
* comparator_cv.sp  trip points of the two CV taps from slow input ramps
* ------------------------------------------------------------------------------
* The taps alternate as in a CV integration's checks: two cycles on cv_low,
* then two on cv_high, each strobed in its second cycle, so every decision
* comes 1.5 cycles after a tap change. The input follows a ramp through each
* tap in turn, 5 mV a strobe from 0.52 to 0.68 V either side of vref.
.include environment.inc

* bias diode in the OTA, comparator on the hold node
Xota  vdda 0 vref buffer buffer ibias ota
* C1's load, as in the comparator bench
Cbuf  buffer 0 10p
Xcmp  vdda 0 vddd vref ibias in sel2 sel1 sel0 strobe decision absent comparator
Xdet  absent vdda 0 vddd vddd_detect

* output pair held not small through the operating point, as in the
* comparator bench
.ic v(xcmp.q)=0 v(xcmp.qn)={vdd}

* hold node: two ramps, the one of the selected tap applied
.param vnom=1.65 periods=32
Vlow  ramp_low  0 pwl(0 {vnom-0.52} {4*periods*tc} {vnom-0.68})
Vhigh ramp_high 0 pwl(0 {vnom+0.52} {4*periods*tc} {vnom+0.68})
Vpick pick 0 pulse(0 1 {2*tc} 3n 3n {2*tc-3n} {4*tc})
Bin   ins 0 v = v(ramp_low) + v(pick)*(v(ramp_high) - v(ramp_low))
Rin   ins in 1k
Chold in 0 10.75p
Cdec  decision 0 20f

* sel2 high throughout, 101 (cv_low) and 110 (cv_high) changed where a
* strobe falls
Vsel2 sel2s 0 {vddd}
Vsel1 sel1s 0 pulse(0 {vddd} {2*tc} 3n 3n {2*tc-3n} {4*tc})
Vsel0 sel0s 0 pulse({vddd} 0 {2*tc} 3n 3n {2*tc-3n} {4*tc})
Rsel2 sel2s sel2 2k
Rsel1 sel1s sel1 2k
Rsel0 sel0s sel0 2k

* strobe in the second half of every other cycle
Vstb  strobes 0 pulse(0 {vddd} {1.5*tc} 3n 3n {tc/2-3n} {2*tc})
Rstb  strobes strobe 2k

* time points through each decision
* A vertex every 0.5 ns for 12 ns after each rising strobe keeps the steps
* short through the latch's and the output pair's flips, as in the comparator
* bench.
Vstep step 0 pwl(0 0 {1.5*tc} 0 {1.5*tc+0.5n} 1 {1.5*tc+1n} 0 {1.5*tc+1.5n} 1
+              {1.5*tc+2n} 0 {1.5*tc+2.5n} 1 {1.5*tc+3n} 0 {1.5*tc+3.5n} 1
+              {1.5*tc+4n} 0 {1.5*tc+4.5n} 1 {1.5*tc+5n} 0 {1.5*tc+5.5n} 1
+              {1.5*tc+6n} 0 {1.5*tc+6.5n} 1 {1.5*tc+7n} 0 {1.5*tc+7.5n} 1
+              {1.5*tc+8n} 0 {1.5*tc+8.5n} 1 {1.5*tc+9n} 0 {1.5*tc+9.5n} 1
+              {1.5*tc+10n} 0 {1.5*tc+10.5n} 1 {1.5*tc+11n} 0 {1.5*tc+11.5n} 1
+              {1.5*tc+12n} 0 {2*tc} 0) r=0

.tran 1n {4*periods*tc+20n} 0 20n

* waveforms for the post step
.save v(in) v(strobe) v(decision) v(vddd) v(ref0) v(sel2) v(sel1) v(sel0)

.control
run
let in = v(in)
let strobe = v(strobe)
let decision = v(decision)
let vddd = v(vddd)
let ref = v(ref0)
let sel2 = v(sel2)
let sel1 = v(sel1)
let sel0 = v(sel0)
set wr_singlescale
set wr_vecnames
wrdata comparator_cv.txt in strobe decision vddd ref sel2 sel1 sel0
.endc

.end
