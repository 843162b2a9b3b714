* ------------------------------------------------------------------------------
* search_long.inc  channel, cell and logic of the long searches
* ------------------------------------------------------------------------------
* The deck sets ilong before it includes this file.
.param cdl=1n
.include environment.inc
.include logic.inc
.include ../circuit/tetrarange.spice

* channel, cell and ADC load
Xdut   vdda 0 vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision tetrarange
Xcell  we dl ref0 randles cdl={cdl}
Cadc   hold 0 0.5p

* cell current from 0.5 us, once the reset state holds
Icell  ref0 dl pwl(0 0 0.5u 0 0.51u {ilong})

* logic inputs
Vrst   rst_n      0 pwl(0 0 1u 0 1.001u {vddd})
Vauto  auto_range 0 {vddd}
Vcv    cv_mode    0 0
Vstr1  strap1     0 0
Vstr0  strap0     0 0

* comparator output pair, not small through the operating point
* The pair has no reset. On silicon it powers up either way and the first
* strobe sets it, because the logic reads no decision before it strobes.
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qn)={vdd}

* waveforms for the post step
.save v(rst_n) v(search_done) v(range1) v(range0) v(vddd) v(we) v(ref0) v(f1_n)

.control
run
rusage everything
let rst_n = v(rst_n)
let search_done = v(search_done)
let range1 = v(range1)
let range0 = v(range0)
let vddd = v(vddd)
let we = v(we)
let ref = v(ref0)
let f1n = v(f1_n)
set wr_singlescale
set wr_vecnames
wrdata search_long.txt rst_n search_done range1 range0 vddd we ref f1n
.endc
