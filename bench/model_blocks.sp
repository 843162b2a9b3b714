integrator core and comparator characterised for the model
* ------------------------------------------------------------------------------
* model_blocks.sp  OTA, node capacitances, switches and taps
* ------------------------------------------------------------------------------
* The core's gate lines and nodes are driven from ideal sources, and vref is
* ideal, so that each admittance belongs to the core alone. inn is joined to
* we as in the integrator. The hold carries its channel load: the comparator,
* its route and the ADC. Admittances are taken at 100 kHz, where C2 is
* 160 kohm against a switch of at most 2 kohm.

* supplies and bias
Vdda  vdda 0 {vdd}
Vddd  vddd 0 {vddd}
Vref  vref 0 1.65
Ibias vdda ibias {ibias}
Rbias vdda ibias 10meg
Vabs  absent 0 0
.csparam supply={vdd}

* core and hold load
Xcore vdda 0 vref ibias we we out hold f1_gp f1_gn f2_gp f2_gn f3_gp f3_gn f4_gp f4_gn
+     0 vdda 0 integrator_core
Xcmp  vdda 0 vddd vref ibias hold 0 sel1 sel0 strobe decision absent comparator
Xw    hold 0 cparasitic c=20f
Cadc  hold 0 0.5p
Vsel1 sel1 0 0
Vsel0 sel0 0 0
Vstb  strobe 0 0

* spare capacitors, the corner's cap_cmim without wiring, C2b's plate apart
Xspare c1a c1b c2a c2xb c2b caps
Vc1a  c1a 0 dc 0 ac 0
Vc1b  c1b 0 0
Vc2a  c2a 0 dc 0 ac 0
Vc2xb c2xb 0 dc 0 ac 0
Vc2b  c2b 0 0

* gate lines, every switch open; gp low and gn high close a switch
Vf1p  f1_gp 0 {vdd}
Vf1n  f1_gn 0 0
Vf2p  f2_gp 0 {vdd}
Vf2n  f2_gn 0 0
Vf3p  f3_gp 0 {vdd}
Vf3n  f3_gn 0 0
Vf4p  f4_gp 0 {vdd}
Vf4n  f4_gn 0 0

* driven nodes, at the levels of a half-scale range-1 conversion
Vwe   we   0 dc 1.65 ac 0
Vout  out  0 dc 1.15 ac 0
Vhold hold 0 dc 1.15 ac 0

.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Comparator taps
* ------------------------------------------------------------------------------
op
let thr  = v(xcmp.thr)
let low  = v(xcmp.low)
let high = v(xcmp.high)
echo "tap_thr $&thr" > blocks.txt
echo "tap_low $&low" >> blocks.txt
echo "tap_high $&high" >> blocks.txt
let cv_low  = v(xcmp.cv_low)
let cv_high = v(xcmp.cv_high)
echo "tap_cv_low $&cv_low" >> blocks.txt
echo "tap_cv_high $&cv_high" >> blocks.txt

* ------------------------------------------------------------------------------
* OTA output current against its input and output
* ------------------------------------------------------------------------------
* sink is the current that the OTA draws from out
dc Vwe 1.635 1.665 1m Vout 0.1 3.2 0.05
* The nested sweep repeats its scale, so the rows are written against their index.
let sink = -i(vout)
let outv = v(out)
let wev = v(we)
let index = vector(length(sink))
setscale index
wrdata ota_dc.txt wev sink outv

* ------------------------------------------------------------------------------
* Capacitances, every switch open
* ------------------------------------------------------------------------------
* F3 closed: x rests on vref, so the hold sees C2 to ground
alter vf3p dc = 0
alter vf3n dc = $&supply
alter vwe ac = 1
ac lin 1 100k 100k
let y = imag(-i(vwe)) / (2 * pi * 100k)
echo "x_fixed_we_we $&y" >> blocks.txt
let y = imag(-i(vout)) / (2 * pi * 100k)
echo "x_fixed_out_we $&y" >> blocks.txt
let y = real(-i(vout))
echo "x_fixed_gm $&y" >> blocks.txt
alter vwe ac = 0
alter vout ac = 1
ac lin 1 100k 100k
let y = imag(-i(vout)) / (2 * pi * 100k)
echo "x_fixed_out_out $&y" >> blocks.txt
let y = imag(-i(vwe)) / (2 * pi * 100k)
echo "x_fixed_we_out $&y" >> blocks.txt
alter vout ac = 0
alter vhold ac = 1
ac lin 1 100k 100k
let y = imag(-i(vhold)) / (2 * pi * 100k)
echo "x_fixed_hold_hold $&y" >> blocks.txt

* the hold again at 1.65 V, where a CV shift from above vref starts
alter vhold dc = 1.65
ac lin 1 100k 100k
let y = imag(-i(vhold)) / (2 * pi * 100k)
echo "x_fixed_hold_high $&y" >> blocks.txt
alter vhold dc = 1.15

* F3 open: x floats between C2 and its own capacitance
alter vf3p dc = $&supply
alter vf3n dc = 0
ac lin 1 100k 100k
let y = imag(-i(vhold)) / (2 * pi * 100k)
echo "x_free_hold_hold $&y" >> blocks.txt
alter vhold ac = 0

* spare pair
alter vc1a ac = 1
ac lin 1 100k 100k
let y = imag(-i(vc1a)) / (2 * pi * 100k)
echo "spare_c1 $&y" >> blocks.txt
alter vc1a ac = 0
alter vc2a ac = 1
ac lin 1 100k 100k
let y = imag(-i(vc2a)) / (2 * pi * 100k)
echo "spare_c2a $&y" >> blocks.txt
alter vc2a ac = 0
alter vc2xb ac = 1
ac lin 1 100k 100k
let y = imag(-i(vc2xb)) / (2 * pi * 100k)
echo "spare_c2b $&y" >> blocks.txt
alter vc2xb ac = 0

* ------------------------------------------------------------------------------
* Switch on-resistances
* ------------------------------------------------------------------------------
* F2 closed, each side at its own level
alter vf2p dc = 0
alter vf2n dc = $&supply
alter vout ac = 1
ac lin 1 100k 100k
let y = -1 / real(-i(vhold))
echo "r_f2 $&y" >> blocks.txt
alter vout ac = 0
alter vf2p dc = $&supply
alter vf2n dc = 0

* F1 and F4 closed, every node at vref
alter vout dc = 1.65
alter vhold dc = 1.65
alter vf1p dc = 0
alter vf1n dc = $&supply
alter vf4p dc = 0
alter vf4n dc = $&supply
alter vout ac = 1
ac lin 1 100k 100k
let y = -1 / real(-i(vwe))
echo "r_f1 $&y" >> blocks.txt
alter vout ac = 0
alter vhold ac = 1
ac lin 1 100k 100k
let y = 1 / real(-i(vhold))
echo "r_f4 $&y" >> blocks.txt
.endc

.end
