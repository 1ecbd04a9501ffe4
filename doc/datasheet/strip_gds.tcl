# Writes one drawn strip as GDS for the datasheet's layout view
# Run by magic with STRIP_CELL, STRIP_GDS and LAYOUT_PATH set (see the Makefile).

foreach folder [split $env(LAYOUT_PATH) :] { addpath $folder }
load $env(STRIP_CELL)
select top cell
expand
gds write $env(STRIP_GDS)
quit -noprompt
