loop phase margin of the integrator
* ------------------------------------------------------------------------------
* loop.sp  loop gain by voltage injection at the OTA input
* ------------------------------------------------------------------------------
* The loop is broken between `we` and the OTA's inverting input, a gate, so a
* series voltage injection gives the loop gain T = -v(we)/v(inn). Rct is left
* out because it matters only below about 160 Hz, and it would otherwise set
* the integrate phase's operating point against the 100 Gohm.
.param cdl=10n rs=1k integrate=1 target=1.15
.include environment.inc
.include ../circuit/integrator.spice

* integrator core with the loop broken at inn
Xcore vdda 0 vddd vref ibias we inn hold f1 f2 f3 f4 integrator_core
Vinj  inn we dc 0 ac 1
Cadc  hold 0 0.5p

* Randles cell without Rct
Rs    we dl {rs}
Cdl   dl ref0 {cdl}

* phase: integrate (F2 closed) or reset (F1 and F3 closed)
Vf1 f1s 0 {vddd*(1-integrate)}
Vf2 f2s 0 {vddd*integrate}
Vf3 f3s 0 {vddd*(1-integrate)}
Vf4 f4s 0 0
Rf1 f1s f1 2k
Rf2 f2s f2 2k
Rf3 f3s f3 2k
Rf4 f4s f4 2k

* integrate operating point
* The 100 Gohm across C1 + C2 (through F2b) gives the phase a DC path. A
* bench-only servo then finds the cell current that puts `out` on the target;
* its 1 MF capacitor removes it from the loop at every frequency measured.
Rbig   hold we 100g
Vtgt   tgt 0 {target}
Gsense 0 servo hold tgt {1m*integrate}
Cservo servo 0 1meg
Rservo servo 0 1e12
Gfeed  ref0 dl servo 0 1n

.control
set wr_singlescale
set wr_vecnames
foreach phase 1 0
  foreach cap 100p 1n 10n
    foreach res 100 1k
      foreach level 1.6 1.15 0.6
        if $phase = 0 and $level <> 1.6
          continue
        end
        alterparam integrate = $phase
        alterparam cdl = $cap
        alterparam rs = $res
        alterparam target = $level
        reset
        op
        wrdata op.{$phase}.{$cap}.{$res}.{$level}.txt v(hold)
        ac dec 20 1 1g
        let gaindb = db(-v(we)/v(inn))
        let phasedeg = cph(-v(we)/v(inn))*180/pi
        wrdata loop.{$phase}.{$cap}.{$res}.{$level}.txt gaindb phasedeg
      end
    end
  end
end
.endc

.end
