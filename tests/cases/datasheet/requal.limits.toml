# Test specification of datasheet.test: three corners and a limit of each kind.
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 2.375
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 2.625
temp = -40

[[spec]]
name = "bias_unit_current"
figure = "bias.unit_ua"
min = 400
max = 600
unit = "uA"
about = "current of one unit tail mirror at VDS 0.6 V"
at = {vdd = [2.375, 2.625], temp = [-40, 125]}

[[spec]]
name = "bias_vds"
figure = "bias.vds_max_v"
max = 1.32    # thin oxide
unit = "V"
at = {vdd = [2.375, 2.625], temp = [-40, 125]}

[[spec]]
name = "bias_startup"
figure = "bias_startup.settle_us"
max = 5
unit = "us"
at = {temp = [-40, 125]}

[[spec]]
name = "bias_supply"
figure = "bias.supply_ma"
max = 0.4
unit = "mA"
