loop gain of the cv_high tap amplifier
* ------------------------------------------------------------------------------
* tap_amplifier.sp  loop gain of the cv_high tap amplifier
* ------------------------------------------------------------------------------
* The loop is opened between the divider's tap (sense) and the amplifier's
* inverting input (fb), which the comparator joins. fb is a gate, so the
* opening loads nothing.
.include environment.inc

* bias diode in the OTA, as in the comparator bench
Xota  vdda 0 vref buffer buffer ibias ota
Cbuf  buffer 0 10p
Xamp  vdda 0 ibias vref cv_high sense fb tap_amplifier

* the NMOS pair's gate and its route in the comparator, about 20 fF, taken
* at 50 fF
Cgate cv_high 0 50f

* closed for DC through 1 TH, driven through 1 TF
Lopen sense fb 1T
Cinj  inj fb 1T
Vinj  inj 0 dc 0 ac 1

* With KLU the operating point at slow_cold failed with the loop opened so
* (gmin and source stepping both) and fell back to a transient one, which left
* cv_high at vdda. Sparse converges at every corner.
.options sparse

.control
set wr_singlescale
set wr_vecnames
op
let out  = v(cv_high)
let vref = v(vref)
wrdata tap_amplifier_op.txt out vref
ac dec 40 10 1g
let gaindb   = db(-v(sense)/v(fb))
let phasedeg = cph(-v(sense)/v(fb))*180/pi
wrdata tap_amplifier.txt gaindb phasedeg
.endc

.end
