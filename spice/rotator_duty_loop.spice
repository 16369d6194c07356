* ----------------------------------------------------------------------------
* rotator_duty_loop.spice  output duty-cycle correction loop
* ----------------------------------------------------------------------------

.subckt rotator_duty_loop vdd vss pd out_p out_n trim_p trim_n nb_out

* ----------------------------------------------------------------------------
* Sense filter
* ----------------------------------------------------------------------------
* The pair gates are the filter capacitance, so the pole sits near 60 MHz
* at typ. Smaller resistors would load the output at 5 GHz.
xrsp   out_p sp    vss  rppd w=0.5u l=23u                         $ 12 kohm, costs about 4% of the output swing
xrsn   out_n sn    vss  rppd w=0.5u l=23u                         $ matched to xrsp

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
* Plain resistor loads, because a PMOS load line with the gate area that its
* offset needs takes over 100 ns to come up after power-down.
xm1    ap    sp    atail vss  sg13_lv_nmos w=32u  l=1.5u ng=4     $ 48 um2, 0.8 mV sigma, near weak inversion
xm2    an    sn    atail vss  sg13_lv_nmos w=32u  l=1.5u ng=4     $ matched to xm1
xrlp   vdd   ap    vss  rppd w=1u   l=154u                        $ 40 kohm, 0.4 V at 10 uA
xrln   vdd   an    vss  rppd w=1u   l=154u                        $ matched to xrlp
xmta   atail nb_out afoot vss sg13_lv_nmos w=1.6u l=0.25u         $ a fifth of a tail unit, 20 uA
xmpda  afoot pdb   vss   vss  sg13_lv_nmos w=1u   l=0.13u

* dominant pole and zero
xcc    ap    cz    cap_cmim w=20u l=20u                           $ 0.6 pF, unity gain 23 to 37 MHz
xrz    cz    an    vss  rppd w=0.5u l=11u                         $ 6 kohm, zero near 45 MHz
xcf    ap    an    cap_cmim w=13u l=13u                           $ 0.25 pF, pole near 110 MHz against clock ripple

* ----------------------------------------------------------------------------
* Trim sink
* ----------------------------------------------------------------------------
xm3    trim_n ap   stail vss  sg13_lv_nmos w=32u  l=1u  ng=4     $ wide for gm near weak inversion, 0.15 mV referred to the input
xm4    trim_p an   stail vss  sg13_lv_nmos w=32u  l=1u  ng=4     $ matched to xm3
xmts   stail nb_out sfoot vss sg13_lv_nmos w=1.6u l=0.25u         $ a fifth of a tail unit, 20 uA
xmpds  sfoot pdb   vss   vss  sg13_lv_nmos w=1u   l=0.13u

* The trim nodes are held at AC ground for code steps by this capacitor.
* Without it the output stage's coupling returns through 5 kohm and a code
* step settles in about 1.6 ns in place of 0.15 ns.
xct    trim_p trim_n cap_cmim w=13u l=13u                         $ 0.25 pF

* ----------------------------------------------------------------------------
* Power-down inverter
* ----------------------------------------------------------------------------
xmpi   pdb   pd    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u
xmni   pdb   pd    vss   vss  sg13_lv_nmos w=0.3u l=0.13u

.ends rotator_duty_loop
