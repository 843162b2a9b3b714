integral nonlinearity on range 1
* ------------------------------------------------------------------------------
* inl.sp  held value against cell current, 0.5 to 10 uA
* ------------------------------------------------------------------------------
* Seven currents, three conversions each; the third of each is judged.
.param ncycles=8 cdl=1n
.include environment.inc
.include phases.inc
.include ../circuit/tetrarange.spice

* channel, cell and ADC load
Xdut  vdda 0 vddd vref ibias we hold f1 f2 f3 f4 sel1 sel0 strobe decision tetrarange
Xcell we dl ref0 randles cdl={cdl}
Cadc  hold 0 0.5p

* current steps at the start of release, every third conversion
.param tl={3*tconv}
Vcell ref0 src 0
Icell src dl pwl(0 0.5u {tl} 0.5u {tl+1n} 1u {2*tl} 1u {2*tl+1n} 2u {3*tl} 2u {3*tl+1n} 4u
+ {4*tl} 4u {4*tl+1n} 6u {5*tl} 6u {5*tl+1n} 8u {6*tl} 8u {6*tl+1n} 10u)

.tran 1n {7*tl} 0 5n

* waveforms for the post step
.save v(hold) v(f4) i(vcell)

.control
run
let hold = v(hold)
let f4 = v(f4)
let icell = i(vcell)
set wr_singlescale
set wr_vecnames
wrdata inl.txt hold f4 icell
.endc

.end
