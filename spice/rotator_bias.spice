* ----------------------------------------------------------------------------
* rotator_bias.spice  cascoded mirrors to the tail bias lines
* ----------------------------------------------------------------------------

.subckt rotator_bias vdd vss pd iref nb_in nb_arr nb_out

* ----------------------------------------------------------------------------
* Power-down inverse
* ----------------------------------------------------------------------------

xinvn   pdb     pd      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
xinvp   pdb     pd      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Reference sink, self-biased cascode
* ----------------------------------------------------------------------------

* The cascodes hold both bottom devices at the same low drain voltage,
* because pcasc leaves xfeed only about 0.25 V at slow.
xrsink  iref    ngate   vss          rppd         w=0.5u  l=11u              $ about 6 kohm, 0.15 V at 25 uA
xsinkc  ngate   iref    nsink   vss  sg13_lv_nmos w=4u    l=0.5u  ng=1       $ small, so the reference slews iref fast
xsink   nsink   ngate   vss     vss  sg13_lv_nmos w=4u    l=0.5u  ng=1
xfeedc  feed    iref    nfeed   vss  sg13_lv_nmos w=4u    l=0.5u  ng=1
xfeed   nfeed   ngate   vss     vss  sg13_lv_nmos w=4u    l=0.5u  ng=1       $ 1:1, 25 uA into the PMOS diode

* ----------------------------------------------------------------------------
* PMOS diode, self-biased cascode
* ----------------------------------------------------------------------------

* The drop across rcasc sets the cascode gate one saturation voltage below
* pgate. Short PMOS keep the gate lines small, so the reference current
* slews them within a few ns after power-down.
xpref   pmid    pgate   vdd     vdd  sg13_lv_pmos w=0.8u  l=0.15u ng=1 m=2   $ unit of 12.5 uA
xpcref  pgate   pcasc   pmid    vdd  sg13_lv_pmos w=0.8u  l=0.15u ng=1 m=2
xrcasc  pgate   pcasc   vss          rppd         w=0.5u  l=13u              $ about 7 kohm, 0.18 V at 25 uA

* ----------------------------------------------------------------------------
* Array line
* ----------------------------------------------------------------------------

* 21 units keep 150 uA or more at slow, where the reference drops to 0.62
xparr   marr    pgate   vdd     vdd  sg13_lv_pmos w=0.8u  l=0.15u ng=1 m=21
xpcarr  nb_arr  pcasc   marr    vdd  sg13_lv_pmos w=0.8u  l=0.15u ng=1 m=21
xdarr   nb_arr  nb_arr  vss     vss  sg13_lv_nmos w=8.7u  l=0.5u  ng=2       $ a 4u tail at 0.35 V then carries 100 uA

* ----------------------------------------------------------------------------
* Input buffer line
* ----------------------------------------------------------------------------

* 7 units charge 0.5 pF within the slow-corner budget
xpin    min     pgate   vdd     vdd  sg13_lv_pmos w=0.8u  l=0.15u ng=1 m=7
xpcin   nb_in   pcasc   min     vdd  sg13_lv_pmos w=0.8u  l=0.15u ng=1 m=7
xdin    nb_in   nb_in   vss     vss  sg13_lv_nmos w=3.04u l=0.5u  ng=1       $ a 4u tail at 0.3 V then carries 100 uA

* ----------------------------------------------------------------------------
* Output buffer line
* ----------------------------------------------------------------------------

xpout   mout    pgate   vdd     vdd  sg13_lv_pmos w=0.8u  l=0.15u ng=1 m=7
xpcout  nb_out  pcasc   mout    vdd  sg13_lv_pmos w=0.8u  l=0.15u ng=1 m=7
xdout   nb_out  nb_out  vss     vss  sg13_lv_nmos w=3.04u l=0.5u  ng=1       $ a 4u tail at 0.3 V then carries 100 uA

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------

xoffp   pgate   pdb     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xcut    pcasc   pdb     feed    vss  sg13_lv_nmos w=2u    l=0.13u ng=1       $ stacks off xfeed, which alone leaks 0.1 uA at fast
xoffi   iref    pd      vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xoffn   ngate   pd      vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xoffa   nb_arr  pd      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xoffin  nb_in   pd      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xoffo   nb_out  pd      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cwarr   nb_arr  vss  60f   $ estimated wire load, 300 um along the array tails
cwin    nb_in   vss  30f   $ estimated wire load, 150 um to both input buffers
cwout   nb_out  vss  30f   $ estimated wire load, 150 um to the output buffer

.ends rotator_bias
