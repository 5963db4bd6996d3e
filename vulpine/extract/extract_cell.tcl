# ----------------------------------------------------------------------------
# extract_cell.tcl  one kit cell, capacitance only, kit port order
# ----------------------------------------------------------------------------
set gds   $env(VULPINE_GDS)
set spice $env(VULPINE_SPICE)
set cell  $env(VULPINE_CELL)
set style $env(VULPINE_STYLE)
set out   $env(VULPINE_OUT)

# Read the kit
gds readonly true
gds read $gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts stderr "vulpine: cell $cell is not in $gds"
    quit -noprompt
}

# Port order
# readspice takes the port order of the kit's SPICE netlist, so that the
# extracted subcircuit can stand in for the kit's one.
readspice $spice

# Flatten
load $cell
flatten ${cell}_flat
load ${cell}_flat

# Extract
extract style $style
extract path $out
extract no resistance
extract all

# Write SPICE
ext2spice lvs
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -p $out -o $out/$cell.spice ${cell}_flat
quit -noprompt
