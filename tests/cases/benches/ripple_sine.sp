* requal_bias stand-in whose VBN is a 100 MHz sine of {amp} about {vbn}
* A sine has no slope at its extremes, so the replica's gate-drain capacitance
* adds no current there. It holds the nodes that the bench's nodesets name.
.subckt requal_bias VBN VCC VEE
Vvbn NB VEE sin({vbn} {amp} 100meg)
Rvbn NB VBN 1
R1 VCC PG 10k
R2 PG A 10k
R3 A B 10k
R4 B D1 10k
R5 D1 T 10k
R6 T VEE 10k
.ends
