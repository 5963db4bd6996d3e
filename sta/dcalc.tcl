# ----------------------------------------------------------------------------
# dcalc.tcl  OpenSTA delay calculation of one cell at chosen points
# ----------------------------------------------------------------------------
# Python fills this file with string.Template, so Tcl's own variables are
# written $$name.
read_liberty {$liberty}
read_verilog {$netlist}
link_design $design

# Units
# report_dcalc prints its tables in the Liberty's units whatever the command
# units are, so the command units are set to the same.
set_cmd_units -time $time_unit -capacitance $capacitance_unit

# Points: number, related input, output, input slew, load on the output
foreach {number pin output slew load} {
$points
} {
    set_input_transition $$slew [get_ports $$pin]
    set_load $$load [get_ports $$output]
    puts "$marker $$number"
    report_dcalc -from $instance/$$pin -to $instance/$$output -max -digits $digits
}
puts "$end"
