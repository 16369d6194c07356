* ----------------------------------------------------------------------------
* clock.spice  one differential clock from 50 ohm
* ----------------------------------------------------------------------------

.param freq  = 5g
.param cm    = 'vdd - 0.1'
.param swing = 0.075

vcp    drive_p  0  sin({cm} {swing} {freq} 0 0 0)
vcn    drive_n  0  sin({cm} {swing} {freq} 0 0 180)
rcp    drive_p  clk_p  50
rcn    drive_n  clk_n  50
