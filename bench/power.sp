channel power on range 1 with no cell current
* ------------------------------------------------------------------------------
* power.sp  supply power over range-1 conversions
* ------------------------------------------------------------------------------
* The bias input is fed from vdda, so its power is in i(vdda). The reference
* and the logic's own supply are not counted.
.param cdl=1n
.include environment.inc
.include logic.inc
.include ../circuit/tetrarange.spice

* channel, cell with no current and ADC load
Xdut   vdda 0 vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision tetrarange
Xcell  we dl ref0 randles cdl={cdl}
Cadc   hold 0 0.5p

* logic inputs
Vrst   rst_n      0 pwl(0 0 1u 0 1.001u {vddd})
Vauto  auto_range 0 0
Vcv    cv_mode    0 0
Vstr1  strap1     0 0
Vstr0  strap0     0 0

* comparator output pair, not small through the operating point
* The pair has no reset. On silicon it powers up either way and the first
* strobe sets it, because the logic reads no decision before it strobes.
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qn)={vdd}
.tran 1n 40u 0 20n

* waveforms for the post step
.save v(vdda) i(vdda) v(vddd) i(vddd) v(f1_n) v(rst_n) v(we) v(ref0)

.control
run
let vdda = v(vdda)
let vddd = v(vddd)
let f1n = v(f1_n)
let rst_n = v(rst_n)
let we = v(we)
let ref = v(ref0)
set wr_singlescale
set wr_vecnames
wrdata power.txt vdda i(vdda) vddd i(vddd) f1n rst_n we ref
.endc

.end
