integral nonlinearity on range 1
* ------------------------------------------------------------------------------
* inl.sp  held value against cell current, 0.5 to 10 uA
* ------------------------------------------------------------------------------
* Seven currents, three conversions each; the third of each is judged. The
* run ends three cycles after the last conversion, where F4 closes on its hold.
.param ncycles=8 cdl=1n
.include environment.inc
.include phases.inc
.include ../circuit/tetrarange.spice

* channel, cell and ADC load
Xdut  vdda 0 vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision tetrarange
Xcell we dl ref0 randles cdl={cdl}
Cadc  hold 0 0.5p

* current from the end of reset, stepping at the start of release every
* third conversion
.param tl={3*tconv}
Vcell ref0 src 0
Icell src dl pwl(0 0 {treset} 0 {treset+10n} 0.5u
+ {treset+tl}   0.5u {treset+tl+1n}   1u  {treset+2*tl} 1u {treset+2*tl+1n} 2u
+ {treset+3*tl} 2u   {treset+3*tl+1n} 4u  {treset+4*tl} 4u {treset+4*tl+1n} 6u
+ {treset+5*tl} 6u   {treset+5*tl+1n} 8u  {treset+6*tl} 8u {treset+6*tl+1n} 10u)

* comparator output pair, not small through the operating point
* The pair has no reset. On silicon it powers up either way and the first
* strobe sets it, because the logic reads no decision before it strobes.
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qn)={vdd}
.tran 1n {treset+7*tl+3*tc} 0 5n

* waveforms for the post step
.save v(hold) v(f4_n) i(vcell) v(rst_n) v(we) v(ref0)

.control
run
let hold = v(hold)
let f4n = v(f4_n)
let icell = i(vcell)
let rst_n = v(rst_n)
let we = v(we)
let ref = v(ref0)
set wr_singlescale
set wr_vecnames
wrdata inl.txt hold f4n icell rst_n we ref
.endc

.end
