whole channel on its four strapped ranges at half scale
* ------------------------------------------------------------------------------
* ranges.sp  two conversions on each strapped range
* ------------------------------------------------------------------------------
* Reset ends at 1 us, and the first integration starts at 2.625 us. A
* conversion on a range of N cycles lasts N + 10 cycles, so the straps and the
* cell current are moved at fixed times. Each strap moves during the second
* conversion of a range and takes effect at the next boundary. Each current
* step falls in the release that follows the second hold, so that both
* conversions of a range see their own current.
.param cdl=1n
.include environment.inc
.include logic.inc
.include ../circuit/tetrarange.spice

* channel, cell and ADC load
Xdut   vdda 0 vddd vref ibias we hold f1 f2 f3 f4 sel1 sel0 strobe decision tetrarange
Xcell  we dl ref0 randles cdl={cdl}
Cadc   hold 0 0.5p

* half-scale currents of ranges 1 to 4
Icell  ref0 dlm pwl(0 5u 10.6u 5u 10.61u 625n 47.6u 625n 47.61u 78.125n
+                   308.6u 78.125n 308.61u 9.765625n)
Vicell dlm dl 0

* logic inputs
Vrst   rst_n      0 pwl(0 0 1u 0 1.001u {vddd})
Vauto  auto_range 0 0
Vstr1  strap1     0 pwl(0 0 31u 0 31.001u {vddd})
Vstr0  strap0     0 pwl(0 0 8.1u 0 8.101u {vddd} 31u {vddd} 31.001u 0 180u 0 180.001u {vddd})

* capacitor pair charged with 1 uA for 1 us, for the corner's capacitance
Xmeas  0 c1 0 c2 caps
Imeas1 0 c1m pwl(0 0 0.1u 0 0.101u 1u 1.1u 1u 1.101u 0)
Vmeas1 c1m c1 0
Imeas2 0 c2m pwl(0 0 0.1u 0 0.101u 1u 1.1u 1u 1.101u 0)
Vmeas2 c2m c2 0

.tran 2n 2362u 0 50n

* waveforms for the post step
.save v(hold) v(hold_valid) v(range1) v(range0) i(vicell) v(vddd)
.save i(vmeas1) v(c1) i(vmeas2) v(c2)

.control
run
let hold = v(hold)
let hold_valid = v(hold_valid)
let range1 = v(range1)
let range0 = v(range0)
let icell = i(vicell)
let vddd = v(vddd)
let ic1 = i(vmeas1)
let c1 = v(c1)
let ic2 = i(vmeas2)
let c2 = v(c2)
set wr_singlescale
set wr_vecnames
wrdata ranges.txt hold hold_valid range1 range0 icell vddd ic1 c1 ic2 c2
.endc

.end
