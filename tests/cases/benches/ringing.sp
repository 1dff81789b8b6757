* requal_bias stand-in whose VBN rings and settles to {vbn}
* VBN enters the 1% band for the last time at 2.2 + 0.4 * 0.5 / 1.5 = 2.3333 us. From
* 15 us it can step out again by the fraction {bump} for 100 ns, with 100 ns edges.
.subckt requal_bias VBN VCC VEE
Vvbn NB VEE pwl(0 0 1u {1.10*vbn} 1.4u {0.94*vbn} 1.8u {1.04*vbn} 2.2u {0.985*vbn}
+ 2.6u {vbn} 15u {vbn} 15.1u {(1+bump)*vbn} 15.2u {(1+bump)*vbn} 15.3u {vbn})
Rvbn NB VBN 1
Isupply VCC VEE 0.2m
.ends
