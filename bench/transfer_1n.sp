range 1 at 5 uA with a 1n double layer, settled
* ------------------------------------------------------------------------------
* transfer_1n.sp  periodic operation with the 1n cell
* ------------------------------------------------------------------------------
* The loop refills the double layer with a time constant near 2.7 us.
.include transfer_settled.inc
Xcell  we dl ref0 randles cdl=1n
.tran 1n 60u 0 20n
.end
