time points of each range before the long searches
* ------------------------------------------------------------------------------
* search_cost.sp  one strapped conversion on ranges 1 to 3, then range 4
* ------------------------------------------------------------------------------
* The first integration starts at 2.625 us. The straps move during each
* conversion and take effect at the next boundary: range 2 from 7.875 us,
* range 3 from 27.125 us and range 4 from 158.375 us. The run ends 66 us
* into range 4, past four of its over-range checks. 8 nA trips no tap on
* any range.
.param cdl=1n
.include environment.inc
.include logic.inc
.include ../circuit/tetrarange.spice

* channel, cell and ADC load
Xdut   vdda 0 vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision tetrarange
Xcell  we dl ref0 randles cdl={cdl}
Cadc   hold 0 0.5p

* 8 nA from 0.5 us, once the reset state holds
Icell  ref0 dl pwl(0 0 0.5u 0 0.51u 8n)

* logic inputs
Vrst   rst_n      0 pwl(0 0 1u 0 1.001u {vddd})
Vauto  auto_range 0 0
Vcv    cv_mode    0 0
Vstr1  strap1     0 pwl(0 0 10u 0 10.001u {vddd})
Vstr0  strap0     0 pwl(0 0 3u 0 3.001u {vddd} 10u {vddd} 10.001u 0 100u 0 100.001u {vddd})

* comparator output pair, not small through the operating point
* The pair has no reset. On silicon it powers up either way and the first
* strobe sets it, because the logic reads no decision before it strobes.
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qn)={vdd}
.tran 2n 224.5u 0 50n

* waveforms for the post step
.save v(f1_n) v(range1) v(range0) v(vddd) v(rst_n) v(we) v(ref0)

.control
run
rusage everything
let f1n = v(f1_n)
let range1 = v(range1)
let range0 = v(range0)
let vddd = v(vddd)
let rst_n = v(rst_n)
let we = v(we)
let ref = v(ref0)
set wr_singlescale
set wr_vecnames
wrdata search_cost.txt f1n range1 range0 vddd rst_n we ref
.endc

.end
