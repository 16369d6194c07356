reference and bias start-up after power-down release
* ----------------------------------------------------------------------------
* reference.sp  reference and bias start-up from power-down
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------

.include ../spice/rotator_reference.spice
.include ../spice/rotator_bias.spice

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param trelease  = 5n
.param tedge     = 50p
.param varray    = 0.45
.param vinput    = 0.32
.param voutput   = 0.33

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

vddref    vddref   0  {vdd}
vddbias   vddbias  0  {vdd}
vbench    vbench   0  {vdd}
vhalf     half     0  {vdd/2}

* pd from kit inverters on the bench supply
vpdin     pdin     0  pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
xdrive1   pdmid    pdin   vbench  0  sg13g2_inv_1
xdrive2   pd       pdmid  vbench  0  sg13g2_inv_1

* tail drain holds
vtarray   tarray   0  {varray}
vtinputi  tinputi  0  {vinput}
vtinputq  tinputq  0  {vinput}
vtoutput  toutput  0  {voutput}
xrarray   tarray   darray   0  rppd w=20u l=1u
xrinputi  tinputi  dinputi  0  rppd w=20u l=1u
xrinputq  tinputq  dinputq  0  rppd w=20u l=1u
xroutput  toutput  doutput  0  rppd w=20u l=1u

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------

xreference  vddref   0  pd  irefout  rotator_reference
vmeas       irefout  iref  0
xbias       vddbias  0  pd  iref  nb_in  nb_arr  nb_out  vddbias  rotator_bias

* array tails
xtail1   darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail2   darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail3   darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail4   darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail5   darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail6   darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail7   darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail8   darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail9   darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail10  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail11  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail12  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail13  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail14  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail15  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail16  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail17  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail18  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail19  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail20  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail21  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail22  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail23  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail24  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail25  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail26  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail27  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail28  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail29  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail30  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail31  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail32  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail33  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail34  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail35  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail36  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail37  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail38  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail39  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail40  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail41  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail42  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail43  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail44  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail45  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail46  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail47  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail48  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail49  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail50  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail51  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail52  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail53  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail54  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail55  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1
xtail56  darray  nb_arr  0  0  sg13_lv_nmos w=4u l=0.5u ng=1

* buffer tails on their foot switches
xtailinputi  dinputi  nb_in   finputi  0  sg13_lv_nmos w=4u   l=0.5u  m=14
xtailinputq  dinputq  nb_in   finputq  0  sg13_lv_nmos w=4u   l=0.5u  m=14
xtailoutput  doutput  nb_out  foutput  0  sg13_lv_nmos w=8u   l=0.25u m=28
xfootinputi  finputi  vbench  0        0  sg13_lv_nmos w=64u  l=0.13u ng=16
xfootinputq  finputq  vbench  0        0  sg13_lv_nmos w=64u  l=0.13u ng=16
xfootoutput  foutput  vbench  0        0  sg13_lv_nmos w=112u l=0.13u ng=28

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------

* Done in the control block, because the settling band needs the final value
* of the same run.

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------

.save v(pd) v(half) v(nb_arr) v(nb_in) v(nb_out) v(darray)
.save i(vmeas) i(vddref) i(vddbias) i(vtarray) i(vtinputi) i(vtoutput)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.control
tran 20p 60n

* every value a decision reads starts invalid, so a failed measure shows
let release  = -1
let iref     = 0
let iearly   = 0
let tref     = -1

* power-down point and release
meas tran pd_reference  avg i(vddref)  from=2n  to=4.5n
meas tran pd_bias       avg i(vddbias) from=2n  to=4.5n
meas tran release       when v(pd)=v(half) fall=1

* settled currents
meas tran iref          avg i(vmeas)    from=50n to=60n
meas tran iearly        avg i(vmeas)    from=40n to=45n
meas tran supply_ref    avg i(vddref)   from=50n to=60n
meas tran supply_bias   avg i(vddbias)  from=50n to=60n
meas tran tail_array    avg i(vtarray)  from=50n to=60n
meas tran tail_input    avg i(vtinputi) from=50n to=60n
meas tran tail_output   avg i(vtoutput) from=50n to=60n
meas tran drain_array   avg v(darray)   from=50n to=60n

* settling bands, 5% of the final value
let band_ref    = abs(i(vmeas)/iref - 1) - 0.05
let band_array  = abs(i(vtarray)/tail_array - 1) - 0.05
let band_input  = abs(i(vtinputi)/tail_input - 1) - 0.05
let band_output = abs(i(vtoutput)/tail_output - 1) - 0.05
meas tran tref          when band_ref=0    cross=last
meas tran settle_array  when band_array=0  cross=last
meas tran settle_input  when band_input=0  cross=last
meas tran settle_output when band_output=0 cross=last

* report
let array_each  = -tail_array/56
let input_each  = -tail_input
let output_each = -tail_output
let array_ns    = (settle_array - release)*1e9
let input_ns    = (settle_input - release)*1e9
let output_ns   = (settle_output - release)*1e9
echo "power-down supply current (A), reference: $&pd_reference, bias: $&pd_bias"
echo "settled supply current (A), reference: $&supply_ref, bias: $&supply_bias"
echo "settled iref (A): $&iref"
echo "array tail, each (A): $&array_each at drain $&drain_array V"
echo "input tail, each (A): $&input_each, output tail (A): $&output_each"
echo "tail currents within 5% after release (ns), array: $&array_ns, input: $&input_ns, output: $&output_ns"

* figure
* A reference that never starts, or is still moving at 40 ns, gets the time
* from release to the end of the run as a lower bound of its start-up.
let drift = abs(iearly/iref - 1)
let bound = (60n - release)*1e9
if release < 0
  echo "error: pd release not found"
else
  if abs(iref) < 1u
    echo "note: reference current did not start, startup_ns is a lower bound"
    echo "startup_ns = $&bound"
  else
    if drift > 0.01
      echo "note: reference still drifting after 40 ns, startup_ns is a lower bound"
      echo "startup_ns = $&bound"
    else
      if tref < 0
        echo "error: reference settling measure failed"
      else
        let startup = (tref - release)*1e9
        echo "startup_ns = $&startup"
      end
    end
  end
end
.endc

.end
