voltammetry scan on range 1 across a sigmoidal wave and back
* ------------------------------------------------------------------------------
* cv_scan.sp  forty CV conversions across the faradaic source's wave
* ------------------------------------------------------------------------------
* The faradaic source follows the sigmoidal voltammogram of a microelectrode,
* i = ilim*(2/(1 + exp(-(E - E0)/25.7 mV)) - 1), with E swept from -150 mV to
* +150 mV about E0 and back while the cell's far node stays at vref. Only the
* source sees E, so the double layer carries no Cdl*dE/dt of the compressed
* scan. ilim is 4.8 uA at typical, 0.97 of the half scale (4.97 uA on range
* 1), and scales with the kit's MIM capacitance per area (cap_carea of the
* corner's capacitor library), as the half scale does, so that the scan
* spans 0.9 of the half scale either way at every corner. A fixed 4.55 uA
* spanned 0.80 at slow_cold and 0.98 at fast_hot. Reset ends at 1 us and conversion k integrates from 2.625 + 5.25k us. Conversions
* 0 and 1 lead in at -ilim, and the sweep spans conversions 2 to 41, 20 up
* and 20 down.
.param cdl=1n
.include environment.inc
.include logic.inc
.include ../circuit/tetrarange.spice

* channel, cell and ADC load
Xdut   vdda 0 vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision tetrarange
Xcell  we dl ref0 randles cdl={cdl}
Cadc   hold adc 0.5p

* ADC plate, stepped by 0.5 V once in conversion 1 for the hold's capacitance
Vadc   adc 0 pwl(0 0 11.685u 0 11.688u 0.5)

* sweep of E about E0, and the source from 0.5 us
.param ilim={4.8u*cap_carea/1.5e-15}
Vpot   potential 0 pwl(0 -0.15 13.125u -0.15 118.125u 0.15 223.125u -0.15)
Venable enable 0 pwl(0 0 0.5u 0 0.51u 1)
Bcell  ref0 dlm i = v(enable)*{ilim}*(2/(1 + exp(-v(potential)/25.7m)) - 1)
Vicell dlm dl 0

* logic inputs
Vrst   rst_n      0 pwl(0 0 1u 0 1.001u {vddd})
Vauto  auto_range 0 0
Vcv    cv_mode    0 {vddd}
Vstr1  strap1     0 0
Vstr0  strap0     0 0

* capacitor pair for the corner's capacitance
* Each plate pair is driven through the swing of the integrator's output, so
* that the nodes have a DC path at the operating point. C2b's plate returns
* through its own source, whose current gives C2b alone.
Xmeas  0 c1 0 c2b c2 caps
Vmeas1 c1 0 pwl(0 0 0.1u 0 1.1u -1)
Vmeas2 c2 0 pwl(0 0 0.1u 0 1.1u -1)
Vmeas3 c2b 0 0

* comparator output pair, not small through the operating point
* The pair has no reset. On silicon it powers up either way and the first
* strobe sets it, because the logic reads no decision before it strobes.
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qn)={vdd}
.tran 1n 222u 0 20n

* waveforms for the post step
.save v(hold) v(hold_valid) v(range1) v(range0) v(cv) v(overrange)
.save i(vicell) v(vddd) v(rst_n) v(we) v(ref0) v(vref) v(dl) v(f3_n) v(f4_n) v(f6) v(adc) v(potential)
.save v(xdut.xint.f1_gn) v(xdut.xint.f2_gn)
.save i(vmeas1) v(c1) i(vmeas2) v(c2) i(vmeas3)

.control
run
let hold = v(hold)
let hold_valid = v(hold_valid)
let range1 = v(range1)
let range0 = v(range0)
let cv = v(cv)
let overrange = v(overrange)
let icell = i(vicell)
let vddd = v(vddd)
let rst_n = v(rst_n)
let we = v(we)
let ref = v(ref0)
let vref = v(vref)
let dl = v(dl)
let f3n = v(f3_n)
let f4n = v(f4_n)
let f6 = v(f6)
let adc = v(adc)
let potential = v(potential)
let f1gn = v(xdut.xint.f1_gn)
let f2gn = v(xdut.xint.f2_gn)
let ic1 = -i(vmeas1)
let c1 = v(c1)
let ic2 = -i(vmeas2)
let c2 = v(c2)
let ic2b = i(vmeas3)
set wr_singlescale
set wr_vecnames
wrdata cv_scan.txt hold hold_valid range1 range0 cv overrange icell vddd rst_n we ref vref dl f3n f4n f6 adc potential f1gn f2gn ic1 c1 ic2 c2 ic2b
.endc

.end
