# Drawing primitives shared by the block scripts: rectangles, kit devices, contacts, taps and labels
# Each block script sources this file, names its block, draws by coordinates and ends with finish_block.

units microns
snap internal
drc off

# Make the block's folder of Magic cells and work in it; the GDS goes beside it into build/layout
proc start_block {name} {
    global block_name
    set block_name $name
    file mkdir build/layout
    file delete -force build/layout/$name
    file mkdir build/layout/$name
    cd build/layout/$name
}

proc um {value} { return [format "%.3fum" $value] }

# Paint one rectangle
proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Place one kit device with its diffusion centred on (x, y)
# Each size is generated once in a scratch cell, because a second gencell call with
# the same parameters fails to place in batch.
set device_defs [dict create]
proc device {name model w l x y} {
    global device_defs
    set key "$model $w $l"
    if {![dict exists $device_defs $key]} {
        set params [dict merge [sky130::${model}_defaults] \
            [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 0 \
                 viasrc 0 viadrn 0 viagate 0 full_metal 0]]
        set here [cellname list self]
        load device_scratch -quiet
        box values 0 0 0 0
        magic::gencell sky130::$model scratch {*}$params
        dict set device_defs $key [instance list celldef scratch]
        load $here
    }
    box values 0 0 0 0
    getcell [dict get $device_defs $key] child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# Draw a poly contact and pad, its li running along x (h) or y (v)
proc gatepad {x y {lidir h}} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$lidir eq "h"} {
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}

# Draw an li to metal1 contact, each pad running along x (h) or y (v)
proc mcon {x y {lidir v} {m1dir h}} {
    if {$lidir eq "h"} { set lx 0.165; set ly 0.085 } else { set lx 0.085; set ly 0.165 }
    if {$m1dir eq "h"} { set mx 0.145; set my 0.115 } else { set mx 0.115; set my 0.145 }
    rect li [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
}

# Join first and second metal
proc via12 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect v1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Stack a metal2 via on an mcon
proc via {x y {lidir v}} {
    mcon $x $y $lidir
    via12 $x $y
}

# Draw a straight wire of a given half width along y (vline) or x (hline)
proc vline {layer x y0 y1 {half 0.085}} { rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1 }
proc hline {layer y x0 x1 {half 0.115}} { rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}] }

# Draw a substrate or well tap
proc tap {kind x y} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    rect $cont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# Take a drain contact along first metal to a second-metal column line at x_line
proc drain_to_line {x y x_line {lidir v}} {
    mcon $x $y $lidir h
    hline m1 $y [expr {min($x_line, $x - 0.145)}] [expr {max($x_line, $x + 0.145)}]
    via12 $x_line $y
}

# Draw a tap 0.25 um wide, which fits beside a narrow column's first devices
proc slim_tap {kind x y} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff [expr {$x - 0.125}] [expr {$y - 0.205}] [expr {$x + 0.125}] [expr {$y + 0.205}]
    rect $cont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

proc label_at {name layer x y} {
    box values [um [expr {$x - 0.005}]] [um [expr {$y - 0.005}]] [um [expr {$x + 0.005}]] [um [expr {$y + 0.005}]]
    label $name c $layer
}

# Check the listed cells in Magic's full rules, write the top cell's GDS and stop on any error
proc finish_block {cells size} {
    global block_name
    cellname delete device_scratch
    writeall force
    drc style drc(full)
    drc on
    set drc_errors 0
    foreach cell $cells {
        load $cell
        select top cell
        drc check
        drc catchup
        set count [drc list count total]
        incr drc_errors $count
        puts "$cell DRC errors: $count"
        foreach {why boxes} [drc listall why] {
            puts "  $why: [llength $boxes] at [lrange [lindex $boxes 0] 0 3]"
        }
    }
    drc off
    load $block_name
    gds write ../$block_name.gds
    puts "$block_name written: $size"
    if {$drc_errors > 0} {
        puts stderr "$block_name: $drc_errors DRC errors in Magic's full rules"
        exit 1
    }
    quit -noprompt
}
