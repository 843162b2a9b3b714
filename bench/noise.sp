input-referred noise on range 4
* ------------------------------------------------------------------------------
* noise.sp  integrate-phase noise with a 10 nF cell
* ------------------------------------------------------------------------------
* The channel is clocked, so this is an estimate: .noise at hold in the
* integrate phase, which the post step refers to the input through C1 + C2
* and weights by the 1024 us window of range 4.
.include environment.inc
.include ../circuit/integrator.spice

* ------------------------------------------------------------------------------
* Integrator in its integrate phase
* ------------------------------------------------------------------------------

Xint  vdda 0 vddd vref ibias we hold f1_n f2 f3_n f4_n 0 0 absent integrator
Cadc  hold 0 0.5p

* F2 closed, F1, F3 and F4 open
Vf1   f1s 0 {vddd}
Vf2   f2s 0 {vddd}
Vf3   f3s 0 {vddd}
Vf4   f4s 0 {vddd}
Rf1   f1s f1_n 2k
Rf2   f2s f2   2k
Rf3   f3s f3_n 2k
Rf4   f4s f4_n 2k

* ------------------------------------------------------------------------------
* Randles cell and operating point
* ------------------------------------------------------------------------------

* Rct is left out, because it matters only below about 160 Hz. Rs is the
* cell's own and stays silent, so that the figure is the channel's.
Rs    we dl 1k noisy=0
Cdl   dl ref0 10n

* faradaic current, the noise input and the DC that sets out
Icell ref0 dl dc 0 ac 1

* The integrate phase has no DC path, so 1 Gohm across C1 + C2 (through F2b)
* gives it one, and the cell current sets out = we - icell*rdc. Its pole must
* stay far below the 1 kHz of the window, because the noise lies between
* 100 Hz and 10 kHz. It is silent, since it is not part of the channel, and
* the correction below takes up the switches' leakage (62 pA at fast_hot).
Rdc   hold we 1g noisy=0

* C1 + C2 of this corner on a spare copy, which refers the output noise
Xspare cspare 0 cspare cspare 0 caps
Ispare 0 cspare dc 0 ac 1
Rspare cspare 0 1t noisy=0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* KLU gives wrong .noise results in this ngspice. keepopinfo keeps each
* analysis's own operating point as a plot.
.options sparse keepopinfo

.control
set wr_singlescale
set wr_vecnames
set rdc    = 1e9
set target = 1.15

* cell current from the target, then one correction
let next = (1.65 - $target) / $rdc
set current = "$&next"
alter icell dc = $current
ac lin 1 1k 1k
let capacitance = 1 / (2*pi*1e3*mag(v(cspare)))
set capacitance = "$&capacitance"
setplot previous
let next = $current + (v(xint.out) - $target) / $rdc
set current = "$&next"
alter icell dc = $current

* the operating point that .noise itself used
noise v(hold) icell dec 50 1 100meg
setplot previous
setplot previous
let out = v(xint.out)
let we  = v(we)
set out = "$&out"
set we  = "$&we"
echo operating point: out $out we $we icell $current capacitance $capacitance

setplot next
let out         = 0*onoise_spectrum + $out
let we          = 0*onoise_spectrum + $we
let capacitance = 0*onoise_spectrum + $capacitance
wrdata noise.txt onoise_spectrum capacitance out we
.endc

.end
