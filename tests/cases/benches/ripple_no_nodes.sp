* requal_bias stand-in without the nodes that the bench's nodesets name
.subckt requal_bias VBN VCC VEE
Vvbn NB VEE pulse(0.488 0.492 0 50p 50p 0.95n 2n)
Rvbn NB VBN 1
.ends
