* ------------------------------------------------------------------------------
* phases.inc  switch phases of repeated conversions, without the logic
* ------------------------------------------------------------------------------
* The run holds the reset state (F1, F3 and F4 closed, F2 open) for treset,
* then converts. A conversion of ncycles integrate cycles lasts ncycles + 10
* cycles, counted from the start of release: release 0-1, reconnect 2-4,
* integrate 5 to 4 + ncycles, isolate 5 + ncycles, re-reference 6 + ncycles to
* 9 + ncycles. Each phase signal reaches its switch through 2 kohm with 3 ns
* edges, as from the logic. F1, F3 and F4 close on a low control.
* Re-reference lasts four cycles here against the sequencer's seven, whose
* last three move no switch, so F4 closes three cycles sooner and F1 is
* closed three cycles less than with the logic.
.param treset=1u
.param tconv={(ncycles+10)*tc}

Vf1 f1s 0 pulse(0 {vddd} {treset+5*tc}  3n 3n {ncycles*tc-3n}      {tconv})
Vf2 f2s 0 pulse(0 {vddd} {treset+3*tc}  3n 3n {(ncycles+2)*tc-3n}  {tconv})
Vf3 f3s 0 pulse(0 {vddd} {treset+2*tc}  3n 3n {(ncycles+4)*tc-3n}  {tconv})
Vf4 f4s 0 pulse(0 {vddd} {treset+2*tc}  3n 3n {(ncycles+8)*tc-3n}  {tconv})
* end of reset, where the logic's rst_n would rise
Vrst rst_n 0 pwl(0 0 {treset} 0 {treset+3n} {vddd})

Rf1 f1s f1_n 2k
Rf2 f2s f2   2k
Rf3 f3s f3_n 2k
Rf4 f4s f4_n 2k

* C2 whole, comparator idle on the thr tap
Vsel sels 0 0
Rf5 sels f5_n 2k
Rf6 sels f6   2k
Rsel2 sels sel2 2k
Rsel1 sels sel1 2k
Rsel0 sels sel0 2k
Rstrobe sels strobe 2k
