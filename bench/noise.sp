input-referred noise on range 4
* ------------------------------------------------------------------------------
* noise.sp  integrate-phase noise with a 10 nF cell, from .noise
* ------------------------------------------------------------------------------
* The channel is clocked, so this is an estimate: .noise at the integrate
* phase's operating point, weighted by the 1024 us window in the post step.
* Rct is left out (it matters only below about 160 Hz), and the cell's own Rs
* is noiseless so that the figure is the channel's.
.param cdl=10n target=1.15
.include environment.inc
.include ../circuit/integrator.spice

* integrator in its integrate phase
Xint  vdda 0 vddd vref ibias we hold f1 f2 f3 f4 integrator
Cadc  hold 0 0.5p
Vf1 f1 0 0
Vf2 f2s 0 {vddd}
Rf2 f2s f2 2k
Vf3 f3 0 0
Vf4 f4 0 0

* Randles cell without Rct; the faradaic source is the noise input
Rs    we dl 1k noisy=0
Cdl   dl ref0 {cdl}
Icell ref0 dl dc 0 ac 1

* integrate operating point: 100 Gohm across C1 + C2 and a bench-only servo
* that finds the cell current putting `out` on the target
Rbig   hold we 100g noisy=0
Vtgt   tgt 0 {target}
Gsense 0 servo hold tgt 1m
Cservo servo 0 1meg
Rservo servo 0 1e12 noisy=0
Gfeed  ref0 dl servo 0 1n

.control
op
print v(hold)
noise v(hold) icell dec 50 1 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc

.end
