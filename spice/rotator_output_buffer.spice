* ----------------------------------------------------------------------------
* rotator_output_buffer.spice  AC-coupled pre-amplifier and limiting CML stage
* ----------------------------------------------------------------------------

.subckt rotator_output_buffer vdd vss pd inp inn outp outn nb_out trim_p trim_n

* ----------------------------------------------------------------------------
* Gate bias replica
* ----------------------------------------------------------------------------
* Both couplings return to gbias, one Vgs above a replica source that sits
* near 0.4 V at typ and fast. At slow the target lies above vdd, so xmrm runs
* in triode and gbias stays within about 80 mV of vdd. The long wide PMOS
* keeps that drop low, because a minimum-length mirror loses half its current
* to DIBL there. In power-down gbias is held at vdd with its branch open, so
* after release it only falls to its level and the couplings start charged.
xmrt   rtail nb_out vss   vss  sg13_lv_nmos w=4u   l=0.25u m=1    $ half a tail unit, 50 uA that follows the loads
xmrs   pg    pdb   rtail  vss  sg13_lv_nmos w=4u   l=0.13u ng=1   $ opens the replica in power-down
xmrd   pg    pg    vdd    vdd  sg13_lv_pmos w=48u  l=0.5u  ng=8   $ long for matching, wide for a small drop at slow
xmrm   gbias pg    vdd    vdd  sg13_lv_pmos w=48u  l=0.5u  ng=8 m=2 $ twice xmrd, halves the triode drop at slow
xmrc   gbias pg    vdd    vdd  sg13_lv_pmos w=10.4u l=0.5u ng=2   $ 10 uA, half what the duty loop's sink draws through gbias
xmrp   pg    pdb   vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        $ turns the mirror off in power-down
xmrr   gbias gbias rsrc   vss  sg13_lv_nmos w=3.4u l=0.13u ng=1   $ pair current density at 100 uA
xrr    rsrc  rfoot vss    rppd w=0.5u l=8u                        $ 4.4 kohm, source near 0.4 V at typ and fast
xmrf   rfoot pdb   vss   vss  sg13_lv_nmos w=4u   l=0.13u ng=1   $ opens the branch while gbias is held at vdd
xmru   gbias pdb   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u        $ holds gbias at vdd in power-down
xcg    gbias vss   cap_cmim w=11.5u l=11.5u                       $ 0.2 pF, holds gbias against coupled steps

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------
* The capacitors block the code-dependent DC of the summing node. Bottom
* plates face the driving side, so their parasitic stays off the gates.
xccp   gp    inp   cap_cmim w=17u l=17u                           $ 435 fF, six times the pre-amplifier input
xccn   gn    inn   cap_cmim w=17u l=17u                           $ matched to xccp
xrbp   gbias gp    vss  rppd w=0.5u l=0.5u                        $ 0.35 kohm, 0.15 ns, a code step settles within 0.8 ns
xrbn   gbias gn    vss  rppd w=0.5u l=0.5u                        $ matched to xrbp

* ----------------------------------------------------------------------------
* Pre-amplifier
* ----------------------------------------------------------------------------
xrpp   vdd   pap   vss  rppd w=2u l=4.6u                          $ 630 ohm, the node is mostly capacitive at 5 GHz
xrpn   vdd   pan   vss  rppd w=2u l=4.6u                          $ matched to xrpp
xm1    pan   gp    psrc  vss  sg13_lv_nmos w=24u  l=0.13u ng=8    $ denser than 36 um, less load on the summing node
xm2    pap   gn    psrc  vss  sg13_lv_nmos w=24u  l=0.13u ng=8    $ matched to xm1
xmtp   psrc  nb_out pfoot vss  sg13_lv_nmos w=8u   l=0.25u m=12    $ 12 tail units, 1.2 mA, vdss 0.13 V at slow
xmpdp  pfoot pdb   vss   vss  sg13_lv_nmos w=48u  l=0.13u ng=12   $ below the tail, about 15 mV at 1.2 mA

* Negative resistance across the pre-amplifier loads. The gates take the
* coupled signal from hp/hn, so the pair sees no DC loop and cannot latch.
xx1    pap   hn    xsrc  vss  sg13_lv_nmos w=6u   l=0.13u ng=2    $ gm times load below 0.8 at slow
xx2    pan   hp    xsrc  vss  sg13_lv_nmos w=6u   l=0.13u ng=2    $ matched to xx1
xmtx   xsrc  nb_out xfoot vss  sg13_lv_nmos w=8u   l=0.25u m=3     $ 3 tail units, 0.3 mA
xmpdx  xfoot pdb   vss   vss  sg13_lv_nmos w=12u  l=0.13u ng=2    $ below the tail, about 15 mV at 0.3 mA

* ----------------------------------------------------------------------------
* Interstage coupling
* ----------------------------------------------------------------------------
* The bias resistors load pap/pan through the capacitors. A larger one
* gains swing, but two couplings in cascade turn a code's DC step into a
* doublet that is still 10 to 20% of the step 0.8 ns later at 0.25 ns.
xcop   hp    pap   cap_cmim w=13u l=13u                           $ 255 fF, about six times the output pair input
xcon   hn    pan   cap_cmim w=13u l=13u                           $ matched to xcop
xrop   trim_p hp   vss  rppd w=0.5u l=0.95u                       $ 0.6 kohm, 0.15 ns with xcop, as xrbp
xron   trim_n hn   vss  rppd w=0.5u l=0.95u                       $ matched to xrop

* The output stage's input DC is trimmed by a differential current drawn
* from trim_p and trim_n, 10 uA a side when balanced. xrcp and xrcn return
* most of it from vdd, so the trim nodes sit within 10 mV of gbias and the
* output tail keeps 100 mV at slow.
xrcp   vdd   trim_p vss rppd w=0.5u l=25u                          $ 13 kohm
xrcn   vdd   trim_n vss rppd w=0.5u l=25u                          $ matched to xrcp
xrtp   gbias trim_p vss rppd w=0.5u l=9.2u                        $ 5 kohm, about 35 mV of trim range with xrcp
xrtn   gbias trim_n vss rppd w=0.5u l=9.2u                        $ matched to xrtp

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
xrlp   vdd   outp  vss  rppd w=2u l=5.6u                          $ 760 ohm, pair 35 mV above vdss at fast
xrln   vdd   outn  vss  rppd w=2u l=5.6u                          $ matched to xrlp
xm3    outn  hp    osrc  vss  sg13_lv_nmos w=20u  l=0.13u ng=10   $ less input load on the pre-amplifier
xm4    outp  hn    osrc  vss  sg13_lv_nmos w=20u  l=0.13u ng=10   $ matched to xm3
xmto   osrc  nb_out ofoot vss  sg13_lv_nmos w=8u   l=0.25u m=13    $ 13 tail units, 1.3 mA
xmpdo  ofoot pdb   vss   vss  sg13_lv_nmos w=52u  l=0.13u ng=13   $ below the tail, about 15 mV at 1.3 mA

* ----------------------------------------------------------------------------
* Power-down inverter
* ----------------------------------------------------------------------------
xmpi   pdb   pd    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u
xmni   pdb   pd    vss   vss  sg13_lv_nmos w=0.3u l=0.13u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cwip   inp   vss   10f    $ bottom plate of xccp and 20 um from the summing node
cwin   inn   vss   10f    $ bottom plate of xccn and 20 um from the summing node
cwgp   gp    vss   3f     $ 15 um to the pre-amplifier gates
cwgn   gn    vss   3f     $ 15 um to the pre-amplifier gates
cwap   pap   vss   10f    $ bottom plate of xcop and 15 um between the stages
cwan   pan   vss   10f    $ bottom plate of xcon and 15 um between the stages
cwhp   hp    vss   3f     $ 15 um to the output gates
cwhn   hn    vss   3f     $ 15 um to the output gates
cwp    outp  vss   10f    $ 40 um to the pins
cwn    outn  vss   10f    $ 40 um to the pins
cwb    gbias vss   8f     $ 40 um to the four bias resistors

.ends rotator_output_buffer
