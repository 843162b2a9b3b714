channel in CV mode at plus and minus half of the CV half scale on range 1
* ------------------------------------------------------------------------------
* model_reference_cv.sp  CV held values that the model must agree with
* ------------------------------------------------------------------------------
* Three CV conversions at +icell, then three at -icell, the sign changing as
* the fourth conversion's release starts. icell is half of the CV half scale,
* 0.49 V of the hold on 20 pF over 2 us. Each held value is read at the end
* of re-reference cycle 2. The double layer is the smallest that the
* specification names, 100 pF, so that each sign settles within two
* conversions, where 1 nF takes six after the reversal.
.param ncycles=8 icell=2.45u cdl=100p conversions=6 treset=1u
.include environment.inc
.param tconv={(ncycles+10)*tc}
.include ../circuit/tetrarange.spice

* channel, cell and ADC load
Xdut  vdda 0 vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision tetrarange
Xcell we dl ref0 randles cdl={cdl}
* cell current, reversed half way
* The phases hold the reset state at the operating point, so the current is
* there from the start and the double layer starts settled in reset. The
* first conversion then holds within 10 uV of the settled value, and the
* first after the reversal about 0.25 mV off it.
Icell ref0 dl pwl(0 {icell} {treset+conversions/2*tconv} {icell} {treset+conversions/2*tconv+10n} {-icell})
Cadc  hold 0 0.5p

* ------------------------------------------------------------------------------
* Phases of a CV conversion
* ------------------------------------------------------------------------------
* A conversion of ncycles integrate cycles lasts ncycles + 10 cycles from the
* start of release: release 0-1, reconnect 2-4 (F2 from 3), integrate 5 to
* 4 + ncycles, isolate 5 + ncycles, re-reference 6 + ncycles to 9 + ncycles.
* F5 opens for re-reference and the next release cycle 0, F6 closes for
* re-reference cycles 1 to 3. Each signal reaches its switch through 2 kohm
* with 3 ns edges, as from the logic. Re-reference is three cycles shorter
* than the sequencer's, as in phases.inc.

Vf1 f1s 0 pulse(0 {vddd} {treset+5*tc}          3n 3n {ncycles*tc-3n}     {tconv})
Vf2 f2s 0 pulse(0 {vddd} {treset+3*tc}          3n 3n {(ncycles+2)*tc-3n} {tconv})
Vf3 f3s 0 pulse(0 {vddd} {treset+2*tc}          3n 3n {(ncycles+4)*tc-3n} {tconv})
Vf4 f4s 0 pulse(0 {vddd} {treset+2*tc}          3n 3n {(ncycles+8)*tc-3n} {tconv})
Vf5 f5s 0 pulse(0 {vddd} {treset+(ncycles+6)*tc} 3n 3n {5*tc-3n}          {tconv})
Vf6 f6s 0 pulse(0 {vddd} {treset+(ncycles+7)*tc} 3n 3n {3*tc-3n}          {tconv})
Vrst rst_n 0 pwl(0 0 {treset} 0 {treset+3n} {vddd})

Rf1 f1s f1_n 2k
Rf2 f2s f2   2k
Rf3 f3s f3_n 2k
Rf4 f4s f4_n 2k
Rf5 f5s f5_n 2k
Rf6 f6s f6   2k

* comparator idle on the thr tap
Vsel sels 0 0
Rsel2 sels sel2 2k
Rsel1 sels sel1 2k
Rsel0 sels sel0 2k
Rstrobe sels strobe 2k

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
wrdata reference_cv.txt f4n rst_n we hold dl ref
.endc

.end
