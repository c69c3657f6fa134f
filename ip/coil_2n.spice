* coil_2n
.subckt coil_2n p n
* Rs sets Q = 10 at 2.4 GHz, so Rp is 315 ohm at 2.44 GHz
lcoil p mid 2n
rloss mid n 3.02
* capacitance to substrate, 0.02 pF differential
csubp p 0 40f
csubn n 0 40f
.ends coil_2n
