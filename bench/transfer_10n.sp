range 1 at 5 uA with a 10n double layer, settled
* ------------------------------------------------------------------------------
* transfer_10n.sp  periodic operation with the 10n cell
* ------------------------------------------------------------------------------
* Rs*Cdl alone is 10 us and the loop's time constant near 27 us, so the run lasts about twelve of them.
.include transfer_settled.inc
Xcell  we dl ref0 randles cdl=10n
.tran 1n 320u 0 20n
.end
