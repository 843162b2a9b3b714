voltammetry mode on range 1: zero and half scale both ways
* ------------------------------------------------------------------------------
* cv.sp  offset-binary conversions at zero and half scale in CV mode
* ------------------------------------------------------------------------------
* Range 1 is strapped. Reset ends at 1 us, and conversion k integrates from
* 2.625 + 5.25k us, so its re-reference cycle 6 starts at 6.375 + 5.25k us
* and its release at 6.625 + 5.25k us. cv_mode rises after conversion 0 has
* started, so conversion 0 is a normal one and CV mode holds from conversion
* 1. Conversions 0 to 3 run at zero current, 4 to 6 at +1/2, 7 to 9 at -1/2
* and 10 to 13 at +1/2 of the half scale again, each level switched in a
* release. cv_mode falls while conversion 12 integrates, so conversion 13 is
* a normal one at the same current as the three before it, by when the
* double layer has settled from the step (at typical conversion 12 read
* 1.40 % FS against conversion 6's 1.20). The first conversion after each change of mode is
* judged, conversion 1 at zero current and conversion 13 at +1/2.
.param cdl=1n
.include environment.inc
.include logic.inc
.include ../circuit/tetrarange.spice

* channel, cell and ADC load
Xdut   vdda 0 vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision tetrarange
Xcell  we dl ref0 randles cdl={cdl}
Cadc   hold adc 0.5p

* ADC plate
* The far plate of the ADC's load steps by 0.5 V in re-reference cycle 6 of
* conversion 0 (hold near vref) and again in that of conversion 1 (hold
* shifted), which gives the hold's whole capacitance at both ends of the shift
* and so the zero.
Vadc   adc 0 pwl(0 0 6.435u 0 6.438u 0.5 11.685u 0.5 11.688u 1)

* cell current, each step inside a release or a reset
.param half=2.45u
Icell  ref0 dlm pwl(0 0 22.4u 0 22.41u {half} 38.15u {half} 38.16u {-half} 53.9u {-half} 53.91u {half})
Vicell dlm dl 0

* logic inputs
Vrst   rst_n      0 pwl(0 0 1u 0 1.001u {vddd})
Vauto  auto_range 0 0
Vcv    cv_mode    0 pwl(0 0 3u 0 3.003u {vddd} 66u {vddd} 66.003u 0)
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
.tran 1n 75u 0 20n

* waveforms for the post step
.save v(hold) v(hold_valid) v(range1) v(range0) v(cv) v(overrange) v(reversed) v(search_done)
.save i(vicell) v(vddd) v(rst_n) v(we) v(ref0) v(vref) v(dl) v(f3_n) v(f4_n) v(f6) v(adc)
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
let reversed = v(reversed)
let search_done = v(search_done)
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
let f1gn = v(xdut.xint.f1_gn)
let f2gn = v(xdut.xint.f2_gn)
let ic1 = -i(vmeas1)
let c1 = v(c1)
let ic2 = -i(vmeas2)
let c2 = v(c2)
let ic2b = i(vmeas3)
set wr_singlescale
set wr_vecnames
wrdata cv.txt hold hold_valid range1 range0 cv overrange reversed search_done icell vddd rst_n we ref vref dl f3n f4n f6 adc f1gn f2gn ic1 c1 ic2 c2 ic2b
.endc

.end
