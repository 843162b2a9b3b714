* ------------------------------------------------------------------------------
* logic_cells.inc  sequencer through d_cosim, driving through standard cells
* ------------------------------------------------------------------------------
* Each phase and comparator signal reaches the channel through the kit's
* sg13g2_buf_2 on vddd with 50 fF of pin and route, as from the chip's own
* logic. hold_valid gets the same buffer, and its output hold_valid_out is the
* window that the ADC sees.
.include sequencer.inc
.include sg13g2_stdcell.spice

* output drive
Xbf1     f1_n           f1s        vddd 0 sg13g2_buf_2
Xbf2     f2             f2s        vddd 0 sg13g2_buf_2
Xbf3     f3_n           f3s        vddd 0 sg13g2_buf_2
Xbf4     f4_n           f4s        vddd 0 sg13g2_buf_2
Xbf5     f5_n           f5s        vddd 0 sg13g2_buf_2
Xbf6     f6             f6s        vddd 0 sg13g2_buf_2
Xbsel2   sel2           sel2s      vddd 0 sg13g2_buf_2
Xbsel1   sel1           sel1s      vddd 0 sg13g2_buf_2
Xbsel0   sel0           sel0s      vddd 0 sg13g2_buf_2
Xbstrobe strobe         strobes    vddd 0 sg13g2_buf_2
Xbvalid  hold_valid_out hold_valid vddd 0 sg13g2_buf_2

* pin and route loads
Cf1      f1_n           0 50f
Cf2      f2             0 50f
Cf3      f3_n           0 50f
Cf4      f4_n           0 50f
Cf5      f5_n           0 50f
Cf6      f6             0 50f
Csel2    sel2           0 50f
Csel1    sel1           0 50f
Csel0    sel0           0 50f
Cstrobe  strobe         0 50f
Cvalid   hold_valid_out 0 50f
