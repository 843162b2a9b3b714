* ------------------------------------------------------------------------------
* transfer_settled.inc  range 1 strapped at 5 uA until the cell settles
* ------------------------------------------------------------------------------
* The deck places the cell between we and dlm (or the current source alone)
* and sets the run's length. The cell current enters at dlm through Vicell.
.include environment.inc
.include logic.inc
.include ../circuit/tetrarange.spice

* channel and ADC load
Xdut   vdda 0 vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision tetrarange
Cadc   hold 0 0.5p

* half scale of range 1 from 0.5 us, once the reset state holds
Icell  ref0 dlm pwl(0 0 0.5u 0 0.51u 5u)
Vicell dlm dl 0

* logic inputs, range 1 strapped
Vrst   rst_n      0 pwl(0 0 1u 0 1.001u {vddd})
Vauto  auto_range 0 0
Vcv    cv_mode    0 0
Vstr1  strap1     0 0
Vstr0  strap0     0 0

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

* waveforms for the post step
.save v(hold) v(hold_valid) v(range1) v(range0) i(vicell) v(vddd) v(rst_n) v(we) v(ref0) v(dl)
.save v(xdut.xint.f1_gn) v(xdut.xint.f2_gn)
.save i(vmeas1) v(c1) i(vmeas2) v(c2)

.control
run
rusage everything
let hold = v(hold)
let hold_valid = v(hold_valid)
let range1 = v(range1)
let range0 = v(range0)
let icell = i(vicell)
let vddd = v(vddd)
let rst_n = v(rst_n)
let we = v(we)
let ref = v(ref0)
let dl = v(dl)
let f1gn = v(xdut.xint.f1_gn)
let f2bgn = v(xdut.xint.f2_gn)
let ic1 = -i(vmeas1)
let c1 = v(c1)
let ic2 = -i(vmeas2)
let c2 = v(c2)
set wr_singlescale
set wr_vecnames
wrdata transfer_settled.txt hold hold_valid range1 range0 icell vddd rst_n we ref dl f1gn f2bgn ic1 c1 ic2 c2
.endc
