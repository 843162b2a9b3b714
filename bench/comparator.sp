comparator trip points at the thr, low and high taps
* ------------------------------------------------------------------------------
* comparator.sp  trip points of the three taps from slow input ramps
* ------------------------------------------------------------------------------
* The comparator is biased through the OTA's input diode, as in the channel,
* so the OTA stands by as a follower on vref. On the thr tap the ramp moves
* 1 mV a strobe within 15 mV of the nominal threshold and 10 mV a strobe
* beyond. The low and high taps get 20 mV a strobe over 60 mV either side.
.include environment.inc

* bias diode in the OTA, comparator on the hold node
Xota  vdda 0 vref buffer buffer ibias ota
* C1's load, which the channel gives the OTA. Unloaded, the follower keeps
* 20 dB of loop gain at 6 GHz, and the run at ff, 70 C, 3.0 V stopped with a
* time step too small at a strobe.
Cbuf  buffer 0 10p
Xcmp  vdda 0 vddd vref ibias in sel2 sel1 sel0 strobe decision absent comparator
Xdet  absent vdda 0 vddd vddd_detect

* The NOR pair has no reset. On silicon it powers up either way and the first
* strobe sets it, because the logic reads no decision before it strobes. Held
* here not small through the operating point, which would otherwise settle on
* its metastable balance. A .nodeset is lost when gmin stepping fails.
.ic v(xcmp.q)=0 v(xcmp.qn)={vdd}

* hold node: C2 and the ADC load, driven from a quiet source
.param vnom=1.65
Vin   ins 0 pwl(0            {vnom-0.205}
+               {1.5*tc}     {vnom-0.205}
+               {10.5*tc}    {vnom-0.115}
+               {40.5*tc}    {vnom-0.085}
+               {46.5*tc}    {vnom-0.025}
+               {47*tc}      {vnom-0.025}
+               {47*tc+1n}   {vnom-1.260}
+               {47.5*tc}    {vnom-1.260}
+               {53.5*tc}    {vnom-1.140}
+               {54*tc}      {vnom-1.140}
+               {54*tc+1n}   {vnom+0.040}
+               {54.5*tc}    {vnom+0.040}
+               {60.5*tc}    {vnom+0.160})
Rin   ins in 1k
Chold in 0 10.75p
Cdec  decision 0 20f

* taps thr, low from cycle 47, high from cycle 54, changed where a strobe falls;
* sel2 low throughout
Vsel2 sel2 0 0
Vsel1 sel1s 0 pwl(0 0 {54*tc} 0 {54*tc+3n} {vddd})
Vsel0 sel0s 0 pwl(0 0 {47*tc} 0 {47*tc+3n} {vddd} {54*tc} {vddd} {54*tc+3n} 0)
Rsel1 sel1s sel1 2k
Rsel0 sel0s sel0 2k

* strobe in the second half of every cycle, as from the logic
Vstb  strobes 0 pulse(0 {vddd} {tc/2} 3n 3n {tc/2-3n} {tc})
Rstb  strobes strobe 2k

* time points through each decision
* A time step across the latch's regeneration can throw the first Newton
* iterate tens of volts away, and ngspice retries the shorter step from that
* iterate, because PSP does no voltage limiting. Some mismatch samples stopped
* so, most at fast_hot. A vertex every 0.5 ns for 12 ns after each rising
* strobe keeps the steps short through the latch's and the output pair's
* flips (1 ns apart did not).
Vstep step 0 pwl(0 0 {tc/2} 0 {tc/2+0.5n} 1 {tc/2+1n} 0 {tc/2+1.5n} 1 {tc/2+2n} 0
+              {tc/2+2.5n} 1 {tc/2+3n} 0 {tc/2+3.5n} 1 {tc/2+4n} 0 {tc/2+4.5n} 1
+              {tc/2+5n} 0 {tc/2+5.5n} 1 {tc/2+6n} 0 {tc/2+6.5n} 1 {tc/2+7n} 0
+              {tc/2+7.5n} 1 {tc/2+8n} 0 {tc/2+8.5n} 1 {tc/2+9n} 0 {tc/2+9.5n} 1
+              {tc/2+10n} 0 {tc/2+10.5n} 1 {tc/2+11n} 0 {tc/2+11.5n} 1 {tc/2+12n} 0 {tc} 0) r=0

.tran 1n {61*tc+20n} 0 20n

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
wrdata comparator.txt in strobe decision vddd ref sel2 sel1 sel0
.endc

.end
