# Tiles the unit cells into the five-column strip of one programmed image
# Run by magic with STRIP_VIAMAP, STRIP_NAME and STRIP_OUT set (see the Makefile).

set layout_dir [file dirname [file normalize [info script]]]
set viamap_path $env(STRIP_VIAMAP)
set name $env(STRIP_NAME)
set out_dir $env(STRIP_OUT)

# Geometry, in internal units of 5 nm
set pitch 200
set pair_height 306
set site_height 490
set tap_height 160
set dummy_height 204
set rows 128
set segments 8
set rows_per_segment 16
set dummy_sites 8
set first_column 121
set strip_columns {1 2 3 4 5}

# Via map: 128 row lines, then one line a column with its switch sites and dummy count
set rows_text {}
array set site_kind {}
array set dummy_count {}
set handle [open $viamap_path r]
while {[gets $handle line] >= 0} {
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {[llength $rows_text] < $rows} {
        if {![regexp {^[0.]{128}$} $line]} { error "$viamap_path: bad row line: $line" }
        lappend rows_text $line
        continue
    }
    if {![regexp {^(\d+) ([ST]{4}) (\d)$} $line -> column sites dummies]} {
        error "$viamap_path: bad column line: $line"
    }
    set site_kind($column) $sites
    set dummy_count($column) $dummies
}
close $handle
if {[llength $rows_text] != $rows} { error "$viamap_path: [llength $rows_text] row lines" }
foreach k $strip_columns {
    if {![info exists site_kind([expr {$first_column + $k - 1}])]} {
        error "$viamap_path: no line for column [expr {$first_column + $k - 1}]"
    }
}

proc um {units} { return [expr {$units * 0.005}] }

proc place {cell x y {mirrored 0}} {
    box 0 0 0 0
    if {$mirrored} {
        getcell $cell v child 0 0 parent [um $x] [um [expr {$y + $::pair_height}]]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc port_label {name layer x y} {
    rect $layer [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    label $name c $layer
    port make
}

addpath $layout_dir
cellname rename (UNNAMED) $name
snap internal

# Rows, switch sites and dummy sites, bottom to top
set y 0
set segment_base {}
set site_base {}
for {set segment 0} {$segment < $segments} {incr segment} {
    if {$segment % 2 == 1} {
        set site [expr {$segment / 2}]
        lappend site_base $y
        place edge_site 0 $y
        foreach k $strip_columns {
            set column [expr {$first_column + $k - 1}]
            set cell [expr {[string index $site_kind($column) $site] eq "S" ? "seg_switch" : "seg_strap"}]
            place $cell [expr {($k - 1) * $pitch}] $y
        }
        incr y $site_height
    }
    lappend segment_base $y
    for {set pair 0} {$pair < $rows_per_segment / 2} {incr pair} {
        set row [expr {$segment * $rows_per_segment + 2 * $pair}]
        place edge_row 0 $y
        foreach k $strip_columns {
            set column [expr {$first_column + $k - 1}]
            foreach offset {0 1} {
                set bit [string index [lindex $rows_text [expr {$row + $offset}]] $column]
                place [expr {$bit eq "0" ? "rom_cell0" : "rom_cell1"}] [expr {($k - 1) * $pitch}] $y $offset
            }
        }
        incr y $pair_height
    }
}

# Dummy sites stand alone, each with its own source, so an odd count leaves no half pair
set dummy_base $y
for {set slot 0} {$slot < $dummy_sites} {incr slot} {
    place edge_dummy 0 $y
    foreach k $strip_columns {
        set column [expr {$first_column + $k - 1}]
        place [expr {$slot < $dummy_count($column) ? "dummy_switch" : "dummy_slot"}] [expr {($k - 1) * $pitch}] $y
    }
    incr y $dummy_height
}

set tap_base $y
place edge_tap 0 $y
foreach k $strip_columns { place tap_top [expr {($k - 1) * $pitch}] $y }
set height [expr {$y + $tap_height}]

# Poly end caps at the right edge, where the 0.6 um switch and dummy devices need more overhang
set right [expr {[llength $strip_columns] * $pitch - $pitch / 2}]
foreach base $site_base {
    rect poly $right [expr {$base + 264}] [expr {$right + 24}] [expr {$base + 290}]
    rect poly $right [expr {$base + 366}] [expr {$right + 24}] [expr {$base + 392}]
}
for {set slot 0} {$slot < $dummy_sites} {incr slot} {
    set y [expr {$dummy_base + $slot * $dummy_height}]
    rect poly $right [expr {$y + 89}] [expr {$right + 24}] [expr {$y + 115}]
}

# Local bitlines on Metal2, one piece a segment
# Even segments run up into the switch site above, odd ones start in the site below.
foreach k $strip_columns {
    set column [expr {$first_column + $k - 1}]
    set x [expr {($k - 1) * $pitch}]
    for {set segment 0} {$segment < $segments} {incr segment} {
        set base [lindex $segment_base $segment]
        set site [expr {$segment / 2}]
        if {$segment % 2 == 0} {
            set bottom [expr {$base + 22}]
            set top [expr {[lindex $site_base $site] + 255}]
        } else {
            set bottom [expr {[lindex $site_base $site] + 401}]
            set top [expr {$base + $rows_per_segment / 2 * $pair_height - 22}]
        }
        rect metal2 [expr {$x - 20}] $bottom [expr {$x + 20}] $top
        if {[string first T $site_kind($column)] < 0} {
            port_label lbl${k}_$segment metal2 $x [expr {$base + 4 * $pair_height}]
        }
    }
}

# Global bitlines on Metal3 with a grounded Metal3 shield on each side
foreach k $strip_columns {
    set x [expr {($k - 1) * $pitch}]
    rect metal3 [expr {$x - 20}] 0 [expr {$x + 20}] $height
    port_label GBL$k metal3 $x [expr {$height - 40}]
}

# VSS tracks: Metal3 shields full height, Metal2 tracks broken at each switch site
set track_starts [list 0]
set track_ends {}
foreach base $site_base {
    lappend track_ends [expr {$base + 115}]
    lappend track_starts [expr {$base + 420}]
}
lappend track_ends [expr {$tap_base + 115}]
for {set boundary 0} {$boundary <= [llength $strip_columns]} {incr boundary} {
    set x [expr {$boundary * $pitch - $pitch / 2}]
    rect metal3 [expr {$x - 20}] 0 [expr {$x + 20}] $height
    foreach start $track_starts end $track_ends {
        rect metal2 [expr {$x - 20}] $start [expr {$x + 20}] $end
    }
}
port_label VSS metal3 [expr {-$pitch / 2}] [expr {$height - 40}]

# Metal4 straps over the wordlines and segment selects, from the tap to the end of the poly
proc strap {y} {
    rect metal4 -280 [expr {$y - 20}] $::right [expr {$y + 20}]
}
foreach base $segment_base {
    for {set pair 0} {$pair < $rows_per_segment / 2} {incr pair} {
        set y [expr {$base + $pair * $pair_height}]
        strap [expr {$y + 102}]
        strap [expr {$y + 204}]
    }
}
foreach base $site_base {
    strap [expr {$base + 277}]
    strap [expr {$base + 379}]
}

# Wordline and segment select ports on the Metal1 pads at the left edge
for {set segment 0} {$segment < $segments} {incr segment} {
    set base [lindex $segment_base $segment]
    for {set pair 0} {$pair < $rows_per_segment / 2} {incr pair} {
        set row [expr {$segment * $rows_per_segment + 2 * $pair}]
        set y [expr {$base + $pair * $pair_height}]
        port_label WL$row metal1 -228 [expr {$y + 102}]
        port_label WL[expr {$row + 1}] metal1 -228 [expr {$y + 204}]
    }
}
foreach base $site_base site {0 1 2 3} {
    port_label SS[expr {2 * $site}] metal1 -228 [expr {$base + 277}]
    port_label SS[expr {2 * $site + 1}] metal1 -228 [expr {$base + 379}]
}

file mkdir $out_dir
save [file join $out_dir $name]
quit -noprompt
