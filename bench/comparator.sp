comparator trip point at the thr tap
* ------------------------------------------------------------------------------
* comparator.sp  trip point from a slow ramp with a strobe every cycle
* ------------------------------------------------------------------------------
* The comparator is biased through the OTA's input diode, as in the channel,
* so the OTA stands by as a follower on vref. The ramp moves 0.25 mV a strobe
* within 30 mV of the nominal threshold and 5 mV a strobe beyond.
.include environment.inc

* bias diode in the OTA, comparator on the hold node
Xota  vdda 0 vref buffer buffer ibias ota
Xcmp  vdda 0 vddd vref ibias in sel1 sel0 strobe decision comparator

* hold node: C2 and the ADC load, driven from a quiet source
Vin   ins 0 pwl(0 1.35 {4*tc} 1.35 {38*tc} 1.52 {278*tc} 1.58 {312*tc} 1.75)
Rin   ins in 1k
Chold in 0 10.75p
Cdec  decision 0 20f

* thr tap, a strobe in the second half of every cycle
Vsel  sels 0 0
Rsel1 sels sel1 2k
Rsel0 sels sel0 2k
Vstb  strobes 0 pulse(0 {vddd} {tc/2} 1n 1n {tc/2-2n} {tc})
Rstb  strobes strobe 2k

.tran 1n {313*tc} 0 5n

* waveforms for the post step
.save v(in) v(strobe) v(decision) v(vddd) v(ref0)

.control
run
let in = v(in)
let strobe = v(strobe)
let decision = v(decision)
let vddd = v(vddd)
let ref = v(ref0)
set wr_singlescale
set wr_vecnames
wrdata comparator.txt in strobe decision vddd ref
.endc

.end
