OTA upper reach in cyclic-voltammetry mode
* ------------------------------------------------------------------------------
* ota_reach.sp  OTA gm and balance against the held output level
* ------------------------------------------------------------------------------
.include environment.inc

* inp on vref as in the integrator, out held, inn swept
Xdut  vdda 0 vref inn out ibias ota
Vdiff inn vref dc 0
Vout  out 0 dc 1.65

* out from vref to 3.05 V in 10 mV steps, the input swept at each level
.dc vdiff -60m 60m 0.2m vout 1.65 3.05 10m
.save i(vout) v(out) v(inn) v(vref)

.control
* the corner's bias current exactly, as the crossing runs take it
alter rbias = 1e15
run

* one ascending point number as the scale, because the sweep repeats
let point = vector(length(i(vout)))
setscale point
let level = v(out)
let input = v(inn) - v(vref)
let sink = -i(vout)
set wr_singlescale
set wr_vecnames
wrdata ota_reach.txt level input sink
.endc

.end
