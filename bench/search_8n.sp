automatic range search at 8 nA
* ------------------------------------------------------------------------------
* search_8n.sp  long search that must end on range 4
* ------------------------------------------------------------------------------
* Four conversions on each of ranges 1 to 3 end near 626 us, and range 4
* follows without a vote. search_done rises as its first integration ends,
* near 1650 us.
.param ilong=8n
.include search_long.inc
.tran 2n 1654u 0 50n
.end
