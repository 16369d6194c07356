duty loop start-up from power-down with clocks running
* ----------------------------------------------------------------------------
* duty_start.sp  settling of the duty-cycle correction after pd release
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
.param stop      = 'release + 100n'
.csparam release   = {release}
.csparam stop      = {stop}
.csparam tolerance = {tolerance}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

* 5 GHz clocks at the buffer inputs through summing loads, and a 20 uA pull
* on outp that stands for about 15 mV of output stage offset.
vsupply   vsupply  0  {vdd}
vpd       pd       0  pwl(0 {vdd} {release} {vdd} {release+50p} 0)
vclkp     clkp     0  sin({vdd - sum_drop} {swing} {freq} 0 0 0)
vclkn     clkn     0  sin({vdd - sum_drop} {swing} {freq} 0 0 180)
ioffset   outp     0  dc {offset}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------

xref      vsupply  0  pd  iref  rotator_reference
xbias     vsupply  0  pd  iref  nb_in  nb_arr  nb_out  vsupply  rotator_bias
xbuf      vsupply  0  pd  inp  inn  outp  outn  nb_out  trim_p  trim_n  rotator_output_buffer
xloop     vsupply  0  pd  outp  outn  trim_p  trim_n  nb_out  rotator_duty_loop
xrinp     clkp     inp    0  rppd w=2u l=1u
xrinn     clkn     inn    0  rppd w=2u l=1u
cloadp    outp     0  50f
cloadn    outn     0  50f

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------

.save v(xloop.ap) v(xloop.an) v(trim_p) v(trim_n) v(outp) v(outn) v(xbuf.gbias)

.control
tran 10p $&stop 0 10p

* The trim nodes carry the output stage's 5 GHz input through its coupling
* resistors, so the correction is read at the sink pair's gates.
let drive = v(xloop.ap) - v(xloop.an)
let tail_from = stop - 5n
meas tran settled avg drive from=$&tail_from to=$&stop
let miss = abs(drive - settled) - tolerance
meas tran last_out when miss=0 cross=last
let startup_ns = (last_out - release)/1n
let ripple_from = stop - 1n
meas tran drive_ripple pp drive from=$&ripple_from to=$&stop
let trim = v(trim_p) - v(trim_n)
meas tran trim_settled avg trim from=$&tail_from to=$&stop
let out = v(outp) - v(outn)
meas tran out_settled avg out from=$&tail_from to=$&stop
let residue_mv = 1000*abs(out_settled)
echo "residue_mv = $&residue_mv"

* The correction cannot settle before the output stage's gate bias does.
let gbias = v(xbuf.gbias)
meas tran gbias_final avg gbias from=$&tail_from to=$&stop
let gbias_miss = abs(gbias - gbias_final) - 0.01*gbias_final
meas tran gbias_in when gbias_miss=0 cross=last
let bias_ready_ns = (gbias_in - release)/1n
echo "bias_ready_ns = $&bias_ready_ns"
echo "startup_ns = $&startup_ns"
.endc

.end
