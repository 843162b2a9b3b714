* ------------------------------------------------------------------------------
* tap_amplifier.spice  cv_high tap, vref times 45/33
* ------------------------------------------------------------------------------
* Non-inverting amplifier from vref with a gain of 45/33, which puts out at
* vref + 0.60 V. The divider's tap (sense) and the amplifier's inverting input
* (fb) are separate ports, joined by the comparator, so that a bench can open
* the loop between them.

.subckt tap_amplifier vdda vssa ibias vref out sense fb

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* NMOS pair, because its input sits at vref and the PMOS pair would run out of
* headroom there at vdda = 3.0 V in the slow corner.

* 1 uA tail from the channel's 5 uA diode
Xt      tail     ibias    vssa  vssa  sg13_hv_nmos w=0.8u l=2u as=0.27p ad=0.27p ps=2.28u pd=2.28u
* long pair, 16 um2 for about 2 mV sigma, and a low gm for the compensation
Xa      o1       vref     tail  vssa  sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xb      d1       fb       tail  vssa  sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mirror load
Xmd     d1       d1       vdda  vdda  sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmo     o1       d1       vdda  vdda  sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* Wide, for weak inversion at the string's 1 uA and a gm well above the first
* stage's, which the compensation needs (with twice the mirror device the phase
* margin was 51 degrees at typical). The first stage then sits 0.23 V off balance, which
* its gain turns into 0.5 mV at out. The string is the only pull-down.
Xo      out      o1       vdda  vdda  sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* Miller capacitor, 1 pF, with a series resistor that moves its zero into the
* left half plane (about twice 1/gm of the output device)
XCc     o1       cz       cap_cmim w=25.5u l=25.5u
XRz     cz       out      vssa  rhigh w=1u l=67.4u

* output decoupling, 0.5 pF as on the string's taps
XCout   out      vssa     cap_cmim w=18u l=18u

* ------------------------------------------------------------------------------
* Feedback divider
* ------------------------------------------------------------------------------
* 12 and 33 units of the tap string's 49.9 kohm, trimmed for the 161 ohm heads
* as there, 1 uA at 2.25 V
XRa     out      sense    vssa  rhigh w=1u l=404.9u
XRb     sense    vssa     vssa  rhigh w=1u l=1113.8u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* About 0.1 fF per um of Metal1, as in the comparator, over routes of 10 to
* 30 um beside the comparator's string

Xw_o1     o1       vssa cparasitic c=2f
Xw_d1     d1       vssa cparasitic c=1f
Xw_tail   tail     vssa cparasitic c=1f
Xw_sense  sense    vssa cparasitic c=3f
Xw_out    out      vssa cparasitic c=3f

.ends tap_amplifier
