current step on range 4 and reversed current
* ------------------------------------------------------------------------------
* overrange.sp  over-range and reversed-current handling
* ------------------------------------------------------------------------------
* At 10 nA the search reaches range 4 at 625.6 us. The current steps to
* 0.4 uA at 639 us, so the output passes the low tap near 699 us and a low
* check trips near 706 us. The restarted search settles on range 2 with its
* first hold near 837 us, and the case ends at 846 us. The reversed cases
* follow, -1 uA from 847 us and -1.5 uA from 893 us, each after a reset
* pulse.
.param cdl=1n
.include environment.inc
.include logic.inc
.include ../circuit/tetrarange.spice

* channel, cell and ADC load
Xdut   vdda 0 vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision tetrarange
Xcell  we dl ref0 randles cdl={cdl}
Cadc   hold 0 0.5p

* cell current, each step inside a reset
Icell  ref0 dlm pwl(0 0 0.5u 0 0.51u 10n 639u 10n 639.01u 400n
+                   846.5u 400n 846.51u -1u 892.5u -1u 892.51u -1.5u)
Vicell dlm dl 0

* logic inputs
Vrst   rst_n      0 pwl(0 0 1u 0 1.001u {vddd} 846u {vddd} 846.001u 0 847u 0 847.001u {vddd}
+                       892u {vddd} 892.001u 0 893u 0 893.001u {vddd})
Vauto  auto_range 0 {vddd}
Vcv    cv_mode    0 0
Vstr1  strap1     0 0
Vstr0  strap0     0 0

* comparator output pair, not small through the operating point
* The pair has no reset. On silicon it powers up either way and the first
* strobe sets it, because the logic reads no decision before it strobes.
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qn)={vdd}
* Between the clock edges the integration is a slow ramp, so the step may
* grow to 100 ns there. A limit of 50 ns cost 8 % more time in a range-3
* conversion at fast_hot.
.tran 2n 933u 0 100n

* waveforms for the post step
.save v(rst_n) v(we) v(dl) v(ref0) i(vicell) v(overrange) v(reversed) v(search_done)
.save v(hold_valid) v(range1) v(range0) v(vddd)

.control
run
let rst_n = v(rst_n)
let we = v(we)
let dl = v(dl)
let ref = v(ref0)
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
wrdata overrange.txt rst_n we dl ref icell overrange reversed search_done hold_valid range1 range0 vddd
.endc

.end
