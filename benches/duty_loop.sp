duty loop gain by Tian's double injection
* ----------------------------------------------------------------------------
* duty_loop.sp  loop gain and phase margin of the duty-cycle loop
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------

.include ../spice/rotator_reference.spice
.include ../spice/rotator_bias.spice
.include ../spice/rotator_output_buffer.spice
.include ../spice/rotator_duty_loop.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param vdd       = 1.2
.param sum_drop  = 0.19

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

vsupply   vsupply  0  {vdd}
vpd       pd       0  0
vsum      vsum     0  {vdd - sum_drop}

* ----------------------------------------------------------------------------
* Voltage injection copy
* ----------------------------------------------------------------------------

* The loop is cut between the buffer outputs and the sense resistors, where
* 0.76 kohm drives 12 kohm. The buffer inputs sit at the summing-node DC
* through a summing load each.
xrefv     vsupply  0  pd  irefv  rotator_reference
xbiasv    vsupply  0  pd  irefv  nbinv  nbarrv  nboutv  vsupply  rotator_bias
xbufv     vsupply  0  pd  inpv  innv  outpv  outnv  nboutv  trimpv  trimnv  rotator_output_buffer
xloopv    vsupply  0  pd  sensepv  sensenv  trimpv  trimnv  nboutv  rotator_duty_loop
xrinpv    vsum     inpv   0  rppd w=2u l=1u
xrinnv    vsum     innv   0  rppd w=2u l=1u
cloadpv   outpv    0  50f
cloadnv   outnv    0  50f
vinjpv    sensepv  outpv  dc 0 ac 0.5
vinjnv    sensenv  outnv  dc 0 ac -0.5

* ----------------------------------------------------------------------------
* Current injection copy
* ----------------------------------------------------------------------------

xrefi     vsupply  0  pd  irefi  rotator_reference
xbiasi    vsupply  0  pd  irefi  nbini  nbarri  nbouti  vsupply  rotator_bias
xbufi     vsupply  0  pd  inpi  inni  outpi  outni  nbouti  trimpi  trimni  rotator_output_buffer
xloopi    vsupply  0  pd  sensepi  senseni  trimpi  trimni  nbouti  rotator_duty_loop
xrinpi    vsum     inpi   0  rppd w=2u l=1u
xrinni    vsum     inni   0  rppd w=2u l=1u
cloadpi   outpi    0  50f
cloadni   outni    0  50f
vinjpi    sensepi  outpi  dc 0 ac 0
vinjni    senseni  outni  dc 0 ac 0
iinjpi    0        sensepi  dc 0 ac 0.5
iinjni    0        senseni  dc 0 ac -0.5

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------

.save v(outpv) v(outnv) v(sensepv) v(sensenv) i(vinjpi) i(vinjni)
.save v(trimpv) v(trimnv)

.control
op
let trim_v = v(trimpv) - v(trimnv)
echo "operating point, trim difference (V): $&trim_v"

ac dec 20 1k 10g

* Tian: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let tv = -(v(outpv) - v(outnv))/(v(sensepv) - v(sensenv))
let idiff = i(vinjpi) - i(vinjni)
let ti = idiff/(1 - idiff)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=unity_hz
let phase_margin = 180 + phase_deg
let unity_mhz = unity_hz/1e6
echo "unity-gain frequency (MHz): $&unity_mhz"
echo "phase_margin_deg = $&phase_margin"
.endc

.end
