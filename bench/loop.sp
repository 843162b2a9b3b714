loop phase margin of the integrator
* ------------------------------------------------------------------------------
* loop.sp  integrator loop gain by injection at the OTA input
* ------------------------------------------------------------------------------
.param integrate=1
.include environment.inc
.include ../circuit/integrator.spice

* ------------------------------------------------------------------------------
* Integrator with the loop broken at inn
* ------------------------------------------------------------------------------

* The input is a gate, so a series source there gives T = -v(we)/v(inn).
* A double injection (Middlebrook) at typical agreed within 0.9 deg and 1.2 %
* at every crossover, with 100 pF the worst.
Xdet  absent vdda 0 vddd vddd_detect
Xd1   f1_n absent f1_gp f1_gn vdda 0 vddd driver_reset
Xd2   f2   absent f2_gp f2_gn vdda 0 vddd driver_transfer
Xd3   f3_n absent f3_gp f3_gn vdda 0 vddd driver_reref
Xd4   f4_n absent f4_gp f4_gn vdda 0 vddd driver_reref
Xcore vdda 0 vref ibias we inn out hold f1_gp f1_gn f2_gp f2_gn f3_gp f3_gn f4_gp f4_gn
+     0 vdda 0 integrator_core
Vinj  inn we dc 0 ac 1
Cadc  hold 0 0.5p

* phase controls, high in the integrate phase
Vf1   f1s 0 {vddd*integrate}
Vf2   f2s 0 {vddd*integrate}
Vf3   f3s 0 {vddd*integrate}
Vf4   f4s 0 {vddd*integrate}
Rf1   f1s f1_n 2k
Rf2   f2s f2   2k
Rf3   f3s f3_n 2k
Rf4   f4s f4_n 2k

* ------------------------------------------------------------------------------
* Randles cell and integrate operating point
* ------------------------------------------------------------------------------

* Rct is left out, because it matters only below about 160 Hz.
Rs    we dl 1k
Cdl   dl ref0 10n
Idc   ref0 dl dc 0

* The integrate phase has no DC path, so 10 Mohm across C1 + C2 (through F2b)
* gives it one, and the cell current sets out = we - icell*rdc. Its pole at
* 0.8 kHz lies well below the 11 kHz crossover of the 10 nF cell, and it
* carries at least 5 nA, against tens of pA of F1's off leakage.
Rdc   hold we 10meg

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------

* keep each ac analysis's own operating point as a plot
.options keepopinfo

.control
set wr_singlescale
set wr_vecnames
set rdc = 10e6

foreach phase 1 0
  if $phase = 1
    set name = integrate
    set levels = ( 1.6 1.15 0.6 )
  else
    set name = reset
    set levels = ( vref )
  end
  alterparam integrate = $phase
  reset

  foreach level $levels

    * integrate: cell current from the target, then one correction
    set current = 0
    if $phase = 1
      let next = (1.65 - $level) / $rdc
      set current = "$&next"
      alter idc dc = $current
      op
      let next = $current + (v(out) - $level) / $rdc
      set current = "$&next"
    end
    alter idc dc = $current

    * Rs and Cdl leave the operating point as it is. Each case still
    * reports the operating point that its own ac analysis used.
    foreach cap 100p 1n 10n
      foreach res 100 1k
        alter cdl = $cap
        alter rs = $res
        ac dec 20 10 100meg
        let gaindb   = db(-v(we)/v(inn))
        let phasedeg = cph(-v(we)/v(inn))*180/pi
        wrdata loop.{$name}.{$cap}.{$res}.{$level}.txt gaindb phasedeg

        setplot previous
        let out   = v(out)
        let we    = v(we)
        let icell = $current
        echo operating point $name $cap $res $level: out $&out we $&we icell $current
        wrdata op.{$name}.{$cap}.{$res}.{$level}.txt out we icell
        destroy all
      end
    end
  end
end
.endc

.end
