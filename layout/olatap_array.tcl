# device sizes in um, as in spice/olatap_array.spice
set cap_w 22.2
set cap_l 22.2
set gate_l 0.15
set charge_nw 12
set charge_pw 4
set read_nw 3
set read_pw 1
set keeper_nw 1
set reset_nw 8
set reset_pw 3

if {[info exists env(OLATAP_ARRAY_GDS)]} {
    set gds_out $env(OLATAP_ARRAY_GDS)
} else {
    set gds_out olatap_array.gds
}

# floorplan in um
set column_gap 2.6
set strip_height 8.8
set strip_rows {1.6 2.9 4.2 5.5 6.8}
set tap_band {0.3 0.8}
set b1_approach 8.0
set n_end 1.0
set np_gap 0.75
set track_space 0.3
set bus_space 2.0
set channel_margin 0.6
set cross_pitch 1.6
set cross_margin 1.4
set track_overhang 0.5
set pin_margin 3.0

# the cells are written to the working folder, which must start empty
if {[llength [glob -nocomplain olatap_array*.mag]] > 0} {
    error "run in an empty folder: cells from an earlier run would be loaded"
}

snap internal
drc off

proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc paint_box {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

# vias are painted after all metal, so that no later paint covers a cut
set pending_vias {}
array set via_cut {via1 0.26 via2 0.28 via3 0.32}
array set via_pads {
    via1 {metal1 0.32 metal2 0.32}
    via2 {metal2 0.40 metal3 0.50}
    via3 {metal3 0.50 metal4 0.50}
}

proc via {kind x y} {
    global pending_vias via_pads
    foreach {layer size} $via_pads($kind) {
        set half [expr {$size / 2.0}]
        paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    lappend pending_vias [list $kind $x $y]
}

proc stack {x y from to} {
    set kinds {via1 via2 via3}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $kinds [expr {$level - 1}]] $x $y
    }
}

proc paint_vias {} {
    global pending_vias via_cut
    foreach entry $pending_vias {
        lassign $entry kind x y
        set half [expr {$via_cut($kind) / 2.0}]
        paint_box $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# local frame of a switch strip: u along the row from the cap centre,
# v from the channel edge towards the cap
set frame {0 0 1 1}

proc fx {u} {
    lassign $::frame ox oy sx sy
    return [expr {$ox + $sx * $u}]
}

proc fy {v} {
    lassign $::frame ox oy sx sy
    return [expr {$oy + $sy * $v}]
}

proc local_box {layer u0 v0 u1 v1} {
    paint_box $layer [fx $u0] [fy $v0] [fx $u1] [fy $v1]
}

proc local_via {kind u v} {
    via $kind [fx $u] [fy $v]
}

proc local_stack {u v from to} {
    stack [fx $u] [fy $v] $from $to
}

# device cells
proc cell_bbox {} {
    select top cell
    set values [box values]
    select clear
    return $values
}

proc mag_rects {name layers} {
    set handle [open $name.mag]
    set text [read $handle]
    close $handle
    set found {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lsearch -exact $layers $layer] >= 0 && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend found [list $a $b $c $d]
        }
    }
    return $found
}

proc extent {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach rect $rects {
        lassign $rect a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc draw_mos {name device width} {
    global gate_l device_info
    load $name
    set parameters [sky130::${device}_defaults]
    dict set parameters w $width
    dict set parameters l $gate_l
    dict set parameters guard 0
    dict set parameters botc 0
    box 0 0 0 0
    sky130::${device}_draw $parameters
    save $name
    set diffusion [extent [mag_rects $name {ndiff pdiff}]]
    set contact [extent [mag_rects $name {polycont}]]
    set pad_y [expr {([lindex $contact 1] + [lindex $contact 3]) / 2.0}]
    set pad_offset [expr {($pad_y - [lindex $diffusion 3]) / 200.0}]
    set device_info($name) [list [cell_bbox] $diffusion $pad_offset]
}

# a rotated device whose channel runs along x from xa to xb, centred on y,
# with its gate contact at the left end (270) or the right end (90)
proc place_mos {name orient xa xb y} {
    global device_info
    lassign $device_info($name) bbox diffusion
    lassign $bbox bx0 by0 bx1 by1
    lassign $diffusion dx0 dy0 dx1 dy1
    set xa [grid [expr {min($xa, $xb)}]]
    set y [grid $y]
    set middle [expr {($dx0 + $dx1) / 2}]
    if {$orient == 270} {
        set c [expr {$xa + $dy1}]
        set f [expr {$y - $middle}]
        box [expr {$c - $by1}] [expr {$f + $bx0}] [expr {$c - $by1}] [expr {$f + $bx0}]
    } else {
        set c [expr {$xa - $dy0}]
        set f [expr {$y + $middle}]
        box [expr {$c + $by0}] [expr {$f - $bx1}] [expr {$c + $by0}] [expr {$f - $bx1}]
    }
    getcell $name $orient
}

proc draw_cap {name} {
    global cap_w cap_l cap_info
    load $name
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $cap_w
    dict set parameters l $cap_l
    box 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    save $name
    set plate [extent [mag_rects $name metal3]]
    set top [extent [mag_rects $name mimcapcontact]]
    set bottom [extent [mag_rects $name via3]]
    set cap_info [list [cell_bbox] $plate $top $bottom]
}

draw_cap olatap_array_mim
draw_mos olatap_array_ncharge sky130_fd_pr__nfet_01v8_lvt $charge_nw
draw_mos olatap_array_pcharge sky130_fd_pr__pfet_01v8 $charge_pw
draw_mos olatap_array_nread sky130_fd_pr__nfet_01v8_lvt $read_nw
draw_mos olatap_array_pread sky130_fd_pr__pfet_01v8 $read_pw
draw_mos olatap_array_nkeeper sky130_fd_pr__nfet_01v8_lvt $keeper_nw
draw_mos olatap_array_nreset sky130_fd_pr__nfet_01v8_lvt $reset_nw
draw_mos olatap_array_preset sky130_fd_pr__pfet_01v8 $reset_pw

# cap geometry about the cell origin
lassign $cap_info - cap_plate cap_top cap_bottom
proc um_list {values} {
    set result {}
    foreach value $values {lappend result [expr {$value / 200.0}]}
    return $result
}
lassign [um_list $cap_plate] plate_x0 plate_y0 plate_x1 plate_y1
lassign [um_list $cap_top] top_x0 top_y0 top_x1 top_y1
lassign [um_list $cap_bottom] bottom_x0 bottom_y0 bottom_x1 bottom_y1
set top_x0 [expr {$top_x0 - 0.005}]
set top_x1 [expr {$top_x1 + 0.005}]
set top_y0 [expr {$top_y0 - 0.005}]
set top_y1 [expr {$top_y1 + 0.005}]
set cap_height [expr {$plate_y1 - $plate_y0}]
set pitch_x [expr {$plate_x1 - $plate_x0 + $column_gap}]

load olatap_array

# array grid: rows 0 and 1 hold C1, rows 2 and 3 hold C2, row -1 and 4 and
# columns -1 and 8 are dummies
set upper_tracks {{VDD_hi 0.4} {VSS_hi 0.4} {RS 0.25} {RSB 0.25}}
foreach path {0 1 2 3} {
    foreach signal {CH CHB RD RDB} {lappend upper_tracks [list $signal$path 0.25]}
}
# INP and INN each lie between a VSS shield and VREF, so that no drive runs beside either. BUSP and
# BUSN share one line, each in its own half, so that every drive sees the two alike
set shared_tracks {{VSS_above 0.4} {INP 0.5} {VREF 0.5} {INN 0.5} {VSS_below 0.4} {BUS 0.25}}
set lower_tracks {{VSS_lo 0.4}}
foreach path {4 5 6 7} {
    foreach signal {CH CHB RD RDB} {lappend lower_tracks [list $signal$path 0.25]}
}
lappend lower_tracks {VDD_lo 0.4}
set tracks [concat $upper_tracks $shared_tracks $lower_tracks]

# every coupling to a bus loads it, so the buses keep their distance
proc space_between {above below} {
    global track_space bus_space
    if {[string match BUS* $above] || [string match BUS* $below]} {return $bus_space}
    return $track_space
}

set channel_height [expr {2 * $channel_margin}]
set previous ""
foreach track $tracks {
    lassign $track name width
    if {$previous ne ""} {set channel_height [expr {$channel_height + [space_between $previous $name]}]}
    set channel_height [expr {$channel_height + $width}]
    set previous $name
}
set band_height [expr {2 * $strip_height + $channel_height}]
set cross_height [expr {2 * $cross_margin + 16 * $cross_pitch + 0.4}]
set row_y(0) 0.0
set row_y(1) [expr {$cap_height + $band_height}]
set row_y(2) [expr {$row_y(1) + $cap_height + $cross_height}]
set row_y(3) [expr {$row_y(2) + $cap_height + $band_height}]
set row_y(-1) [expr {-($cap_height + $column_gap)}]
set row_y(4) [expr {$row_y(3) + $cap_height + $column_gap}]
for {set column -1} {$column <= 8} {incr column} {
    set column_x($column) [expr {$column * $pitch_x}]
}

# gap centres between the bottom contact of one cap and the top plate of the next
for {set column 0} {$column <= 8} {incr column} {
    set gap_x($column) [expr {$column_x($column) - $pitch_x + ($bottom_x1 + 0.08 + $pitch_x + $top_x0) / 2.0}]
}

# channel tracks, top to bottom
set channel_bottom [expr {$row_y(2) + $plate_y1 + $strip_height}]
set channel_top [expr {$channel_bottom + $channel_height}]
set edge [expr {$channel_top - $channel_margin}]
set previous ""
foreach track $tracks {
    lassign $track name width
    if {$previous ne ""} {set edge [expr {$edge - [space_between $previous $name]}]}
    set track_y($name) [expr {$edge - $width / 2.0}]
    set track_w($name) $width
    set track_reach($name) {}
    set edge [expr {$edge - $width}]
    set previous $name
}
foreach bus {BUSP BUSN} {
    set track_y($bus) $track_y(BUS)
    set track_w($bus) $track_w(BUS)
    set track_reach($bus) {}
}
set nets {}
foreach track $tracks {
    if {[lindex $track 0] eq "BUS"} {
        lappend nets {BUSP 0.25} {BUSN 0.25}
    } else {
        lappend nets $track
    }
}
set left_x [expr {$column_x(-1) + $plate_x0 - $pin_margin}]

proc drop_to_track {u v name} {
    global track_y track_reach
    set x [fx $u]
    paint_box metal2 [expr {$x - 0.15}] [fy $v] [expr {$x + 0.15}] $track_y($name)
    via via1 $x $track_y($name)
    lappend track_reach($name) $x
}

# caps
proc place_cap {x y} {
    global cap_info
    lassign [lindex $cap_info 0] bx0 by0
    box [expr {[grid $x] + $bx0}] [expr {[grid $y] + $by0}] [expr {[grid $x] + $bx0}] [expr {[grid $y] + $by0}]
    getcell olatap_array_mim
}

for {set row -1} {$row <= 4} {incr row} {
    for {set column -1} {$column <= 8} {incr column} {
        place_cap $column_x($column) $row_y($row)
    }
}

# path of each cap: C1 at (r, c) for r in 0..1, C2 point-symmetric at (3-r, 7-c); each side's
# C1s take one half of the lower rows, so that its C2s and its bus share one half of the upper rows
for {set row 0} {$row <= 1} {incr row} {
    for {set column 0} {$column <= 7} {incr column} {
        set side [expr {$column < 4 ? "P" : "N"}]
        set path [expr {4 * $row + $column % 4}]
        set c1_at($side$path) [list $row $column]
        set c2_at($side$path) [list [expr {3 - $row}] [expr {7 - $column}]]
    }
}

# switch strip
set row_r2 [lindex $strip_rows 0]
set row_r1 [lindex $strip_rows 1]
set row_c3 [lindex $strip_rows 2]
set row_c2 [lindex $strip_rows 3]
set row_c1 [lindex $strip_rows 4]
set p_start [expr {$n_end + $np_gap}]
set stripe 0.22

set pad_n [lindex $device_info(olatap_array_ncharge) 2]
set pad_p [lindex $device_info(olatap_array_pcharge) 2]
set u_ch [expr {$n_end - $charge_nw - $pad_n - 0.25}]
set u_chb [expr {$p_start + $charge_pw + $pad_p + 0.25}]
set u_rd [expr {$n_end - $read_nw - [lindex $device_info(olatap_array_nread) 2] - 0.25}]
set u_rdb [expr {$p_start + $read_pw + [lindex $device_info(olatap_array_pread) 2] + 0.25}]
set u_vref [expr {$n_end - $charge_nw + 2.0}]
set u_in [expr {$n_end - $charge_nw + 4.0}]
set u_vss [expr {$n_end - $charge_nw + 6.5}]
set u_bus [expr {$n_end - $read_nw + 0.4}]
set u_b1 [expr {$n_end - $read_nw + 1.2}]
set u_b2 [expr {$n_end - $read_nw + 2.2}]
set u_a2 [expr {$p_start + $read_pw / 2.0}]
set tap_u0 [expr {$u_chb + 0.55}]
set tap_u1 [expr {$tap_u0 + 0.5}]

# the keeper sits in row r1 beside the read nfet, its gate dropping to RDB between the IN and VSS
# drops, its source strapped up to the VREF stripe of row c3 and its drain joined on metal2 to the
# a2 stripe of the read nfet
set u_keeper [expr {$n_end - $read_nw - 2.0}]
set u_keeper_gate [expr {$u_keeper - $keeper_nw - [lindex $device_info(olatap_array_nkeeper) 2] - 0.25}]
set u_keeper_drain [expr {$u_keeper - 0.25}]
set u_a2_read [expr {$n_end - $read_nw + 0.4}]

if {$u_vss + 0.6 > $u_rd || $u_b2 < $top_x0 + 0.3 || $tap_u1 + 0.5 - $u_ch > $pitch_x - 4.0} {
    error "switch sizes do not fit the strip"
}
if {$keeper_nw < 0.6 || $u_keeper_gate < $u_in + 0.6 || abs($u_keeper_gate - $u_vss) < 0.6} {
    error "keeper size does not fit the strip"
}

proc tap {type u0 v0 u1 v1} {
    if {$type eq "n"} {set diffusion nsd; set contact nsc} else {set diffusion psd; set contact psc}
    local_box $diffusion $u0 $v0 $u1 $v1
    if {abs($u1 - $u0) < abs($v1 - $v0)} {
        set cu0 [expr {$u0 + 0.165}]; set cu1 [expr {$u1 - 0.165}]
        set cv0 [expr {$v0 + 0.2}]; set cv1 [expr {$v1 - 0.2}]
    } else {
        set cu0 [expr {$u0 + 0.2}]; set cu1 [expr {$u1 - 0.2}]
        set cv0 [expr {$v0 + 0.165}]; set cv1 [expr {$v1 - 0.165}]
    }
    local_box locali [expr {$cu0 - 0.08}] [expr {$cv0 - 0.08}] [expr {$cu1 + 0.08}] [expr {$cv1 + 0.08}]
    local_box metal1 [expr {$cu0 - 0.06}] [expr {$cv0 - 0.06}] [expr {$cu1 + 0.06}] [expr {$cv1 + 0.06}]
    local_box $contact $cu0 $cv0 $cu1 $cv1
    local_box mcon $cu0 $cv0 $cu1 $cv1
}

# one transmission gate along u: nfet from n_end - nw to n_end, pfet from p_start
proc gate_row {v nfet pfet nw pw} {
    global n_end p_start stripe frame
    set sx [lindex $frame 2]
    if {$sx > 0} {set n_orient 270; set p_orient 90} else {set n_orient 90; set p_orient 270}
    place_mos $nfet $n_orient [fx [expr {$n_end - $nw}]] [fx $n_end] [fy $v]
    place_mos $pfet $p_orient [fx $p_start] [fx [expr {$p_start + $pw}]] [fy $v]
    foreach offset [list $stripe -$stripe] {
        local_box metal1 [expr {$n_end - 0.1}] [expr {$v + $offset - 0.115}] [expr {$p_start + 0.1}] [expr {$v + $offset + 0.115}]
    }
}

# a strap just outside the gate contacts of a group of rows, reaching in by toward
proc gate_strap {u toward rows} {
    set low [tcl::mathfunc::min {*}$rows]
    set high [tcl::mathfunc::max {*}$rows]
    local_box metal1 [expr {$u - 0.16}] [expr {$low - 0.16}] [expr {$u + 0.16}] [expr {$high + 0.16}]
    local_box metal1 $u [expr {$low - 0.16}] [expr {$u + $toward}] [expr {$high + 0.16}]
}

proc upper {v} {return [expr {$v + $::stripe}]}
proc lower {v} {return [expr {$v - $::stripe}]}

# C2 tile: every switch of the path; the strip faces channel B
proc c2_tile {side path row column} {
    global frame column_x row_y plate_y0 plate_y1 strip_height top_y0 top_y1
    global row_r2 row_r1 row_c3 row_c2 row_c1 charge_nw charge_pw read_nw read_pw
    global u_ch u_chb u_rd u_rdb u_vref u_in u_vss u_bus u_b1 u_b2 u_a2 tap_u0 tap_u1
    global keeper_nw u_keeper u_keeper_gate u_keeper_drain u_a2_read
    global n_end p_start tap_band b1_approach approach_y approach_u

    if {$row == 3} {
        set frame [list $column_x($column) [expr {$row_y(3) + $plate_y0 - $strip_height}] 1 1]
        set band hi
    } else {
        set frame [list $column_x($column) [expr {$row_y(2) + $plate_y1 + $strip_height}] -1 -1]
        set band lo
    }

    gate_row $row_r2 olatap_array_nread olatap_array_pread $read_nw $read_pw
    gate_row $row_r1 olatap_array_nread olatap_array_pread $read_nw $read_pw
    gate_row $row_c3 olatap_array_ncharge olatap_array_pcharge $charge_nw $charge_pw
    gate_row $row_c2 olatap_array_ncharge olatap_array_pcharge $charge_nw $charge_pw
    gate_row $row_c1 olatap_array_ncharge olatap_array_pcharge $charge_nw $charge_pw

    # wells and taps
    local_box nwell [expr {$p_start - 0.35}] [expr {$row_r2 - 0.75}] [expr {$tap_u1 + 0.2}] [expr {$row_c1 + 0.75}]
    tap n $tap_u0 [expr {$row_r2 - 0.4}] $tap_u1 [expr {$row_c1 + 0.4}]
    lassign $tap_band t0 t1
    tap p [expr {$u_ch + 0.5}] $t0 [expr {$n_end - 0.3}] $t1
    set tap_middle [expr {($t0 + $t1) / 2.0}]
    local_via via1 $u_vss $tap_middle
    drop_to_track $u_vss $tap_middle VSS_$band
    set tap_bottom [expr {$row_r2 - 0.2}]
    local_via via1 [expr {($tap_u0 + $tap_u1) / 2.0}] $tap_bottom
    drop_to_track [expr {($tap_u0 + $tap_u1) / 2.0}] $tap_bottom VDD_$band

    # gates
    gate_strap $u_ch 0.2 [list $row_c3 $row_c2 $row_c1]
    gate_strap $u_chb -0.2 [list $row_c3 $row_c2 $row_c1]
    gate_strap $u_rd 0.2 [list $row_r2 $row_r1]
    gate_strap $u_rdb -0.2 [list $row_r2 $row_r1]
    foreach {u v name} [list $u_ch $row_c3 CH$path $u_chb $row_c3 CHB$path $u_rd $row_r2 RD$path $u_rdb $row_r2 RDB$path] {
        local_via via1 $u $v
        drop_to_track $u $v $name
    }

    # channel side of the switches
    local_via via1 $u_in [lower $row_c1]
    local_via via1 $u_in [lower $row_c2]
    drop_to_track $u_in [lower $row_c1] IN$side
    local_via via1 $u_vref [lower $row_c3]
    drop_to_track $u_vref [lower $row_c3] VREF
    local_via via1 $u_bus [lower $row_r2]
    drop_to_track $u_bus [lower $row_r2] BUS$side

    # b2 from the top plate, on metal4
    local_box metal4 [expr {$u_b2 - 0.2}] [expr {[upper $row_r2] - 0.25}] [expr {$u_b2 + 0.2}] [expr {$strip_height + $top_y0 - $plate_y0 + 0.5}]
    local_stack $u_b2 [upper $row_r2] 1 4
    local_stack $u_b2 [upper $row_c2] 1 4

    # a2 from the bottom plate, on metal3
    local_box metal3 [expr {$u_a2 - 0.2}] [expr {[lower $row_r1] - 0.25}] [expr {$u_a2 + 0.2}] [expr {$strip_height + 0.5}]
    local_stack $u_a2 [lower $row_r1] 1 3
    local_stack $u_a2 [upper $row_c3] 1 3

    # middle node keeper
    set sx [lindex $frame 2]
    place_mos olatap_array_nkeeper [expr {$sx > 0 ? 270 : 90}] [fx [expr {$u_keeper - $keeper_nw}]] [fx $u_keeper] [fy $row_r1]
    gate_strap $u_keeper_gate 0.2 [list $row_r1]
    local_via via1 $u_keeper_gate $row_r1
    drop_to_track $u_keeper_gate $row_r1 RDB$path
    local_box metal1 [expr {$u_keeper - 0.3}] [upper $row_r1] $u_keeper [lower $row_c3]
    local_via via1 $u_keeper_drain [lower $row_r1]
    local_via via1 $u_a2_read [lower $row_r1]
    local_box metal2 $u_keeper_drain [expr {[lower $row_r1] - 0.15}] $u_a2_read [expr {[lower $row_r1] + 0.15}]

    # b1 arrives on metal4 along the approach line
    local_box metal4 [expr {$u_b1 - 0.2}] [expr {[upper $row_r1] - 0.25}] [expr {$u_b1 + 0.2}] [expr {$b1_approach + 0.2}]
    local_stack $u_b1 [upper $row_r1] 1 4
    local_stack $u_b1 [upper $row_c1] 1 4
    set approach_y($side$path) [fy $b1_approach]
    set approach_u($side$path) [fx $u_b1]
}

foreach side {P N} {
    foreach path {0 1 2 3 4 5 6 7} {
        lassign $c2_at($side$path) row column
        c2_tile $side $path $row $column
    }
}

# bus reset gates in the dummy columns beside each bus, facing channel B like row 3
set reset_end 2.5
set reset_start [expr {$reset_end + $np_gap}]
set saved [list $n_end $p_start]
set n_end $reset_end
set p_start $reset_start
set u_rs [expr {$n_end - $reset_nw - [lindex $device_info(olatap_array_nreset) 2] - 0.25}]
set u_rsb [expr {$p_start + $reset_pw + [lindex $device_info(olatap_array_preset) 2] + 0.25}]
set reset_tap0 [expr {$u_rsb + 0.55}]
set reset_tap1 [expr {$reset_tap0 + 0.5}]
lassign $tap_band t0 t1
set tap_middle [expr {($t0 + $t1) / 2.0}]
foreach {bus column sx} {BUSN -1 1 BUSP 8 -1} {
    set frame [list $column_x($column) [expr {$row_y(3) + $plate_y0 - $strip_height}] $sx 1]
    gate_row $row_r2 olatap_array_nreset olatap_array_preset $reset_nw $reset_pw
    local_box nwell [expr {$p_start - 0.35}] [expr {$row_r2 - 0.75}] [expr {$reset_tap1 + 0.2}] [expr {$row_r2 + 0.75}]
    tap n $reset_tap0 [expr {$row_r2 - 0.4}] $reset_tap1 [expr {$row_r2 + 0.4}]
    tap p [expr {$u_rs + 0.5}] $t0 [expr {$n_end - 0.3}] $t1
    local_via via1 1.2 $tap_middle
    drop_to_track 1.2 $tap_middle VSS_hi
    local_via via1 [expr {($reset_tap0 + $reset_tap1) / 2.0}] [expr {$row_r2 - 0.2}]
    drop_to_track [expr {($reset_tap0 + $reset_tap1) / 2.0}] [expr {$row_r2 - 0.2}] VDD_hi
    foreach {u name toward} [list $u_rs RS 0.2 $u_rsb RSB -0.2] {
        gate_strap $u $toward [list $row_r2]
        local_via via1 $u $row_r2
        drop_to_track $u $row_r2 $name
    }
    local_via via1 -4.0 [upper $row_r2]
    drop_to_track -4.0 [upper $row_r2] VREF
    local_via via1 -2.5 [lower $row_r2]
    drop_to_track -2.5 [lower $row_r2] $bus
    set bus_pin($bus) [fx -2.5]
}
lassign $saved n_end p_start

# b1 from each C1 top plate to its C2 strip: metal4 up and down, metal3 along channel M.
# every track runs the whole width of the channel, so that each b1 carries the same length of
# metal3 between the same shields whatever its columns
set cross_bottom [expr {$row_y(1) + $plate_y1}]
set shield_y0 [expr {$cross_bottom + $cross_margin + 0.2}]
set shield_y1 [expr {$shield_y0 + 16 * $cross_pitch}]
set shield_x0 [expr {$gap_x(0) - $track_overhang - 1.0}]
set shield_x1 [expr {$gap_x(8) + $track_overhang + 1.0}]
set track 0
foreach side {P N} {
    foreach path {0 1 2 3 4 5 6 7} {
        lassign $c1_at($side$path) row column
        lassign $c2_at($side$path) target_row target_column
        set y_track [expr {$shield_y0 + ($track + 0.5) * $cross_pitch}]
        incr track
        if {$row == 1} {
            set x_in [expr {$column_x($column) - 4.0}]
            paint_box metal4 [expr {$x_in - 0.2}] [expr {$row_y(1) + $top_y1 - 0.5}] [expr {$x_in + 0.2}] [expr {$y_track + 0.25}]
        } else {
            set x_in $gap_x($column)
            set x_rise [expr {$column_x($column) + $top_x0 + 0.6}]
            set y_jog [expr {$row_y(0) + $plate_y1 + 2.0}]
            paint_box metal4 [expr {$x_rise - 0.2}] [expr {$row_y(0) + $top_y1 - 0.5}] [expr {$x_rise + 0.2}] [expr {$y_jog + 0.2}]
            paint_box metal4 [expr {$x_in - 0.2}] [expr {$y_jog - 0.2}] [expr {$x_rise + 0.2}] [expr {$y_jog + 0.2}]
            paint_box metal4 [expr {$x_in - 0.2}] [expr {$y_jog - 0.2}] [expr {$x_in + 0.2}] [expr {$y_track + 0.25}]
        }
        if {$target_row == 2} {
            set x_out [expr {$gap_x([expr {$target_column + 1}]) - 0.8}]
        } else {
            set x_out [expr {$gap_x($target_column) + 0.8}]
        }
        paint_box metal3 [expr {$gap_x(0) - $track_overhang}] [expr {$y_track - 0.2}] [expr {$gap_x(8) + $track_overhang}] [expr {$y_track + 0.2}]
        via via3 $x_in $y_track
        via via3 $x_out $y_track
        set y_end $approach_y($side$path)
        paint_box metal4 [expr {$x_out - 0.2}] [expr {$y_track - 0.25}] [expr {$x_out + 0.2}] [expr {$y_end + 0.2}]
        set x_end $approach_u($side$path)
        paint_box metal4 [expr {min($x_out, $x_end) - 0.2}] [expr {$y_end - 0.2}] [expr {max($x_out, $x_end) + 0.2}] [expr {$y_end + 0.2}]
    }
}

# VREF shields between the b1 tracks, so that no path couples to another
set x_vref [expr {($column_x(3) + $column_x(4)) / 2.0}]
for {set shield 0} {$shield <= 16} {incr shield} {
    set y_shield [expr {$shield_y0 + $shield * $cross_pitch}]
    paint_box metal3 $shield_x0 [expr {$y_shield - 0.2}] $shield_x1 [expr {$y_shield + 0.2}]
    via via2 $x_vref $y_shield
}

# VREF: C1 bottom plates bridged on metal3, fed from channel B at the array centre
for {set row 0} {$row <= 1} {incr row} {
    for {set column 0} {$column < 7} {incr column} {
        paint_box metal3 [expr {$column_x($column) + $plate_x1 - 0.5}] [expr {$row_y($row) - 3.0}] [expr {$column_x([expr {$column + 1}]) + $plate_x0 + 0.5}] [expr {$row_y($row) + 3.0}]
    }
}
for {set column 0} {$column <= 7} {incr column} {
    paint_box metal3 [expr {$column_x($column) - 1.0}] [expr {$row_y(0) + $plate_y1 - 0.5}] [expr {$column_x($column) + 1.0}] [expr {$row_y(1) + $plate_y0 + 0.5}]
}
paint_box metal2 [expr {$x_vref - 0.2}] $row_y(1) [expr {$x_vref + 0.2}] $track_y(VREF)
via via2 $x_vref $row_y(1)
via via1 $x_vref $track_y(VREF)
lappend track_reach(VREF) $x_vref

# dummies: plates shorted, ring on metal3 tied to VSS
set ring {}
for {set column -1} {$column <= 8} {incr column} {
    lappend ring [list -1 $column] [list 4 $column]
}
for {set row 0} {$row <= 3} {incr row} {
    lappend ring [list $row -1] [list $row 8]
}
foreach place $ring {
    lassign $place row column
    set x $column_x($column)
    set y $row_y($row)
    paint_box metal4 [expr {$x + $top_x1 - 0.3}] [expr {$y + $top_y0}] [expr {$x + $bottom_x1}] [expr {$y + $top_y1}]
}
foreach row {-1 4} {
    for {set column -1} {$column < 8} {incr column} {
        paint_box metal3 [expr {$column_x($column) + $plate_x1 - 0.5}] [expr {$row_y($row) - 2.0}] [expr {$column_x([expr {$column + 1}]) + $plate_x0 + 0.5}] [expr {$row_y($row) + 2.0}]
    }
}
foreach column {-1 8} {
    for {set row -1} {$row < 4} {incr row} {
        paint_box metal3 [expr {$column_x($column) - 2.0}] [expr {$row_y($row) + $plate_y1 - 0.5}] [expr {$column_x($column) + 2.0}] [expr {$row_y([expr {$row + 1}]) + $plate_y0 + 0.5}]
    }
}
set x_tie [expr {$column_x(-1) + 0.1}]
stack $x_tie $track_y(VSS_hi) 1 3
lappend track_reach(VSS_hi) $x_tie

# channel tracks and pins: every track but the buses runs the whole width of the channel, as far
# past the BUSP reset gate as past the BUSN one, so that the drops of the two buses cross the same
# tracks. each bus ends at its reset gate, where its pin is
set pin_x [expr {$left_x + 2.0}]
set right_x [expr {$column_x(-1) + $column_x(8) - $left_x}]
foreach name {VSS_above VSS_below} {
    lappend track_reach($name) [expr {$left_x + 1.3}]
    via via1 [expr {$left_x + 1.3}] $track_y($name)
}
foreach track $nets {
    lassign $track name width
    if {[llength $track_reach($name)] == 0} {error "track $name reaches nothing"}
    if {[info exists bus_pin($name)]} {
        set reach $track_reach($name)
    } else {
        set reach [concat $track_reach($name) $left_x $right_x]
        set label_x($name) $pin_x
    }
    set left [expr {[tcl::mathfunc::min {*}$reach] - 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$reach] + 0.3}]
    set half [expr {$width / 2.0}]
    paint_box metal1 $left [expr {$track_y($name) - $half}] $right [expr {$track_y($name) + $half}]
}
foreach {supply x} [list VDD [expr {$left_x + 0.5}] VSS [expr {$left_x + 1.3}]] {
    paint_box metal2 [expr {$x - 0.2}] $track_y(${supply}_lo) [expr {$x + 0.2}] $track_y(${supply}_hi)
    via via1 $x $track_y(${supply}_lo)
    via via1 $x $track_y(${supply}_hi)
}
paint_vias

foreach {bus x} [array get bus_pin] {
    set label_x($bus) [expr {$x > 0 ? $x - 0.8 : $x + 0.6}]
}
set port_index 0
foreach track $nets {
    set name [lindex $track 0]
    if {[regexp {^V(DD|SS)_} $name] && ![string match *_hi $name]} continue
    regsub {_hi$} $name {} port
    set y $track_y($name)
    set half [expr {$track_w($name) / 2.0}]
    set x $label_x($name)
    box values [grid $x] [grid [expr {$y - $half}]] [grid [expr {$x + 0.2}]] [grid [expr {$y + $half}]]
    label $port center metal1
    port make [incr port_index]
}

save olatap_array
gds write $gds_out
quit -noprompt
