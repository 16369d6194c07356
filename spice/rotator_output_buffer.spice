* ----------------------------------------------------------------------------
* rotator_output_buffer.spice  limiting CML stage into 50 fF
* ----------------------------------------------------------------------------

.subckt rotator_output_buffer vdd vss pd inp inn outp outn nb_out

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
xrlp   vdd   outp  vss  rppd w=2u l=1.3u   $ 205 ohm, 0.4 V swing, 50 fF pole near 12 GHz
xrln   vdd   outn  vss  rppd w=2u l=1.3u   $ matched to xrlp

* ----------------------------------------------------------------------------
* Pair, tail and power-down switch
* ----------------------------------------------------------------------------
xm1    outn  inp   src   vss  sg13_lv_nmos w=16u l=0.13u ng=8   $ limits from 0.1 V peak at the summing node
xm2    outp  inn   src   vss  sg13_lv_nmos w=16u l=0.13u ng=8   $ matched to xm1
xmpd   src   pdb   tail  vss  sg13_lv_nmos w=20u l=0.13u ng=4   $ minimum length, 30 mV at 2 mA
xmtail tail  nb_out vss  vss  sg13_lv_nmos w=4u  l=0.5u  m=20   $ 20 array tail units, 2.0 mA

* ----------------------------------------------------------------------------
* Power-down inverter
* ----------------------------------------------------------------------------
xmpi   pdb   pd    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u   $ minimum, drives one gate
xmni   pdb   pd    vss   vss  sg13_lv_nmos w=0.3u l=0.13u   $ minimum

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cwp    outp  vss   10f    $ estimated wire load, 40 um to the pins
cwn    outn  vss   10f    $ estimated wire load, 40 um to the pins

.ends rotator_output_buffer
