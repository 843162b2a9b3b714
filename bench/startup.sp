whole channel powered up from zero, then one range search at 5 uA
* ------------------------------------------------------------------------------
* startup.sp  power-up of the whole channel with its logic
* ------------------------------------------------------------------------------
* The channel's vdda (node avdd) rises from 0 to 20 us with vddd absent, and
* vddd (node dvdd) from 22 to 42 us with rst_n low. The cell current starts at 43 us and reset ends at 53 us. The
* first conversion on range 1 holds near 58.4 us.
.param cdl=1n
* Sparse, because the run hung past 30 minutes under KLU at typical.
.options sparse
.include environment.inc
.include logic.inc
.include ../circuit/tetrarange.spice

* ------------------------------------------------------------------------------
* Supplies, reference and bias from zero
* ------------------------------------------------------------------------------
* 20 us ramps are the fast end of a regulator's soft start, which couples the
* most charge into nodes that nothing drives yet, and keep the run short.
.param tramp=20u vddd_start=22u

* The shared sources hold their full values, so a ramp in series with each
* takes the channel's own node from 0. vref and the cell's return come up
* with vdda, as the chip's reference does, so that no junction to vdda is
* forward biased at the bottom of the ramp.
Vrampa   vdda   avdd     pwl(0 {vdd} {tramp} 0)
Vrampd   vddd   dvdd     pwl(0 {vddd} {vddd_start} {vddd} {vddd_start+tramp} 0)
Vrampr   vref   refch    pwl(0 1.65 {tramp} 0)
Vrampc   ref0   cellref  pwl(0 1.65 {tramp} 0)

* The bias current rises with avdd. The source takes from ibias all that the
* shared 5 uA and its 10 Mohm from vdda give beyond ibias*avdd/vdd and 10 Mohm
* from avdd, so the operating point is all zero.
Bbias    ibias  0        i={ibias}*(1-v(avdd)/{vdd}) + ({vdd}-v(avdd))/1e7

* ------------------------------------------------------------------------------
* Channel, cell and ADC load
* ------------------------------------------------------------------------------

Xdut   avdd 0 dvdd refch ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision tetrarange
Xcell  we dl cellref randles cdl={cdl}
Cadc   hold 0 0.5p

* range 1 at half scale, from 1 us after vddd is up
* The loop sinks 5 uA only with we about 7 mV above vref, and the double layer
* takes that charge (about 12 pC, more than a range-1 conversion holds) with a
* time constant near 2 us. Reset is therefore released 10 us after the current
* starts, near the settling that the transfer deck's judged conversion has.
Icell  cellref dlm pwl(0 0 43u 0 43.01u 5u)
Vicell dlm dl 0

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------
* The search runs, so that the first decisions out of the power-up steer the
* range, as they do on the chip.
Vrst   rst_n      0 pwl(0 0 53u 0 53.001u {vddd})
Vauto  auto_range dvdd 0
Vcv    cv_mode    0 0
Vstr1  strap1     0 0
Vstr0  strap0     0 0

* ------------------------------------------------------------------------------
* Capacitor pair for the corner's capacitance
* ------------------------------------------------------------------------------

Xmeas  0 c1 0 0 c2 caps
Vmeas1 c1 0 pwl(0 0 0.1u 0 1.1u -1)
Vmeas2 c2 0 pwl(0 0 0.1u 0 1.1u -1)

* No .ic on the comparator's output pair. Every source starts at 0, so the
* operating point is all zero, and the pair must come out of the ramps in a
* valid state by itself.
.tran 1n 58.75u 0 20n

* waveforms for the post step
.save v(avdd) v(dvdd) v(xdut.xint.f1_gn) v(xdut.xint.f1_gp) v(xdut.xcmp.q) v(xdut.xcmp.qn)
.save v(decision) v(strobe) v(rst_n) v(hold) v(hold_valid) v(range1) v(range0) i(vicell)
.save v(we) v(cellref) i(vmeas1) v(c1) i(vmeas2) v(c2)

.control
run
let vdda = v(avdd)
let vddd = v(dvdd)
let f1gn = v(xdut.xint.f1_gn)
let f1gp = v(xdut.xint.f1_gp)
let q = v(xdut.xcmp.q)
let qn = v(xdut.xcmp.qn)
let decision = v(decision)
let strobe = v(strobe)
let rst_n = v(rst_n)
let hold = v(hold)
let hold_valid = v(hold_valid)
let range1 = v(range1)
let range0 = v(range0)
let icell = i(vicell)
let we = v(we)
let ref = v(cellref)
let ic1 = -i(vmeas1)
let c1 = v(c1)
let ic2 = -i(vmeas2)
let c2 = v(c2)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vdda vddd f1gn f1gp q qn decision strobe rst_n hold hold_valid range1 range0 icell we ref ic1 c1 ic2 c2
.endc

.end
