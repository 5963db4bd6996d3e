# ----------------------------------------------------------------------------
# arcs.tcl  OpenSTA timing edges of each mapped instance
# ----------------------------------------------------------------------------
# Python fills this file with string.Template, so Tcl's own variables are
# written $$name.
read_liberty {$liberty}
read_verilog {$netlist}
link_design $top

# Edges from each input pin to each output pin
# get_timing_edges can return a nested list, so it is flattened first.
foreach instance [get_cells *] {
    set name [get_full_name $$instance]
    puts "$instance_line $$name [get_property $$instance ref_name]"
    set inputs  {}
    set outputs {}
    foreach pin [get_pins -of_objects $$instance] {
        switch [get_property $$pin direction] {
            input             { lappend inputs $$pin }
            output - tristate { lappend outputs $$pin }
        }
    }
    foreach input $$inputs {
        set from [get_property $$input lib_pin_name]
        puts "$input_line $$name $$from"
        foreach output $$outputs {
            set edges [concat {*}[get_timing_edges -from $$input -to $$output]]
            puts "$arcs_line $$name $$from [get_property $$output lib_pin_name] [llength $$edges]"
        }
    }
}
puts "$end"
