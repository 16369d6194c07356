* ----------------------------------------------------------------------------
* rotator_bias.spice  resistor-tracking bias for the tail lines
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------

* The reference current is the tail of the pair. The pair wells sit on tail,
* which keeps tail low enough for the unscreened reference output at 1.08 V.
.subckt rotator_bias_amplifier vdd vss pd tail inp inn out
xm1     mirror  inp     tail    tail sg13_lv_pmos w=4u    l=1u    ng=1       $ 4 um by 1 um, a few mV of offset
xm2     out     inn     tail    tail sg13_lv_pmos w=4u    l=1u    ng=1
xm3     mirror  mirror  vss     vss  sg13_lv_nmos w=4u    l=2u    ng=1       $ wide, leaves out room at the fast corner
xm4     out     mirror  vss     vss  sg13_lv_nmos w=4u    l=2u    ng=1
xcomp   out     vss     cap_cmim     w=8u    l=8u                            $ 96 fF, dominant pole, 80 degrees
xoff    out     pd      vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xofft   tail    pd      vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
.ends rotator_bias_amplifier

* ----------------------------------------------------------------------------
* Replica, mirrors and lines
* ----------------------------------------------------------------------------

.subckt rotator_bias_lines vdd vss pd gate replica setpoint nb_in nb_arr nb_out iquad

* power-down inverse
xinvn   pdb     pd      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
xinvp   pdb     pd      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* setpoint
* The setpoint sums about 0.68 of a vdd share and 0.32 of an NMOS gate
* voltage in weak inversion. The gate voltage rises at ss and -40 C, where
* vdd falls and rppd rises, so the replica current holds 0.9 of typ at slow.
xdivsw  divtop  pd      vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1       $ 0.6 kohm, 0.4% of the vdd leg
xdiv1   divtop  setpoint vss         rppd         w=0.5u  l=300u             $ 154 kohm, vdd leg
xdiv2   setpoint vss    vss          rppd         w=0.5u  l=38u              $ 19.5 kohm, 0.176 V at typ
xdiv3   vth     setpoint vss         rppd         w=0.5u  l=70u              $ 36 kohm, threshold leg
xdiv4   divtop  vth     vss          rppd         w=0.5u  l=179u             $ 92 kohm, 10 uA into xvth
xvth    vth     vth     vss     vss  sg13_lv_nmos w=10u   l=1u    ng=1       $ weak inversion, -0.9 mV/K

* replica and follower
xrrep   replica vss     vss          rppd         w=1u    l=26.6u            $ 6.9 kohm, 24.5 uA at typ
xfollow feed    gate    replica vss  sg13_lv_nmos w=20u   l=0.5u  ng=4       $ wide, gate stays 0.3 V under the pair tail
xcut    pcasc   pdb     feed    vss  sg13_lv_nmos w=8u    l=0.13u ng=2       $ stacks off xfollow, which alone leaks 0.6 uA at fast

* PMOS diode, self-biased cascode
* Units of 3 um keep xfollow 0.17 V of drain at slow. The cascodes are
* 0.3 um long to cut the stacked leakage of the lines under pd.
xpref   pmid    pgate   vdd     vdd  sg13_lv_pmos w=3u    l=0.15u ng=1 m=2   $ unit of 12.2 uA
xpcref  pgate   pcasc   pmid    vdd  sg13_lv_pmos w=3u    l=0.3u  ng=1 m=2
xrcasc  pgate   pcasc   vss          rppd         w=0.5u  l=8.5u             $ 4.4 kohm, 0.11 V at typ

* array line
xparr   marr    pgate   vdd     vdd  sg13_lv_pmos w=3u    l=0.15u ng=1 m=21
xpcarr  nb_arr  pcasc   marr    vdd  sg13_lv_pmos w=3u    l=0.3u  ng=1 m=21
xdarr   nb_arr  nb_arr  vss     vss  sg13_lv_nmos w=9.5u  l=0.5u  ng=2       $ a 4u tail at 0.36 V then carries 100 uA

* input buffer line
xpin    min     pgate   vdd     vdd  sg13_lv_pmos w=3u    l=0.15u ng=1 m=7
xpcin   nb_in   pcasc   min     vdd  sg13_lv_pmos w=3u    l=0.3u  ng=1 m=7
xdin    nb_in   nb_in   infoot  vss  sg13_lv_nmos w=3.44u l=0.5u  ng=1       $ a 4u tail above its foot switch then carries 100 uA
xdinsw  infoot  pdb     vss     vss  sg13_lv_nmos w=3.9u  l=0.13u ng=1       $ copies the buffers' foot switch, 22 uA/um

* output buffer line
* The output buffer tails are 8 um by 0.25 um, whose low vdss keeps 100 mV
* of margin at slow below pairs gated one Vgs under vdd.
xpout   mout    pgate   vdd     vdd  sg13_lv_pmos w=3u    l=0.15u ng=1 m=7
xpcout  nb_out  pcasc   mout    vdd  sg13_lv_pmos w=3u    l=0.3u  ng=1 m=7
xdout   nb_out  nb_out  outfoot vss  sg13_lv_nmos w=6.9u  l=0.25u ng=1       $ an 8u by 0.25u tail above its foot switch then carries 100 uA
xdoutsw outfoot pdb     vss     vss  sg13_lv_nmos w=3.4u  l=0.13u ng=1       $ copies the buffer's foot switches, 25 uA/um

* quadrature generator line
* The line leaves as a current, so the generator's own diode sets its tail
* gates and a rotator without the generator ties iquad to vdd and draws
* nothing from it.
xpquad  mquad   pgate   vdd     vdd  sg13_lv_pmos w=3u    l=0.15u ng=1 m=4   $ 49 uA at typ
xpcquad iquad   pcasc   mquad   vdd  sg13_lv_pmos w=3u    l=0.3u  ng=1 m=4

* power-down clamps
xoffp   pgate   pdb     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xoffa   nb_arr  pd      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xoffin  nb_in   pd      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xoffo   nb_out  pd      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1

* start-up kick
* The follower alone slews the 0.3 pF of pgate and pcasc in about 10 ns at
* slow. kick pulls pcasc down until nb_arr passes a threshold, and its load
* is off under pd.
xsense  kick    nb_arr  vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1       $ holds kick low once nb_arr is up
xload   kick    pd      vdd     vdd  sg13_lv_pmos w=0.15u l=2u    ng=1       $ weak, about 3 uA when running
xpark   kick    pd      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
xkick   pcasc   kick    vss     vss  sg13_lv_nmos w=0.5u  l=0.5u  ng=1       $ about 100 uA, lines within 5% in 8 to 11 ns

* estimated wire loads
cwarr   nb_arr  vss  60f   $ estimated wire load, 300 um along the array tails
cwin    nb_in   vss  30f   $ estimated wire load, 150 um to both input buffers
cwout   nb_out  vss  30f   $ estimated wire load, 150 um to the output buffer

.ends rotator_bias_lines

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.subckt rotator_bias vdd vss pd iref nb_in nb_arr nb_out iquad
xamp    vdd     vss     pd      iref    setpoint replica gate  rotator_bias_amplifier
xlines  vdd     vss     pd      gate    replica setpoint nb_in nb_arr nb_out iquad  rotator_bias_lines
.ends rotator_bias
