duty loop gain by Tian's double injection, and start-up from power-down
* ----------------------------------------------------------------------------
* duty_loop.sp  loop gain, phase margin and start-up of the duty-cycle loop
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------

.include ../spice/rotator_reference.spice
.include ../spice/rotator_bias.spice
.include ../spice/rotator_output_buffer.spice
.include ../spice/rotator_duty_loop.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param vdd       = 1.2
.param freq      = 5g
.param sum_drop  = 0.19
.param swing     = 0.06
.param offset    = 20u
.param tolerance = 0.3m
.param release   = 2n
.param stop      = 'release + 50n'
.csparam release   = {release}
.csparam stop      = {stop}
.csparam tolerance = {tolerance}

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
xbiasv    vsupply  0  pd  irefv  nbinv  nbarrv  nboutv  rotator_bias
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
xbiasi    vsupply  0  pd  irefi  nbini  nbarri  nbouti  rotator_bias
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
* Start-up copy
* ----------------------------------------------------------------------------

* 5 GHz clocks at the buffer inputs through summing loads, and a 20 uA pull
* on outp that stands for about 15 mV of output stage offset.
vpds      pds      0  pwl(0 {vdd} {release} {vdd} {release+50p} 0)
vclkp     clkp     0  sin({vdd - sum_drop} {swing} {freq} 0 0 0)
vclkn     clkn     0  sin({vdd - sum_drop} {swing} {freq} 0 0 180)
xrefs     vsupply  0  pds  irefs  rotator_reference
xbiass    vsupply  0  pds  irefs  nbins  nbarrs  nbouts  rotator_bias
xbufs     vsupply  0  pds  inps  inns  outps  outns  nbouts  trimps  trimns  rotator_output_buffer
xloops    vsupply  0  pds  outps  outns  trimps  trimns  nbouts  rotator_duty_loop
xrinps    clkp     inps   0  rppd w=2u l=1u
xrinns    clkn     inns   0  rppd w=2u l=1u
cloadps   outps    0  50f
cloadns   outns    0  50f
ioffset   outps    0  dc {offset}

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------

.save v(outpv) v(outnv) v(sensepv) v(sensenv) i(vinjpi) i(vinjni)
.save v(trimps) v(trimns) v(outps) v(outns) v(trimpv) v(trimnv)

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

tran 10p $&stop 0 10p
let trim = v(trimps) - v(trimns)
let tail_from = stop - 5n
meas tran settled avg trim from=$&tail_from to=$&stop
let miss = abs(trim - settled) - tolerance
meas tran last_out when miss=0 cross=last
let startup_ns = (last_out - release)/1n
echo "settled correction (V): $&settled"
let ripple_from = stop - 1n
meas tran trim_ripple pp trim from=$&ripple_from to=$&stop
echo "startup_ns = $&startup_ns"
.endc

.end
