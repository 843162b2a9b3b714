* ------------------------------------------------------------------------------
* level_shifter.spice  vddd logic level to vdda
* ------------------------------------------------------------------------------

.subckt level_shifter in out outb absent vdda vssa vddd

* input inverter on vddd
XMinvn    inb    in     vssa  vssa  sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinvp    inb    in     vddd  vddd  sg13_hv_pmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled pair
* Pull-downs strong enough at vddd 1.08 V. With 1 um pull-ups the strobe's
* faster edge stopped the cosimulated search at fast_hot with a time step too
* small as the comparator decided, so they stay 1.5 um long.
XMdnb     outb   in     vssa  vssa  sg13_hv_nmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdn      out    inb    vssa  vssa  sg13_hv_nmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMupb     outb   out    vdda  vdda  sg13_hv_pmos w=0.5u l=1.5u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMup      out    outb   vdda  vdda  sg13_hv_pmos w=0.5u l=1.5u  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-up state
* With vddd absent the pair has no drive and would power up either way.
* absent falls at a lower vddd than the pair needs to flip, so it holds out
* low, the state of a low input, until then.
XMpwr     out    absent vssa  vssa  sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
* About 0.1 fF per um of Metal1 (35 aF/um2 over the area, 40 aF/um on each
* edge and 29 aF/um to a neighbour in the kit's extraction rules), about
* 10 um a net inside a cell of 15 by 10 um. The route from the outputs to
* their loads belongs to the block that uses the cell.
Xw_inb    inb    vssa  cparasitic c=1f
Xw_out    out    vssa  cparasitic c=1f
Xw_outb   outb   vssa  cparasitic c=1f

.ends level_shifter
