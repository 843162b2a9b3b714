automatic range search at 50 nA
* ------------------------------------------------------------------------------
* search_50n.sp  long search that must end on range 3
* ------------------------------------------------------------------------------
* Four conversions on each of ranges 1 to 3 end near 626 us. The fifth
* conversion on range 3 is the first after the search, and search_done rises
* as its integration ends, near 754 us.
.param ilong=50n
.include search_long.inc
.tran 2n 759u 0 50n
.end
