working-electrode offset with no cell current
* ------------------------------------------------------------------------------
* offset.sp  we less vref over an integrate phase
* ------------------------------------------------------------------------------
.param ncycles=8 cdl=1n
.include environment.inc
.include phases.inc
.include ../circuit/tetrarange.spice

* channel, cell with no current and ADC load
Xdut  vdda 0 vddd vref ibias we hold f1 f2 f3 f4 sel1 sel0 strobe decision tetrarange
Xcell we dl ref0 randles cdl={cdl}
Cadc  hold 0 0.5p

.tran 1n {2*tconv} 0 5n

* waveforms for the post step
.save v(we) v(ref0) v(f1)

.control
run
let we = v(we)
let ref = v(ref0)
let f1 = v(f1)
set wr_singlescale
set wr_vecnames
wrdata offset.txt we ref f1
.endc

.end
