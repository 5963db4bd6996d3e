# ----------------------------------------------------------------------------
# three_state.tcl  three-state disable edges out of path timing
# ----------------------------------------------------------------------------
# A released output drives no edge, so a disable group states zero
# transitions, and min analysis would take that zero as the bus net's slew.
# Every run that times paths or writes SDF sources this file and calls the
# procedure after link_design. It returns the number of edges disabled.
proc disable_three_state_disable {} {
    set count 0
    foreach edge [concat {*}[get_timing_edges -of_objects [get_cells -hierarchical *]]] {
        if {[$edge role] eq "tristate disable"} {
            set_disable_timing $edge
            incr count
        }
    }
    return $count
}
