range 1 at 5 uA from the cell current alone
* ------------------------------------------------------------------------------
* transfer_source.sp  periodic operation with no double layer
* ------------------------------------------------------------------------------
* Cdl and Rct are left out and the cell current enters we through Rs alone,
* so that no charge can be lent to a double layer.
.include transfer_settled.inc
Rs     we dl 1k
.tran 1n 60u 0 20n
.end
