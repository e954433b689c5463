# one corner of the routed sequencer, with only that corner's Liberty loaded
set results $::env(RESULTS)
set out $::env(OUT)

read_liberty $::env(LIBERTY)
read_verilog $results/6_final.v
link_design olatap_seq
read_spef $results/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every endpoint, and each enable on its own
set paths {-group_path_count 1000 -endpoint_path_count 1 -format json}
report_checks -path_delay max {*}$paths > $out/setup.json
report_checks -path_delay min {*}$paths > $out/hold.json
report_checks -path_delay max -to [all_outputs] {*}$paths > $out/outputs.json
report_checks -path_delay max -to [all_outputs] -format full_clock -digits 4 > $out/worst_output.rpt
report_checks -path_delay min -format full_clock -digits 4 > $out/worst_hold.rpt
check_setup -verbose > $out/check_setup.rpt

# power
# in use each enable rises and falls once in eight slots and the slot counter counts, while
# the static pins, their flip-flops, mute, track, the reset synchroniser and filled stay
# put
if {$::env(SEQUENCER_CORNER) eq "typical"} {
    set_power_activity -input -activity 0
    foreach register [all_registers -cells] {
        set name [get_full_name $register]
        if {[regexp {^(charge|read)\[[0-7]\]} $name]} {
            set activity 0.25
        } elseif {[regexp {^slot\[([0-2])\]} $name -> bit]} {
            set activity [expr {1.0 / (1 << $bit)}]
        } elseif {[regexp {^(meta|held)\[[0-6]\]|^(mute|track)\M|^release_sync\[[01]\]|^filled\M} $name]} {
            set activity 0
        } else {
            error "register $name has no stated activity"
        }
        set_power_activity -activity $activity -pins [get_pins -of_objects $register -filter direction==output]
    }
    report_power -digits 6 > $out/power.rpt
}

# clock net
# the units change last, because they also apply to the SDC
set_cmd_units -capacitance fF
with_output_to_variable units { report_units }
set report [open $out/clock_net.rpt w]
puts -nonewline $report $units
close $report
report_net -digits 3 clk >> $out/clock_net.rpt
