* ------------------------------------------------------------------------------
* phases.inc  switch phases of repeated conversions, without the logic
* ------------------------------------------------------------------------------
* A conversion of ncycles integrate cycles lasts ncycles + 10 cycles, counted from
* the start of release: release 0-1, reconnect 2-4, integrate 5 to 4 + ncycles,
* isolate 5 + ncycles, re-reference 6 + ncycles to 9 + ncycles. The run starts in
* release, the state that reset leaves. Each phase signal reaches its switch
* through 2 kohm with 1 ns edges, as from the logic.
.param tconv={(ncycles+10)*tc}

Vf1 f1s 0 pulse({vddd} 0 {5*tc}  1n 1n {ncycles*tc-1n}      {tconv})
Vf2 f2s 0 pulse(0 {vddd} {3*tc}  1n 1n {(ncycles+2)*tc-1n}  {tconv})
Vf3 f3s 0 pulse({vddd} 0 {2*tc}  1n 1n {(ncycles+4)*tc-1n}  {tconv})
Vf4 f4s 0 pulse({vddd} 0 {2*tc}  1n 1n {(ncycles+8)*tc-1n}  {tconv})
Rf1 f1s f1 2k
Rf2 f2s f2 2k
Rf3 f3s f3 2k
Rf4 f4s f4 2k

* comparator idle on the thr tap
Vsel sels 0 0
Rsel1 sels sel1 2k
Rsel0 sels sel0 2k
Rstrobe sels strobe 2k
