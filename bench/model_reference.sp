channel in periodic operation at 5 uA on range 1
* ------------------------------------------------------------------------------
* model_reference.sp  held value that the model must agree with
* ------------------------------------------------------------------------------
* Eight conversions in the phases of phases.inc, each held value read at the
* end of re-reference cycle 2. With 1 nF the held value moves by less than
* 10 uV from the sixth conversion on (typical, extracted core).
.param ncycles=8 icell=5u cdl=1n conversions=8
.include environment.inc
.include phases.inc
.include ../circuit/tetrarange.spice

* channel, cell and ADC load
Xdut  vdda 0 vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision tetrarange
Xcell we dl ref0 randles cdl={cdl}
* cell current from the end of reset
Icell ref0 dl pwl(0 0 0.5u 0 0.51u {icell})
Cadc  hold 0 0.5p

* comparator output pair, not small through the operating point
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qn)={vdd}
.tran 1n {treset+conversions*tconv+2*tc} 0 2n

.save v(f4_n) v(rst_n) v(we) v(hold) v(dl) v(ref0)

.control
run
let f4n = v(f4_n)
let rst_n = v(rst_n)
let we = v(we)
let hold = v(hold)
let dl = v(dl)
let ref = v(ref0)
set wr_singlescale
set wr_vecnames
wrdata reference.txt f4n rst_n we hold dl ref
.endc

.end
