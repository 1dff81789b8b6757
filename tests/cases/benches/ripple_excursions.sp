* requal_bias stand-in whose VBN sits at {vbn} with excursions of {e1} to {e5}
* Each excursion ramps over 0.9 ns to its peak at 42, 44, 46, 48 or 50 ns and
* back. Two larger ones at 20 ns and 30 ns come before the bench's window.
.subckt requal_bias VBN VCC VEE
Vvbn NB VEE pwl(0 {vbn} 19.1n {vbn} 20n {vbn - 0.02} 20.9n {vbn}
+ 29.1n {vbn} 30n {vbn + 0.015} 30.9n {vbn}
+ 41.1n {vbn} 42n {vbn + e1} 42.9n {vbn}
+ 43.1n {vbn} 44n {vbn + e2} 44.9n {vbn}
+ 45.1n {vbn} 46n {vbn + e3} 46.9n {vbn}
+ 47.1n {vbn} 48n {vbn + e4} 48.9n {vbn}
+ 49.1n {vbn} 50n {vbn + e5} 50.9n {vbn})
Rvbn NB VBN 1
R1 VCC PG 10k
R2 PG A 10k
R3 A B 10k
R4 B D1 10k
R5 D1 T 10k
R6 T VEE 10k
.ends
