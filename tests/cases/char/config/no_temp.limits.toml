kind = "cells"

[[corner]]
name = "tt"
process = "tt"
res = "typ"
cap = "typ"
hbt = "typ"
vdd = 2.5
temp = 27

[[corner]]
name = "ss"
process = "ss"
res = "wcs"
cap = "wcs"
hbt = "wcs"
vdd = 2.375
