* ----------------------------------------------------------------------------
* clocks.spice  5 GHz I and Q clocks from 50 ohm
* ----------------------------------------------------------------------------

* A 5 GHz CML clock is close to a sine. Sines also spare the transient the
* breakpoints of pulse corners, which cost a third of its time points.
.param freq  = 5g
.param cm    = 'vdd - 0.1'
.param swing = 0.075

* Quadrature error (deg, Q late when positive) and Q amplitude relative to
* I, as the polyphase generator ahead of the macro leaves them
.param quad_error = 0
.param q_gain     = 1

* Q lags I by 90 degrees
vip    drive_ip  0  sin({cm} {swing} {freq} 0 0 0)
vin    drive_in  0  sin({cm} {swing} {freq} 0 0 180)
vqp    drive_qp  0  sin({cm} {swing*q_gain} {freq} 0 0 {-90-quad_error})
vqn    drive_qn  0  sin({cm} {swing*q_gain} {freq} 0 0 {90-quad_error})
rip    drive_ip  clk_i_p  50
rin    drive_in  clk_i_n  50
rqp    drive_qp  clk_q_p  50
rqn    drive_qn  clk_q_n  50
