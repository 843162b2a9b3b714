channel in periodic operation at 5 uA on range 1
* ------------------------------------------------------------------------------
* model_reference.sp  held value that the model must agree with
* ------------------------------------------------------------------------------
* Five conversions in the phases of phases.inc, each held value read at the
* end of re-reference cycle 2. With 1 nF the held value moves by 10 uV from
* the fourth conversion to the fifth (typical, extracted core).
.param ncycles=8 icell=5u cdl=1n conversions=5
.include environment.inc
.include phases.inc
.include ../circuit/tetrarange.spice

* channel, cell and ADC load
Xdut  vdda 0 vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision tetrarange
Xcell we dl ref0 randles cdl={cdl}
* cell current
* The phases hold the reset state at the operating point, so the current is
* there from the start: the double layer starts settled in reset,
* I*(Rs + 1/gm) above vref, which is within 0.1 mV of where periodic
* operation keeps it. Started at 0.5 us instead, it took eight conversions.
Icell ref0 dl dc {icell}
Cadc  hold 0 0.5p

* comparator output pair, not small through the operating point
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qn)={vdd}
* A 20 ns step limit moves the held values by at most 10 uV from those with
* 2 ns, which cost three times the time points.
.tran 1n {treset+conversions*tconv+2*tc} 0 20n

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
