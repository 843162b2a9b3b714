working-electrode offset with no cell current
* ------------------------------------------------------------------------------
* offset.sp  we less vref over an integrate phase
* ------------------------------------------------------------------------------
.param ncycles=8 cdl=1n
.include environment.inc
.include phases.inc
.include ../circuit/tetrarange.spice

* channel, cell with no current and ADC load
Xdut  vdda 0 vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision tetrarange
Xcell we dl ref0 randles cdl={cdl}
Cadc  hold 0 0.5p

* comparator output pair, not small through the operating point
* The pair has no reset. On silicon it powers up either way and the first
* strobe sets it, because the logic reads no decision before it strobes.
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qn)={vdd}
.tran 1n {treset+2*tconv} 0 20n

* waveforms for the post step
.save v(we) v(ref0) v(f1_n) v(rst_n)

.control
run
let we = v(we)
let ref = v(ref0)
let f1n = v(f1_n)
let rst_n = v(rst_n)
set wr_singlescale
set wr_vecnames
wrdata offset.txt we ref f1n rst_n
.endc

.end
