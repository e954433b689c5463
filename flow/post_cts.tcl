# clock tree removal
# TritonCTS always builds a tree, so its buffers come out again here and the clk port drives every
# clock pin. the clock drivers' SCLK inverter is sized for that load.
proc clock_buffers {net} {
    set buffers {}
    foreach pin [get_pins -quiet -of_objects $net -filter direction==input] {
        set inst [get_cells -of_objects $pin]
        if {![get_property [get_lib_cells -of_objects $inst] is_buffer]} {
            continue
        }
        lappend buffers $inst
        set output [get_pins -of_objects $inst -filter direction==output]
        lappend buffers {*}[clock_buffers [get_nets -of_objects $output]]
    }
    return $buffers
}

set clock_net [get_nets clk]
set buffers [clock_buffers $clock_net]
if {$buffers ne ""} {
    remove_buffers {*}$buffers
}
foreach pin [get_pins -of_objects $clock_net] {
    if {![get_property $pin is_register_clock]} {
        error "clock net still reaches [get_full_name $pin]"
    }
}

# legalisation and repair
detailed_placement
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
