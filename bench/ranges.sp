whole channel on its four strapped ranges at half scale
* ------------------------------------------------------------------------------
* ranges.sp  two conversions on each strapped range
* ------------------------------------------------------------------------------
* The cell current starts at 0.5 us and reset ends at 8 us, three time
* constants of the loop with the 1 nF cell, so that the first conversion
* starts from a settled double layer. The first integration starts at
* 9.625 us. A conversion on a range of N cycles lasts N + 13 cycles, so the
* straps and the cell current are moved at fixed times. Each strap moves
* during the second conversion of a range and takes effect at the next
* boundary. Each current step falls in the release that follows the second
* hold, so that both conversions of a range see their own current.
.param cdl=1n
.include environment.inc
.include logic.inc
.include ../circuit/tetrarange.spice

* channel, cell and ADC load
Xdut   vdda 0 vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision tetrarange
Xcell  we dl ref0 randles cdl={cdl}
Cadc   hold 0 0.5p

* half-scale currents of ranges 1 to 4, from 0.5 us once the reset state holds
Icell  ref0 dlm pwl(0 0 0.5u 0 0.51u 5u 19.1u 5u 19.11u 625n 57.6u 625n 57.61u 78.125n
+                   320.1u 78.125n 320.11u 9.765625n)
Vicell dlm dl 0

* logic inputs
Vrst   rst_n      0 pwl(0 0 8u 0 8.001u {vddd})
Vauto  auto_range 0 0
Vcv    cv_mode    0 0
Vstr1  strap1     0 pwl(0 0 40.4u 0 40.401u {vddd})
Vstr0  strap0     0 pwl(0 0 15.9u 0 15.901u {vddd} 40.4u {vddd} 40.401u 0 190.9u 0 190.901u {vddd})

* capacitor pair for the corner's capacitance
* Each plate pair is driven through the swing of the integrator's output, so
* that the nodes have a DC path at the operating point.
Xmeas  0 c1 0 0 c2 caps
Vmeas1 c1 0 pwl(0 0 0.1u 0 1.1u -1)
Vmeas2 c2 0 pwl(0 0 0.1u 0 1.1u -1)

* comparator output pair, not small through the operating point
* The pair has no reset. On silicon it powers up either way and the first
* strobe sets it, because the logic reads no decision before it strobes.
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qn)={vdd}
* Between the clock edges the integration is a slow ramp, so the step may
* grow to 100 ns there. A limit of 50 ns cost 8 % more time in a range-3
* conversion at fast_hot.
.tran 2n 2375u 0 100n

* waveforms for the post step
.save v(hold) v(hold_valid) v(range1) v(range0) i(vicell) v(vddd) v(rst_n) v(we) v(ref0)
.save i(vmeas1) v(c1) i(vmeas2) v(c2)

.control
run
let hold = v(hold)
let hold_valid = v(hold_valid)
let range1 = v(range1)
let range0 = v(range0)
let icell = i(vicell)
let vddd = v(vddd)
let rst_n = v(rst_n)
let we = v(we)
let ref = v(ref0)
let ic1 = -i(vmeas1)
let c1 = v(c1)
let ic2 = -i(vmeas2)
let c2 = v(c2)
set wr_singlescale
set wr_vecnames
wrdata ranges.txt hold hold_valid range1 range0 icell vddd rst_n we ref ic1 c1 ic2 c2
.endc

.end
