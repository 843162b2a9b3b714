channel power by block on range 1 with no cell current
* ------------------------------------------------------------------------------
* power_blocks.sp  supply power of each block over range-1 conversions
* ------------------------------------------------------------------------------
* The channel is a copy of the assemblies with a supply port per block,
* written by datasheet/metered.py into build/power before the run, with its
* meters and control block. The phases and logic are those of the power deck.
.param cdl=1n
.include environment.inc
.include logic.inc
.include ../build/power/metered.inc

* cell with no current and ADC load
Xcell  we dl ref0 randles cdl={cdl}
Cadc   hold 0 0.5p

* logic inputs
Vrst   rst_n      0 pwl(0 0 1u 0 1.001u {vddd})
Vauto  auto_range 0 0
Vcv    cv_mode    0 0
Vstr1  strap1     0 0
Vstr0  strap0     0 0

* With KLU the operating point of this copy failed (gmin and source stepping
* both), where the product's power deck converges, so this deck solves with
* Sparse.
.options sparse

* comparator output pair, not small through the operating point
* The pair has no reset. On silicon it powers up either way and the first
* strobe sets it, because the logic reads no decision before it strobes.
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qn)={vdd}
.tran 1n 40u 0 20n

.end
