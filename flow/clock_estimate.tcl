# slack of the routed placement with its clock net rebuilt, from placement parasitics
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl

set block [ord::get_db_block]
set clock $::env(CLOCK)
set strong {slow {0.26 0.17} fast {0.11 0.12}}

# clock net
# CLOCK is routed (the tree as built), single (one clkbuf_16 for every flip-flop) or none (SCLK
# drives every clock pin, with the edges of clkinv_8 into 110 fF)
if {$clock ne "routed"} {
    set root [$block findNet clknet_0_clk]
    set sinks [expr {$clock eq "single" ? $root : [$block findNet clk]}]
    foreach inst [$block getInsts] {
        if {[string match *clkbuf* [[$inst getMaster] getName]] && !($clock eq "single" && [$inst getName] eq "clkbuf_0_clk")} {
            foreach pin [$inst getITerms] { $pin disconnect }
            odb::dbInst_destroy $inst
        }
    }
    foreach net [$block getNets] {
        if {[string match clknet* [$net getName]] && [$net getName] ne [$sinks getName]} {
            foreach pin [$net getITerms] { $pin disconnect; $pin connect $sinks }
            odb::dbNet_destroy $net
        }
    }
}
if {$clock eq "none"} {
    lassign [dict get $strong $::env(SEQUENCER_CORNER)] rise fall
    set_input_transition -rise $rise [get_ports clk]
    set_input_transition -fall $fall [get_ports clk]
} elseif {$clock ni {routed single}} {
    error "CLOCK must be routed, single or none"
}

set_propagated_clock [all_clocks]
estimate_parasitics -placement
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -to [all_outputs] -format full_clock -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
