# Merges the cells' GDS under the routed DEF of requal_clkgen

set design requal_clkgen
set output build/block
set cells {requal_bias requal_buf_2 requal_dlat_2 requal_div2_2 requal_fill_1 requal_fill_8}

# cells as drawn
# Read-only cells are copied byte for byte from their GDS, so the block
# holds each cell exactly as the cell checks saw it. The cells share their
# device subcells, which are kept from the first file that holds them.
gds readonly true
gds rescale false
gds noduplicates true
foreach cell $cells {
    gds read build/gds/$cell.gds
}

# routed block
lef read $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
def read $output/$design.def
load $design

gds write $output/$design.gds
quit -noprompt
