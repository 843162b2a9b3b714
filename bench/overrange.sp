current step on range 4 and reversed current
* ------------------------------------------------------------------------------
* overrange.sp  over-range and reversed-current handling
* ------------------------------------------------------------------------------
* At 10 nA the search reaches range 4 near 617 us. The current steps to
* 0.4 uA at 630 us, so the output reaches the low tap near 690 us, and the
* restarted search ends on range 2 near 805 us. A reset pulse from 810 to
* 811 us starts the reversed case at -1 uA.
.param cdl=1n
.include environment.inc
.include logic.inc
.include ../circuit/tetrarange.spice

* channel, cell and ADC load
Xdut   vdda 0 vddd vref ibias we hold f1 f2 f3 f4 sel1 sel0 strobe decision tetrarange
Xcell  we dl ref0 randles cdl={cdl}
Cadc   hold 0 0.5p
Icell  ref0 dlm pwl(0 10n 630u 10n 630.01u 400n 810.5u 400n 810.51u -1u)
Vicell dlm dl 0

* logic inputs
Vrst   rst_n      0 pwl(0 0 1u 0 1.001u {vddd} 810u {vddd} 810.001u 0 811u 0 811.001u {vddd})
Vauto  auto_range 0 {vddd}
Vstr1  strap1     0 0
Vstr0  strap0     0 0

.tran 2n 860u 0 50n

* waveforms for the post step
.save v(rst_n) v(we) v(vref) i(vicell) v(overrange) v(reversed) v(search_done)
.save v(hold_valid) v(range1) v(range0) v(vddd)

.control
run
let rst_n = v(rst_n)
let we = v(we)
let vref = v(vref)
let icell = i(vicell)
let overrange = v(overrange)
let reversed = v(reversed)
let search_done = v(search_done)
let hold_valid = v(hold_valid)
let range1 = v(range1)
let range0 = v(range0)
let vddd = v(vddd)
set wr_singlescale
set wr_vecnames
wrdata overrange.txt rst_n we vref icell overrange reversed search_done hold_valid range1 range0 vddd
.endc

.end
