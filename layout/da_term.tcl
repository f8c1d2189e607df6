# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/da_term.tcl

set segments 13
set pitch 6.21
set strap_height 4.4

proc internal {microns} { return [expr {round($microns * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc place {device name x y args} {
    box [internal $x] [internal $y] [internal $x] [internal $y]
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bounds [box values]
    set dx [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2}]
    set dy [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 2}]
    move to [expr {[internal $x] - $dx}] [expr {[internal $y] - $dy}]
    select clear
}

cellname create da_term
load da_term
snap internal

# resistor array in its own nwell, which is the body net b
place sky130_fd_pr__res_high_po_5p73 XR 0 0 w 5.73 l 10.2 nx $segments n_guard 1 guard 1

set half [expr {($segments - 1) * $pitch / 2 + 2.85}]
for {set k 0} {$k < $segments} {incr k} {
    set x [expr {($k - ($segments - 1) / 2.0) * $pitch}]

    # head vias up to the straps
    rect via1 [expr {$x - 2.6}] 5.25 [expr {$x + 2.6}] 6.95
    rect via2 [expr {$x - 2.6}] 5.25 [expr {$x + 2.6}] 6.95
    rect via1 [expr {$x - 2.6}] -6.95 [expr {$x + 2.6}] -5.25
    rect via2 [expr {$x - 2.6}] -6.95 [expr {$x + 2.6}] -5.25

    # well tie from each lower head to the guard ring
    rect locali [expr {$x - 1.0}] -7.875 [expr {$x + 1.0}] -6.9
}

# end straps, each sized to carry the whole 36 mA on metal2 and metal3
set top [expr {5.105 + $strap_height}]
foreach layer {metal2 metal3} {
    rect $layer -$half 5.105 $half $top
    rect $layer -$half -$top $half -5.105
}

# ports
rect metal3 -1 [expr {$top - 2}] 1 [expr {$top - 1}]
label a c metal3
rect metal3 -1 [expr {1 - $top}] 1 [expr {2 - $top}]
label b c metal3

select top cell
drc catchup
drc check
drc catchup
puts "drc: [drc list count total] errors in da_term"

file mkdir build/layout
gds write build/layout/da_term.gds
quit -noprompt
