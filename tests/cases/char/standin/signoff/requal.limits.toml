kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
res = "typ"
cap = "typ"
hbt = "typ"
vdd = 2.5
temp = 27
