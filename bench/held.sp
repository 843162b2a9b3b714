held value error at 10 uA on range 1
* ------------------------------------------------------------------------------
* held.sp  held-value error with and without re-referencing
* ------------------------------------------------------------------------------
.param ncycles=8 icell=10u cdl=1n
.include environment.inc
.include phases.inc
.include ../circuit/tetrarange.spice

* channel, cell and ADC load
Xdut  vdda 0 vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision tetrarange
Xcell we dl ref0 randles cdl={cdl}
* cell current from the end of reset
Icell ref0 dl pwl(0 0 {treset} 0 {treset+10n} {icell})
Cadc  hold 0 0.5p

* comparator output pair, not small through the operating point
* The pair has no reset. On silicon it powers up either way and the first
* strobe sets it, because the logic reads no decision before it strobes.
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qn)={vdd}
.tran 1n {treset+4*tconv} 0 2n

* waveforms for the post step
.save v(xdut.xint.f1_gn) v(xdut.xint.f1_gp) v(xdut.xint.f2_gn)
.save v(f3_n) v(f4_n) v(rst_n)
.save v(xdut.xint.out) v(we) v(hold) v(xdut.xint.xcore.x) v(xdut.xint.xcore.xb) v(dl) v(ref0)

.control
run
let f1gn = v(xdut.xint.f1_gn)
let f1gp = v(xdut.xint.f1_gp)
let f2bgn = v(xdut.xint.f2_gn)
let f3n = v(f3_n)
let f4n = v(f4_n)
let rst_n = v(rst_n)
let out = v(xdut.xint.out)
let we = v(we)
let hold = v(hold)
let x = v(xdut.xint.xcore.x)
let xb = v(xdut.xint.xcore.xb)
let dl = v(dl)
let ref = v(ref0)
set wr_singlescale
set wr_vecnames
wrdata held.txt f1gn f1gp f2bgn f3n f4n rst_n out we hold x xb dl ref
.endc

.end
