range 1 at 5 uA with a 100p double layer, settled
* ------------------------------------------------------------------------------
* transfer_100p.sp  periodic operation with the 100p cell
* ------------------------------------------------------------------------------
* Rs*Cdl is 0.1 us, and 60 us gives the post step 11 conversions.
.include transfer_settled.inc
Xcell  we dl ref0 randles cdl=100p
.tran 1n 60u 0 20n
.end
