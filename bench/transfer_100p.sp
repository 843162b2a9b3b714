range 1 at 5 uA with a 100p double layer, settled
* ------------------------------------------------------------------------------
* transfer_100p.sp  periodic operation with the 100p cell
* ------------------------------------------------------------------------------
* Rs*Cdl is 0.1 us, so 40 us is many time constants.
.include transfer_settled.inc
Xcell  we dl ref0 randles cdl=100p
.tran 1n 40u 0 20n
.end
