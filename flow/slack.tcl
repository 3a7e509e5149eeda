# Sequencer worst slack at one corner

# Read the routed block and the corner's cells
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)

# Read the SPEF ahead of the SDC, so that the port budgets are placed with the
# routed delays, and again after it, because the SDC's loads are timed right
# only once the SPEF has been read after them.
read_spef $::env(FLOW_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Count outputs that drive no load
# OpenSTA names the net of an unconnected pin NULL.
set unloaded 0
foreach pin [get_pins -hierarchical -filter "direction == output" *] {
    set net [get_nets -quiet -of_objects $pin]
    if {$net ni {"" NULL}} {
        set loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
        incr loads [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]
        if {$loads > 0} continue
    }
    incr unloaded
}
puts "unloaded outputs $unloaded"
report_parasitic_annotation

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths
puts "corner $::env(FLOW_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock -digits 4
report_checks -path_delay min -format full_clock -digits 4
