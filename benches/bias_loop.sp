bias loop gain by Tian's double injection
* ----------------------------------------------------------------------------
* bias_loop.sp  loop gain and phase margin of the bias amplifier loop
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------

.include ../spice/rotator_reference.spice
.include ../spice/rotator_bias.spice
.include ../spice/rotator_input_buffer.spice
.include ../spice/rotator_array.spice
.include ../spice/rotator_output_buffer.spice
.include ../spice/rotator_duty_loop.spice

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

* Each copy carries the blocks on its lines, with the array at the code-0
* controls (16'h770f) and the clock inputs at their common mode.
vsupply   vsupply  0  {vdd}
vpd       pd       0  0
von       on       0  {vdd}
voff      off      0  0
vclkcm    clkcm    0  {vdd - 0.1}

* ----------------------------------------------------------------------------
* Voltage injection copy
* ----------------------------------------------------------------------------

* The loop is cut between the replica node and the amplifier input, where a
* gate loads a low-impedance node, and both copies hold the same DC point.
xrefv     vsupply  0  pd  irefv  rotator_reference
xampv     vsupply  0  pd  irefv  setv  inv  gatev  rotator_bias_amplifier
xlinesv   vsupply  0  pd  gatev  repv  setv  nbinv  nbarrv  nboutv  vsupply  rotator_bias_lines
vinjv     inv      repv  dc 0 ac 1

xbufiv    vsupply  0  pd  clkipv  clkinv  arripv  arrinv  nbinv  rotator_input_buffer
xbufqv    vsupply  0  pd  clkqpv  clkqnv  arrqpv  arrqnv  nbinv  rotator_input_buffer
rclkipv   clkcm    clkipv  50
rclkinv   clkcm    clkinv  50
rclkqpv   clkcm    clkqpv  50
rclkqnv   clkcm    clkqnv  50

xarrayv   vsupply  0  arripv  arrinv  arrqpv  arrqnv  sumpv  sumnv
+         on on on off off off off off on on on off on on on off  nbarrv  rotator_array

xbufov    vsupply  0  pd  sumpv  sumnv  outpv  outnv  nboutv  trimpv  trimnv  rotator_output_buffer
cloadpv   outpv  0  50f
cloadnv   outnv  0  50f

xdutyv    vsupply  0  pd  outpv  outnv  trimpv  trimnv  nboutv  rotator_duty_loop

* ----------------------------------------------------------------------------
* Current injection copy
* ----------------------------------------------------------------------------

xrefi     vsupply  0  pd  irefi  rotator_reference
xampi     vsupply  0  pd  irefi  seti  ini  gatei  rotator_bias_amplifier
xlinesi   vsupply  0  pd  gatei  repi  seti  nbini  nbarri  nbouti  vsupply  rotator_bias_lines
vinji     ini      repi  dc 0 ac 0
iinji     0        ini   dc 0 ac 1

xbufii    vsupply  0  pd  clkipi  clkini  arripi  arrini  nbini  rotator_input_buffer
xbufqi    vsupply  0  pd  clkqpi  clkqni  arrqpi  arrqni  nbini  rotator_input_buffer
rclkipi   clkcm    clkipi  50
rclkini   clkcm    clkini  50
rclkqpi   clkcm    clkqpi  50
rclkqni   clkcm    clkqni  50

xarrayi   vsupply  0  arripi  arrini  arrqpi  arrqni  sumpi  sumni
+         on on on off off off off off on on on off on on on off  nbarri  rotator_array

xbufoi    vsupply  0  pd  sumpi  sumni  outpi  outni  nbouti  trimpi  trimni  rotator_output_buffer
cloadpi   outpi  0  50f
cloadni   outni  0  50f

xdutyi    vsupply  0  pd  outpi  outni  trimpi  trimni  nbouti  rotator_duty_loop

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.control
op
let replica_v = v(repv)
let setpoint_v = v(setv)
echo "operating point (V), setpoint: $&setpoint_v, replica: $&replica_v"
let array_line = v(nbarrv)
let input_line = v(nbinv)
let output_line = v(nboutv)
let sum_v = v(sumpv)
let trim_v = v(trimpv)
echo "lines (V), nb_arr: $&array_line, nb_in: $&input_line, nb_out: $&output_line"
echo "summing node: $&sum_v V, output trim node: $&trim_v V"

ac dec 20 1 10g

* Tian: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let tv = -v(repv)/v(inv)
let ti = i(vinji)/(1 - i(vinji))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_gain_db find loop_db at=1
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=unity_hz

let phase_margin = 180 + phase_deg
let unity_mhz = unity_hz/1e6
echo "unity-gain frequency (MHz): $&unity_mhz"
echo "phase_margin_deg = $&phase_margin"
.endc

.end
