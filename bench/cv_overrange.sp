voltammetry mode on range 1: current steps past the span
* ------------------------------------------------------------------------------
* cv_overrange.sp  over-range steps of both signs in CV mode
* ------------------------------------------------------------------------------
* Range 1 is strapped in CV mode. Four cases follow each other 25 us apart,
* each stepping the current at the start of an 8 us reset, three times the
* double layer's settling: +8.5 and -8.5 uA, just past the span of 5 uA
* (range 1 checks its taps last in cycles 6 and 7, which the output must pass
* with wcs capacitors), then +12.5 and -12.5 uA, far past it. The first
* integration of a case starts 1.625 us after its reset ends, trips, and its
* extended reset runs to the next case.
.param cdl=1n
.include environment.inc
.include logic.inc
.include ../circuit/tetrarange.spice

* channel, cell and ADC load
Xdut   vdda 0 vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision tetrarange
Xcell  we dl ref0 randles cdl={cdl}
Cadc   hold 0 0.5p

* cell current, each step inside a reset
Icell  ref0 dlm pwl(0 0 0.5u 0 0.51u 8.5u
+                   25.2u 8.5u 25.21u 0 25.5u 0 25.51u -8.5u
+                   50.2u -8.5u 50.21u 0 50.5u 0 50.51u 12.5u
+                   75.2u 12.5u 75.21u 0 75.5u 0 75.51u -12.5u)
Vicell dlm dl 0

* logic inputs
Vrst   rst_n      0 pwl(0 0 8u 0 8.001u {vddd} 25u {vddd} 25.001u 0 33u 0 33.001u {vddd}
+                       50u {vddd} 50.001u 0 58u 0 58.001u {vddd}
+                       75u {vddd} 75.001u 0 83u 0 83.001u {vddd})
Vauto  auto_range 0 0
Vcv    cv_mode    0 {vddd}
Vstr1  strap1     0 0
Vstr0  strap0     0 0

* comparator output pair, not small through the operating point
* The pair has no reset. On silicon it powers up either way and the first
* strobe sets it, because the logic reads no decision before it strobes.
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qn)={vdd}
.tran 1n 100u 0 20n

* waveforms for the post step
.save v(hold) v(hold_valid) v(range1) v(range0) v(cv) v(overrange) v(reversed) v(search_done)
.save i(vicell) v(vddd) v(rst_n) v(we) v(ref0) v(dl)
.save v(xdut.xint.f1_gn) v(xdut.xint.f2_gn)

.control
run
let hold = v(hold)
let hold_valid = v(hold_valid)
let range1 = v(range1)
let range0 = v(range0)
let cv = v(cv)
let overrange = v(overrange)
let icell = i(vicell)
let vddd = v(vddd)
let rst_n = v(rst_n)
let we = v(we)
let ref = v(ref0)
let dl = v(dl)
let f1gn = v(xdut.xint.f1_gn)
let f2gn = v(xdut.xint.f2_gn)
set wr_singlescale
set wr_vecnames
wrdata cv_overrange.txt hold hold_valid range1 range0 cv overrange icell vddd rst_n we ref dl f1gn f2gn
.endc

.end
