held-value error against cell current on range 1
* ------------------------------------------------------------------------------
* held_sweep.sp  seven currents from 0.5 to 10 uA, three conversions each
* ------------------------------------------------------------------------------
* The phases and currents are those of the inl deck. The capacitor plates are
* saved as well, so that each conversion has its own ideal.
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
.tran 1n {treset+7*tl+3*tc} 0 2n

* waveforms for the post step
.save v(xdut.xint.f1_gn) v(xdut.xint.f2_gn) v(f3_n) v(f4_n) v(rst_n) i(vcell)
.save v(xdut.xint.out) v(we) v(hold) v(xdut.xint.xcore.x) v(xdut.xint.xcore.xb) v(dl) v(ref0)

.control
run
let f1gn = v(xdut.xint.f1_gn)
let f2bgn = v(xdut.xint.f2_gn)
let f3n = v(f3_n)
let f4n = v(f4_n)
let rst_n = v(rst_n)
let icell = i(vcell)
let out = v(xdut.xint.out)
let we = v(we)
let hold = v(hold)
let x = v(xdut.xint.xcore.x)
let xb = v(xdut.xint.xcore.xb)
let dl = v(dl)
let ref = v(ref0)
set wr_singlescale
set wr_vecnames
wrdata held_sweep.txt f1gn f2bgn f3n f4n rst_n icell out we hold x xb dl ref
.endc

.end
