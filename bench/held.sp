held value at 10 uA on range 1 with the sequencer
* ------------------------------------------------------------------------------
* held.sp  held value over hold_valid, with and without re-referencing
* ------------------------------------------------------------------------------
* Range 1 is strapped and the fourth conversion after reset is judged. Reset
* ends at 1 us, and the cell current starts at 0.5 us, once the reset state
* holds.
.param cdl=1n
.include environment.inc
.include logic_cells.inc
.include ../circuit/tetrarange.spice

* channel, cell and ADC load
Xdut   vdda 0 vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision tetrarange
Xcell  we dl ref0 randles cdl={cdl}
Icell  ref0 dl pwl(0 0 0.5u 0 0.51u 10u)
Cadc   hold 0 0.5p

* logic inputs
Vrst   rst_n      0 pwl(0 0 1u 0 1.001u {vddd})
Vauto  auto_range 0 0
Vcv    cv_mode    0 0
Vstr1  strap1     0 0
Vstr0  strap0     0 0

* comparator output pair, not small through the operating point
* The pair has no reset. On silicon it powers up either way and the first
* strobe sets it, because the logic reads no decision before it strobes.
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qn)={vdd}
.tran 1n 22.5u 0 20n

* waveforms for the post step
.save v(xdut.xint.f1_gn) v(xdut.xint.f2_gn) v(f3_n) v(f4_n) v(hold_valid_out) v(rst_n)
.save v(xdut.xint.out) v(we) v(hold) v(xdut.xint.xcore.x) v(xdut.xint.xcore.xb) v(dl) v(ref0)

.control
run
let f1gn = v(xdut.xint.f1_gn)
let f2bgn = v(xdut.xint.f2_gn)
let f3n = v(f3_n)
let f4n = v(f4_n)
let hold_valid = v(hold_valid_out)
let rst_n = v(rst_n)
let out = v(xdut.xint.out)
let we = v(we)
let hold = v(hold)
let x = v(xdut.xint.xcore.x)
let xb = v(xdut.xint.xcore.xb)
let dl = v(dl)
let ref = v(ref0)
set wr_singlescale
set wr_vecnames
wrdata held.txt f1gn f2bgn f3n f4n hold_valid rst_n out we hold x xb dl ref
.endc

.end
