# Capacitance per um of the slice's wire kinds, from the kit's Magic extraction rules
# Each kind is three parallel 100 um lines; the middle one is the wire, the outer two its grounded neighbours.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc netlist/wire_rules.tcl
# in an empty folder; each <kind>.spice then lists the middle line's couplings and its capacitance to substrate.

proc wire_kind {kind layer width space} {
    load $kind -silent
    box 0 0 100um ${width}um
    paint $layer
    label WIRE c $layer
    set above [expr {$width + $space}]
    box 0 ${above}um 100um [expr {$above + $width}]um
    paint $layer
    label NEIGHBOUR_UP c $layer
    set below [expr {-$width - $space}]
    box 0 ${below}um 100um [expr {$below + $width}]um
    paint $layer
    label NEIGHBOUR_DOWN c $layer
    extract all
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice
}

# wordline strap at the drawn row pitch of 0.765 um
wire_kind row_metal1 metal1 0.16 0.605
# global bitline between its grounded shields at the drawn column pitch of 0.82 um
wire_kind bitline_metal3 metal3 0.20 0.21
# periphery route at twice the minimum pitch
wire_kind route_metal2 metal2 0.20 0.62
quit -noprompt
