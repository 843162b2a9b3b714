* ------------------------------------------------------------------------------
* logic.inc  sequencer through d_cosim, driving through 2 kohm
* ------------------------------------------------------------------------------
.include sequencer.inc

* output drive
Rf1     f1s     f1_n   2k
Rf2     f2s     f2     2k
Rf3     f3s     f3_n   2k
Rf4     f4s     f4_n   2k
Rf5     f5s     f5_n   2k
Rf6     f6s     f6     2k
Rsel2   sel2s   sel2   2k
Rsel1   sel1s   sel1   2k
Rsel0   sel0s   sel0   2k
Rstrobe strobes strobe 2k
