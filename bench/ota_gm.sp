OTA transconductance with its output held
* ------------------------------------------------------------------------------
* ota_gm.sp  OTA transconductance and droop at held output levels
* ------------------------------------------------------------------------------
* inp sits on vref as in the integrator, out is held by a source and inn is
* swept. gm is the slope of the sunk current where it passes zero, the
* integrate phase's operating point. The droop is the input difference at
* which the OTA sinks the 10 uA full scale of range 1, where gm_10u is read.
.include environment.inc

Xdut  vdda 0 vref inn out ibias ota
Vdiff inn vref dc 0
Vout  out 0 dc 1.15

.control
set levels = ( 1150 650 500 )

* The benches' 10 Mohm across the bias source adds (vdd - v(ibias))/10 Mohm,
* about 5 %, to the corner's current. The first pass opens it so that the
* OTA gets the corner's current exactly, and the second keeps it.
foreach source 0 1
  if $source = 0
    alter rbias = 1e15
    set suffix = ""
  else
    alter rbias = 10e6
    set suffix = "_bench"
  end

  foreach level $levels
    alter vout dc = $level/1000
    dc vdiff -40m 40m 0.05m

    * sunk current, positive while inn lies above inp
    let sink = -i(vout)
    let slope = deriv(sink)
    meas dc balance when sink=0
    meas dc gm find slope at=balance
    meas dc droop when sink=10u
    meas dc gm_full find slope at=droop
    let gm_ms = gm*1e3
    let droop_mv = droop*1e3
    let gm_full_ms = gm_full*1e3
    let bias_ua = (@ibias[current] + @rbias[i])*1e6
    echo gm_{$level}{$suffix}_ms = $&gm_ms
    echo droop_10u_{$level}{$suffix}_mv = $&droop_mv
    echo gm_10u_{$level}{$suffix}_ms = $&gm_full_ms
    set bias = "$&bias_ua"
    destroy all
  end
  echo bias{$suffix}_ua = $bias
end
.endc

.end
