lasting overload on range 1, then a small reversed current in a search
* ------------------------------------------------------------------------------
* overload.sp  range-1 over-range and the search's end on a reversed current
* ------------------------------------------------------------------------------
* Range 1 is strapped and 20 uA flows from 0.5 us. Every integration ends
* below the low tap, the last check of range 1 trips, and each over-range
* adds 48 cycles of reset, so flagged conversions start every 17.25 us from
* 2.63 us. The current drops to 5 uA at 21.25 us, while the second one
* integrates, which still leaves that one past the low tap at its last check.
* Its extended reset then lets the double layer settle, and the next
* conversion, from 37.1 us, is judged. A reset pulse from 41.5 us starts the
* second case: the search at -250 nA, which holds as small on range 1 (25 mV
* above vref) and trips the high tap on range 2 after 8 to 11 us. The search
* then ends on range 1 with its first hold near 92 to 95 us.
.param cdl=1n
.include environment.inc
.include logic.inc
.include ../circuit/tetrarange.spice

* channel, cell and ADC load
Xdut   vdda 0 vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision tetrarange
Xcell  we dl ref0 randles cdl={cdl}
Cadc   hold 0 0.5p

* cell current, each step inside a reset
Icell  ref0 dlm pwl(0 0 0.5u 0 0.51u 20u 21.25u 20u 21.26u 5u 41.7u 5u 41.71u 0 42u 0 42.01u -250n)
Vicell dlm dl 0

* logic inputs
Vrst   rst_n      0 pwl(0 0 1u 0 1.001u {vddd} 41.5u {vddd} 41.501u 0 42.5u 0 42.501u {vddd})
Vauto  auto_range 0 pwl(0 0 41.5u 0 41.501u {vddd})
Vcv    cv_mode    0 0
Vstr1  strap1     0 0
Vstr0  strap0     0 0

* capacitor pair for the corner's capacitance
* Each plate pair is driven through the swing of the integrator's output, so
* that the nodes have a DC path at the operating point.
Xmeas  0 c1 0 0 c2 caps
Vmeas1 c1 0 pwl(0 0 0.1u 0 1.1u -1)
Vmeas2 c2 0 pwl(0 0 0.1u 0 1.1u -1)

* comparator output pair, not small through the operating point
* The pair has no reset. On silicon it powers up either way and the first
* strobe sets it, because the logic reads no decision before it strobes.
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qn)={vdd}
.tran 1n 102u 0 20n

* waveforms for the post step
.save v(hold) v(hold_valid) v(range1) v(range0) v(overrange) v(reversed) v(search_done)
.save i(vicell) v(vddd) v(rst_n) v(we) v(ref0) v(dl)
.save v(xdut.xint.f1_gn) v(xdut.xint.f2_gn)
.save i(vmeas1) v(c1) i(vmeas2) v(c2)

.control
run
let hold = v(hold)
let hold_valid = v(hold_valid)
let range1 = v(range1)
let range0 = v(range0)
let overrange = v(overrange)
let reversed = v(reversed)
let search_done = v(search_done)
let icell = i(vicell)
let vddd = v(vddd)
let rst_n = v(rst_n)
let we = v(we)
let ref = v(ref0)
let dl = v(dl)
let f1gn = v(xdut.xint.f1_gn)
let f2gn = v(xdut.xint.f2_gn)
let ic1 = -i(vmeas1)
let c1 = v(c1)
let ic2 = -i(vmeas2)
let c2 = v(c2)
set wr_singlescale
set wr_vecnames
wrdata overload.txt hold hold_valid range1 range0 overrange reversed search_done icell vddd rst_n we ref dl f1gn f2gn ic1 c1 ic2 c2
.endc

.end
