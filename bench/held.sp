held value error at 10 uA on range 1
* ------------------------------------------------------------------------------
* held.sp  held-value error with and without re-referencing
* ------------------------------------------------------------------------------
.param ncycles=8 icell=10u cdl=1n
.include environment.inc
.include phases.inc
.include ../circuit/tetrarange.spice

* channel, cell and ADC load
Xdut  vdda 0 vddd vref ibias we hold f1 f2 f3 f4 sel1 sel0 strobe decision tetrarange
Xcell we dl ref0 randles cdl={cdl}
Icell ref0 dl {icell}
Cadc  hold 0 0.5p

.tran 1n {4*tconv} 0 2n

* waveforms for the post step
.save v(xdut.xint.xcore.xf1.gn) v(xdut.xint.xcore.xf2b.gn) v(f3) v(f4)
.save v(xdut.xint.xcore.out) v(we) v(hold) v(xdut.xint.xcore.x) v(dl) v(ref0)

.control
run
let f1gn = v(xdut.xint.xcore.xf1.gn)
let f2bgn = v(xdut.xint.xcore.xf2b.gn)
let f3 = v(f3)
let f4 = v(f4)
let out = v(xdut.xint.xcore.out)
let we = v(we)
let hold = v(hold)
let x = v(xdut.xint.xcore.x)
let dl = v(dl)
let ref = v(ref0)
set wr_singlescale
set wr_vecnames
wrdata held.txt f1gn f2bgn f3 f4 out we hold x dl ref
.endc

.end
