# routing of the final database
read_db $::env(RESULTS)/6_final.odb

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL"} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
puts "unrouted nets: $unrouted"
puts "design is routed: [design_is_routed]"
