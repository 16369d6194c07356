* ----------------------------------------------------------------------------
* rotator_quadrature.spice  polyphase I/Q generator with CML post-amplifiers
* ----------------------------------------------------------------------------

.subckt rotator_quadrature vdd vss pd clk_p clk_n clk_i_p clk_i_n clk_q_p clk_q_n iquad

* ----------------------------------------------------------------------------
* Polyphase filter
* ----------------------------------------------------------------------------
* Each node takes a resistor from the same phase and a capacitor from the
* phase before it, so Q comes out 90 degrees behind I. Every resistor and
* capacitor is its own instance: their mismatch is the quadrature error, and
* copies made with m would share one draw.

* stage 1, notch near 3.8 GHz at typ
xr1ip  clk_p  pp1ip  vss  rppd      w=2u     l=2.22u      $ 323 ohm, well above the 50 ohm source
xr1qn  clk_p  pp1qn  vss  rppd      w=2u     l=2.22u      $ matched to xr1ip
xr1in  clk_n  pp1in  vss  rppd      w=2u     l=2.22u      $ matched to xr1ip
xr1qp  clk_n  pp1qp  vss  rppd      w=2u     l=2.22u      $ matched to xr1ip
xc1ip  pp1ip  clk_n       cap_cmim  w=9.24u  l=9.24u      $ 130 fF, omega R C 0.96 to 1.75 over corners and band
xc1qn  pp1qn  clk_p       cap_cmim  w=9.24u  l=9.24u      $ matched to xc1ip
xc1in  pp1in  clk_p       cap_cmim  w=9.24u  l=9.24u      $ matched to xc1ip
xc1qp  pp1qp  clk_n       cap_cmim  w=9.24u  l=9.24u      $ matched to xc1ip

* stage 2, notch near 3.6 GHz at typ
xr2ip  pp1ip  pp2ip  vss  rppd      w=2u     l=3.68u      $ 512 ohm, light load on stage 1
xr2qn  pp1qn  pp2qn  vss  rppd      w=2u     l=3.68u      $ matched to xr2ip
xr2in  pp1in  pp2in  vss  rppd      w=2u     l=3.68u      $ matched to xr2ip
xr2qp  pp1qp  pp2qp  vss  rppd      w=2u     l=3.68u      $ matched to xr2ip
xc2ip  pp2ip  pp1qp       cap_cmim  w=7.58u  l=7.58u      $ 87 fF, omega R C 1.03 to 1.87
xc2qn  pp2qn  pp1ip       cap_cmim  w=7.58u  l=7.58u      $ matched to xc2ip
xc2in  pp2in  pp1qn       cap_cmim  w=7.58u  l=7.58u      $ matched to xc2ip
xc2qp  pp2qp  pp1in       cap_cmim  w=7.58u  l=7.58u      $ matched to xc2ip

* stage 3, notch near 6.3 GHz unloaded, lower with the first amplifier's gates
xr3ip  pp2ip  pp3ip  vss  rppd      w=2u     l=5.86u      $ 794 ohm, sized with 20 fF of amplifier gate load
xr3qn  pp2qn  pp3qn  vss  rppd      w=2u     l=5.86u      $ matched to xr3ip
xr3in  pp2in  pp3in  vss  rppd      w=2u     l=5.86u      $ matched to xr3ip
xr3qp  pp2qp  pp3qp  vss  rppd      w=2u     l=5.86u      $ matched to xr3ip
xc3ip  pp3ip  pp2qp       cap_cmim  w=4.57u  l=4.57u      $ 32 fF, omega R C 0.58 to 1.06 before the gate load
xc3qn  pp3qn  pp2ip       cap_cmim  w=4.57u  l=4.57u      $ matched to xc3ip
xc3in  pp3in  pp2qn       cap_cmim  w=4.57u  l=4.57u      $ matched to xc3ip
xc3qp  pp3qp  pp2in       cap_cmim  w=4.57u  l=4.57u      $ matched to xc3ip

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* The line arrives as about 49 uA, so one 4u by 0.25u unit carries 49 uA
* and every tail is a whole number of units. Units of 8u by 0.5u had the
* same saturation voltage but put 4 pF on iquad, which the line took 28 ns
* to charge at slow.
xmd    iquad  iquad  dfoot  vss  sg13_lv_nmos w=4u   l=0.25u          $ one tail unit
xmdf   dfoot  pdb    vss    vss  sg13_lv_nmos w=1.25u l=0.13u         $ copies one unit of foot switch
xmdc   iquad  pd     vss    vss  sg13_lv_nmos w=1u   l=0.13u          $ clamps the line in power-down

* start-up kick
* xkf lifts iquad to about a threshold at release, and xks turns it off
* once the line is there, well below its level in every corner.
xks    kick   iquad  vss    vss  sg13_lv_nmos w=1u   l=0.13u          $ holds kick low once iquad is up
xkl    kick   pd     vdd    vdd  sg13_lv_pmos w=0.15u l=2u            $ weak, about 3 uA when running
xkp    kick   pd     vss    vss  sg13_lv_nmos w=0.3u l=0.13u          $ parks kick in power-down
xkf    vdd    kick   iquad  vss  sg13_lv_nmos w=2u   l=0.13u          $ follower, lifts the line's 1 pF in a few ns

* The pair gates return to gbias, one pair Vgs above the drop of the
* replica current across xrr. That drop tracks the loads, so the pair
* sources sit near 0.25 V at slow and 0.45 V at fast, whatever the pairs' Vgs.
* The replica runs four units from a one-unit mirror input. The drains
* fall as the line comes up and kick every coupled gate down, and at one
* unit gbias could source only about 40 uA to recharge them: 40 ns at slow.
xmrt   pg     iquad  rtfoot vss  sg13_lv_nmos w=4u   l=0.25u          $ one unit
xmrtf  rtfoot pdb    vss    vss  sg13_lv_nmos w=1.25u l=0.13u
xmrd   pg     pg     vdd    vdd  sg13_lv_pmos w=24u  l=0.5u           $ wide, gbias needs all but 90 mV of vdd at slow
xmrm   gbias  pg     vdd    vdd  sg13_lv_pmos w=96u  l=0.5u ng=4      $ four times xmrd, 196 uA
xmrp   pg     pdb    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u          $ turns the mirror off in power-down
xmrr   gbias  gbias  rsrc   vss  sg13_lv_nmos w=7u   l=0.13u ng=2     $ stage 1 and 2 pair density at 196 uA
xrr    rsrc   rfoot  vss    rppd              w=2u   l=15.3u          $ 2 kohm, about 0.32 V at typ
xmrs   rfoot  ready  vss    vss  sg13_lv_nmos w=8u   l=0.13u          $ opens the replica while gbias is held
xmru   gbias  ready  vdd    vdd  sg13_lv_pmos w=4u   l=0.13u          $ holds gbias and the sixteen gates near vdd
xcg    gbias  vss    cap_cmim                 w=11.5u l=11.5u         $ 0.2 pF against coupled steps

* gbias hold
* ready rises once pd is low and the kick has ended. Until then xmru holds
* gbias at vdd, so the gates kicked down by the falling drains recharge from
* vdd rather than from the replica, which lands them near their level at slow.
xnrp1  stack  pd     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u          $ doubled for the series stack
xnrp2  ready  kick   stack  vdd  sg13_lv_pmos w=1u   l=0.13u          $ doubled for the series stack
xnrn1  ready  pd     vss    vss  sg13_lv_nmos w=0.3u l=0.13u          $ minimum
xnrn2  ready  kick   vss    vss  sg13_lv_nmos w=0.3u l=0.13u          $ minimum

* Output common mode, two units through xrcm. The drop follows the loads
* and sits about 0.1 V below vdd in every corner.
xrcm   vdd    cmref  vss    rppd              w=1u   l=2.83u          $ 800 ohm
xmcm   cmref  iquad  cmfoot vss  sg13_lv_nmos w=4u   l=0.25u m=2      $ two units, 98 uA
xmcmf  cmfoot pdb    vss    vss  sg13_lv_nmos w=2.5u l=0.13u
xccm   cmref  vss    cap_cmim                 w=14.1u l=14.1u         $ 0.3 pF, holds cmref for the four bias resistors

* ----------------------------------------------------------------------------
* Post-amplifiers
* ----------------------------------------------------------------------------
* Each stage gives only 1.2 to 1.9 at 5 GHz into the next stage's gates,
* about the same at any size, so the chain runs four and keeps the first
* one small: its gates are most of the filter's load. Every stage is AC
* coupled from gbias, as gates at the filter's vdd - 0.1 V left a tail
* under 0.1 V at slow. Bottom plates face the driving side.
* Keep the gate resistors several times the driving load: at 2 to 4 kohm
* they shunt the previous stage through its coupling cap and cost 1.7 dB.

* stage 1
xcg1ip g1ip   pp3ip  cap_cmim                 w=10u l=10u               $ 150 fF, ten times the pair input
xcg1in g1in   pp3in  cap_cmim                 w=10u l=10u               $ matched to xcg1ip
xcg1qp g1qp   pp3qp  cap_cmim                 w=10u l=10u               $ matched to xcg1ip
xcg1qn g1qn   pp3qn  cap_cmim                 w=10u l=10u               $ matched to xcg1ip
xrg1ip gbias  g1ip   vss    rppd              w=0.5u l=19.2u            $ 10 kohm, 1.6 ns, negligible load on the filter
xrg1in gbias  g1in   vss    rppd              w=0.5u l=19.2u            $ matched to xrg1ip
xrg1qp gbias  g1qp   vss    rppd              w=0.5u l=19.2u            $ matched to xrg1ip
xrg1qn gbias  g1qn   vss    rppd              w=0.5u l=19.2u            $ matched to xrg1ip
xrd1ip vdd    d1ip   vss    rppd              w=2u   l=18.22u           $ 2.4 kohm, 0.53 V drop as 1.2 kohm at twice the current
xrd1in vdd    d1in   vss    rppd              w=2u   l=18.22u           $ matched to xrd1ip
xrd1qp vdd    d1qp   vss    rppd              w=2u   l=18.22u           $ matched to xrd1ip
xrd1qn vdd    d1qn   vss    rppd              w=2u   l=18.22u           $ matched to xrd1ip
xm1ip  d1in   g1ip   t1i    vss  sg13_lv_nmos w=8u  l=0.13u ng=2        $ half size, halves the load on the filter
xm1in  d1ip   g1in   t1i    vss  sg13_lv_nmos w=8u  l=0.13u ng=2        $ matched to xm1ip
xm1qp  d1qn   g1qp   t1q    vss  sg13_lv_nmos w=8u  l=0.13u ng=2        $ matched to xm1ip
xm1qn  d1qp   g1qn   t1q    vss  sg13_lv_nmos w=8u  l=0.13u ng=2        $ matched to xm1ip
xmt1i  t1i    iquad  ft1i   vss  sg13_lv_nmos w=4u   l=0.25u m=9        $ 9 units, 0.44 mA
xmt1q  t1q    iquad  ft1q   vss  sg13_lv_nmos w=4u   l=0.25u m=9        $ matched to xmt1i
xmf1i  ft1i   pdb    vss    vss  sg13_lv_nmos w=11.25u l=0.13u ng=4     $ minimum length, 1.25 um a unit
xmf1q  ft1q   pdb    vss    vss  sg13_lv_nmos w=11.25u l=0.13u ng=4

* stage 2
xcg2ip g2ip   d1ip   cap_cmim                 w=12.25u l=12.25u         $ 225 fF, ten times the pair input
xcg2in g2in   d1in   cap_cmim                 w=12.25u l=12.25u         $ matched to xcg2ip
xcg2qp g2qp   d1qp   cap_cmim                 w=12.25u l=12.25u         $ matched to xcg2ip
xcg2qn g2qn   d1qn   cap_cmim                 w=12.25u l=12.25u         $ matched to xcg2ip
xrg2ip gbias  g2ip   vss    rppd              w=0.5u l=19.2u            $ 10 kohm, 2.4 ns
xrg2in gbias  g2in   vss    rppd              w=0.5u l=19.2u            $ matched to xrg2ip
xrg2qp gbias  g2qp   vss    rppd              w=0.5u l=19.2u            $ matched to xrg2ip
xrg2qn gbias  g2qn   vss    rppd              w=0.5u l=19.2u            $ matched to xrg2ip
xrd2ip vdd    d2ip   vss    rppd              w=2u   l=11.61u           $ 1.54 kohm, 0.53 V drop
xrd2in vdd    d2in   vss    rppd              w=2u   l=11.61u           $ matched to xrd2ip
xrd2qp vdd    d2qp   vss    rppd              w=2u   l=11.61u           $ matched to xrd2ip
xrd2qn vdd    d2qn   vss    rppd              w=2u   l=11.61u           $ matched to xrd2ip
xm2ip  d2in   g2ip   t2i    vss  sg13_lv_nmos w=12u  l=0.13u ng=3       $ 28 uA/um, as xmrr
xm2in  d2ip   g2in   t2i    vss  sg13_lv_nmos w=12u  l=0.13u ng=3       $ matched to xm2ip
xm2qp  d2qn   g2qp   t2q    vss  sg13_lv_nmos w=12u  l=0.13u ng=3       $ matched to xm2ip
xm2qn  d2qp   g2qn   t2q    vss  sg13_lv_nmos w=12u  l=0.13u ng=3       $ matched to xm2ip
xmt2i  t2i    iquad  ft2i   vss  sg13_lv_nmos w=4u   l=0.25u m=14       $ 14 units, 0.69 mA
xmt2q  t2q    iquad  ft2q   vss  sg13_lv_nmos w=4u   l=0.25u m=14       $ matched to xmt2i
xmf2i  ft2i   pdb    vss    vss  sg13_lv_nmos w=17.5u l=0.13u ng=7
xmf2q  ft2q   pdb    vss    vss  sg13_lv_nmos w=17.5u l=0.13u ng=7

* stage 3
xcg3ip g3ip   d2ip   cap_cmim                 w=12.25u l=12.25u         $ 225 fF
xcg3in g3in   d2in   cap_cmim                 w=12.25u l=12.25u         $ matched to xcg3ip
xcg3qp g3qp   d2qp   cap_cmim                 w=12.25u l=12.25u         $ matched to xcg3ip
xcg3qn g3qn   d2qn   cap_cmim                 w=12.25u l=12.25u         $ matched to xcg3ip
xrg3ip gbias  g3ip   vss    rppd              w=0.5u l=19.2u            $ 10 kohm, 2.4 ns
xrg3in gbias  g3in   vss    rppd              w=0.5u l=19.2u            $ matched to xrg3ip
xrg3qp gbias  g3qp   vss    rppd              w=0.5u l=19.2u            $ matched to xrg3ip
xrg3qn gbias  g3qn   vss    rppd              w=0.5u l=19.2u            $ matched to xrg3ip
xrd3ip vdd    d3ip   vss    rppd              w=2u   l=9.68u            $ 1.29 kohm, 0.44 V drop
xrd3in vdd    d3in   vss    rppd              w=2u   l=9.68u            $ matched to xrd3ip
xrd3qp vdd    d3qp   vss    rppd              w=2u   l=9.68u            $ matched to xrd3ip
xrd3qn vdd    d3qn   vss    rppd              w=2u   l=9.68u            $ matched to xrd3ip
xm3ip  d3in   g3ip   t3i    vss  sg13_lv_nmos w=12u  l=0.13u ng=3       $ as stage 2
xm3in  d3ip   g3in   t3i    vss  sg13_lv_nmos w=12u  l=0.13u ng=3       $ matched to xm3ip
xm3qp  d3qn   g3qp   t3q    vss  sg13_lv_nmos w=12u  l=0.13u ng=3       $ matched to xm3ip
xm3qn  d3qp   g3qn   t3q    vss  sg13_lv_nmos w=12u  l=0.13u ng=3       $ matched to xm3ip
xmt3i  t3i    iquad  ft3i   vss  sg13_lv_nmos w=4u   l=0.25u m=14       $ 14 units, 0.69 mA
xmt3q  t3q    iquad  ft3q   vss  sg13_lv_nmos w=4u   l=0.25u m=14       $ matched to xmt3i
xmf3i  ft3i   pdb    vss    vss  sg13_lv_nmos w=17.5u l=0.13u ng=7
xmf3q  ft3q   pdb    vss    vss  sg13_lv_nmos w=17.5u l=0.13u ng=7

* stage 4
xcg4ip g4ip   d3ip   cap_cmim                 w=20u l=20u               $ 600 fF, thirteen times the pair input
xcg4in g4in   d3in   cap_cmim                 w=20u l=20u               $ matched to xcg4ip
xcg4qp g4qp   d3qp   cap_cmim                 w=20u l=20u               $ matched to xcg4ip
xcg4qn g4qn   d3qn   cap_cmim                 w=20u l=20u               $ matched to xcg4ip
xrg4ip gbias  g4ip   vss    rppd              w=0.5u l=11.52u           $ 6 kohm, 3.8 ns
xrg4in gbias  g4in   vss    rppd              w=0.5u l=11.52u           $ matched to xrg4ip
xrg4qp gbias  g4qp   vss    rppd              w=0.5u l=11.52u           $ matched to xrg4ip
xrg4qn gbias  g4qn   vss    rppd              w=0.5u l=11.52u           $ matched to xrg4ip
xrd4ip vdd    d4ip   vss    rppd              w=2u   l=4.76u            $ 650 ohm, 0.32 V drop, rotator gates through xco
xrd4in vdd    d4in   vss    rppd              w=2u   l=4.76u            $ matched to xrd4ip
xrd4qp vdd    d4qp   vss    rppd              w=2u   l=4.76u            $ matched to xrd4ip
xrd4qn vdd    d4qn   vss    rppd              w=2u   l=4.76u            $ matched to xrd4ip
xm4ip  d4in   g4ip   t4i    vss  sg13_lv_nmos w=24u  l=0.13u ng=6       $ gm near 5 mS, 20 uA/um
xm4in  d4ip   g4in   t4i    vss  sg13_lv_nmos w=24u  l=0.13u ng=6       $ matched to xm4ip
xm4qp  d4qn   g4qp   t4q    vss  sg13_lv_nmos w=24u  l=0.13u ng=6       $ matched to xm4ip
xm4qn  d4qp   g4qn   t4q    vss  sg13_lv_nmos w=24u  l=0.13u ng=6       $ matched to xm4ip
xmt4i  t4i    iquad  ft4i   vss  sg13_lv_nmos w=4u   l=0.25u m=20       $ 20 units, 0.98 mA
xmt4q  t4q    iquad  ft4q   vss  sg13_lv_nmos w=4u   l=0.25u m=20       $ matched to xmt4i
xmf4i  ft4i   pdb    vss    vss  sg13_lv_nmos w=25u l=0.13u ng=10
xmf4q  ft4q   pdb    vss    vss  sg13_lv_nmos w=25u l=0.13u ng=10

* ----------------------------------------------------------------------------
* Output coupling
* ----------------------------------------------------------------------------
* The couplings also drop each stage's offset, which at the rotator's
* zero crossings would be a few degrees of rising and falling error.
xcoip  clk_i_p d4ip   cap_cmim                 w=25.82u l=25.82u        $ 1 pF, 13 times the 72 fF of rotator gate and wire
xcoin  clk_i_n d4in   cap_cmim                 w=25.82u l=25.82u        $ matched to xcoip
xcoqp  clk_q_p d4qp   cap_cmim                 w=25.82u l=25.82u        $ matched to xcoip
xcoqn  clk_q_n d4qn   cap_cmim                 w=25.82u l=25.82u        $ matched to xcoip
xroip  cmref  clk_i_p vss    rppd              w=0.5u l=3.62u           $ 2 kohm, 2.2 ns, six times the gate reactance
xroin  cmref  clk_i_n vss    rppd              w=0.5u l=3.62u           $ matched to xroip
xroqp  cmref  clk_q_p vss    rppd              w=0.5u l=3.62u           $ matched to xroip
xroqn  cmref  clk_q_n vss    rppd              w=0.5u l=3.62u           $ matched to xroip

* ----------------------------------------------------------------------------
* Power-down inverter
* ----------------------------------------------------------------------------
xmpi   pdb    pd     vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u          $ minimum
xmni   pdb    pd     vss    vss  sg13_lv_nmos w=0.3u l=0.13u          $ minimum

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cw1ip  pp1ip  vss  4f     $ estimated wire load, 15 um within the filter
cw1in  pp1in  vss  4f     $ estimated wire load, 15 um within the filter
cw1qp  pp1qp  vss  4f     $ estimated wire load, 15 um within the filter
cw1qn  pp1qn  vss  4f     $ estimated wire load, 15 um within the filter
cw2ip  pp2ip  vss  4f     $ estimated wire load, 15 um within the filter
cw2in  pp2in  vss  4f     $ estimated wire load, 15 um within the filter
cw2qp  pp2qp  vss  4f     $ estimated wire load, 15 um within the filter
cw2qn  pp2qn  vss  4f     $ estimated wire load, 15 um within the filter
cw3ip  pp3ip  vss  5f     $ estimated wire load, 15 um and the bottom plate of xcg1ip
cw3in  pp3in  vss  5f     $ estimated wire load, 15 um and the bottom plate of xcg1in
cw3qp  pp3qp  vss  5f     $ estimated wire load, 15 um and the bottom plate of xcg1qp
cw3qn  pp3qn  vss  5f     $ estimated wire load, 15 um and the bottom plate of xcg1qn
cwd1ip d1ip   vss  4f     $ estimated wire load, 10 um and the bottom plate of xcg2ip
cwd1in d1in   vss  4f     $ estimated wire load, 10 um and the bottom plate of xcg2in
cwd1qp d1qp   vss  4f     $ estimated wire load, 10 um and the bottom plate of xcg2qp
cwd1qn d1qn   vss  4f     $ estimated wire load, 10 um and the bottom plate of xcg2qn
cwd2ip d2ip   vss  5f     $ estimated wire load, 10 um and the bottom plate of xcg3ip
cwd2in d2in   vss  5f     $ estimated wire load, 10 um and the bottom plate of xcg3in
cwd2qp d2qp   vss  5f     $ estimated wire load, 10 um and the bottom plate of xcg3qp
cwd2qn d2qn   vss  5f     $ estimated wire load, 10 um and the bottom plate of xcg3qn
cwd3ip d3ip   vss  8f     $ estimated wire load, 10 um and the bottom plate of xcg4ip
cwd3in d3in   vss  8f     $ estimated wire load, 10 um and the bottom plate of xcg4in
cwd3qp d3qp   vss  8f     $ estimated wire load, 10 um and the bottom plate of xcg4qp
cwd3qn d3qn   vss  8f     $ estimated wire load, 10 um and the bottom plate of xcg4qn
cwd4ip d4ip   vss  12f    $ estimated wire load, 10 um and the bottom plate of xcoip
cwd4in d4in   vss  12f    $ estimated wire load, 10 um and the bottom plate of xcoin
cwd4qp d4qp   vss  12f    $ estimated wire load, 10 um and the bottom plate of xcoqp
cwd4qn d4qn   vss  12f    $ estimated wire load, 10 um and the bottom plate of xcoqn
cwip   clk_i_p vss 15f    $ estimated wire load, 60 um run to the I input buffer
cwin   clk_i_n vss 15f    $ estimated wire load, 60 um run to the I input buffer
cwqp   clk_q_p vss 15f    $ estimated wire load, 60 um run to the Q input buffer
cwqn   clk_q_n vss 15f    $ estimated wire load, 60 um run to the Q input buffer
cwg    gbias  vss  10f    $ estimated wire load, 50 um to the sixteen gate bias resistors
cwr    ready  vss  3f     $ estimated wire load, 20 um to xmru and xmrs

.ends rotator_quadrature
