range search at 3 uA and at 0.4 uA
* ------------------------------------------------------------------------------
* search.sp  automatic range search on the whole channel
* ------------------------------------------------------------------------------
* The 3 uA case ends on range 1 when its fifth conversion starts, near 26 us.
* A reset pulse from 27 to 28 us starts the 0.4 uA case, which ends on
* range 2 near 144 us.
.param cdl=1n
.include environment.inc
.include logic.inc
.include ../circuit/tetrarange.spice

* channel, cell and ADC load
Xdut   vdda 0 vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision tetrarange
Xcell  we dl ref0 randles cdl={cdl}
Cadc   hold 0 0.5p
* 3 uA from 0.5 us, once the reset state holds; 0.4 uA during the second reset
Icell  ref0 dl pwl(0 0 0.5u 0 0.51u 3u 27.5u 3u 27.51u 400n)

* logic inputs
Vrst   rst_n      0 pwl(0 0 1u 0 1.001u {vddd} 27u {vddd} 27.001u 0 28u 0 28.001u {vddd})
Vauto  auto_range 0 {vddd}
Vcv    cv_mode    0 0
Vstr1  strap1     0 0
Vstr0  strap0     0 0

* comparator output pair, not small through the operating point
* The pair has no reset. On silicon it powers up either way and the first
* strobe sets it, because the logic reads no decision before it strobes.
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qn)={vdd}
.tran 2n 145u 0 50n

* waveforms for the post step
.save v(rst_n) v(search_done) v(range1) v(range0) v(vddd) v(we) v(ref0)

.control
run
let rst_n = v(rst_n)
let search_done = v(search_done)
let range1 = v(range1)
let range0 = v(range0)
let vddd = v(vddd)
let we = v(we)
let ref = v(ref0)
set wr_singlescale
set wr_vecnames
wrdata search.txt rst_n search_done range1 range0 vddd we ref
.endc

.end
