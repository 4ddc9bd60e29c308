# clk_phase layout

source [file join [file dirname [info script]] draw.tcl]
start_block clk_phase
load clk_phase -quiet

# Set the row grid
# Two rows share the vdd rail in the middle. The lower row has its nFETs at the bottom and the
# upper row is its mirror image, so the well stays clear of the top edge.
set n_top 2.85
set p_bottom 5.665
set track_first 3.21
set track_pitch 0.42
set p_top 7.665
set row_height 8.15
set y_vss 0.24
set y_vdd [expr {$row_height - 0.255}]
set well_bottom [expr {$p_bottom - 0.31}]
set tap_x0 1.75
set row 0
set cursor 0

proc gy {y} {
    global row row_height
    if {$row} { return [expr {2 * $row_height - $y}] }
    return $y
}
proc ty {track} {
    global track_first track_pitch
    return [expr {$track_first + $track_pitch * $track}]
}
proc rr {layer x0 y0 x1 y1} { rect $layer $x0 [gy $y0] $x1 [gy $y1] }
proc li_v {x y0 y1} { rr li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1 }

# Record a net's first-metal point on its track in the current row
proc hook {net x} {
    global row tracks points
    set y [ty [dict get $tracks($row) $net]]
    mcon $x [gy $y] v h
    lappend points($row,$net) $x
}

# Draw a gate pad on the input's track and join it to the listed poly fingers
proc pad {net x fingers l} {
    global row tracks
    set y [ty [dict get $tracks($row) $net]]
    gatepad $x [gy $y] v
    set left [expr {$x - 0.135}]
    set right [expr {$x + 0.135}]
    foreach finger $fingers {
        set left [expr {min($left, $finger - $l / 2.0)}]
        set right [expr {max($right, $finger + $l / 2.0)}]
    }
    rr poly $left [expr {$y - 0.165}] $right [expr {$y + 0.165}]
    hook $net $x
}

# Take one contact to the rail of its side or to its net's track
proc contact {x y_device net side} {
    global y_vss y_vdd
    if {$net eq "vss" || $net eq "vdd"} {
        set y_rail [expr {$net eq "vss" ? $y_vss : $y_vdd}]
        li_v $x $y_device $y_rail
        mcon $x [gy $y_rail] v h
    } elseif {$net ne ""} {
        global row tracks
        li_v $x $y_device [ty [dict get $tracks($row) $net]]
        hook $net $x
    }
}

# Hug the channel with every diffusion, so that gate poly and drain straps stay short
proc n_centre {w} { global n_top; return [expr {$n_top - $w / 2.0}] }
proc p_centre {w} { global p_bottom; return [expr {$p_bottom + $w / 2.0}] }

# Draw an inverter with nf_n and nf_p fingers, the input pad left of the first finger
# A flipped inverter has its output on the left and its pad right of the last finger, so a
# chain that runs leftward joins each output to the next pad across one gap.
proc inverter {name in out wn nf_n wp nf_p {l 0.15} {flip 0}} {
    global cursor
    set half [expr {($l + 0.29) / 2.0}]
    set pitch [expr {2 * $half}]
    set x0 [expr {$cursor + 0.145 + $half}]
    set wn_finger [expr {double($wn) / $nf_n}]
    set wp_finger [expr {double($wp) / $nf_p}]
    set y_in [ty [dict get $::tracks($::row) $in]]
    set fingers {}
    for {set j 0} {$j < max($nf_n, $nf_p)} {incr j} {
        set x [expr {$x0 + $pitch * $j}]
        lappend fingers $x
        set y0 $y_in
        set y1 $y_in
        if {$j < $nf_n} {
            device ${name}n$j sky130_fd_pr__nfet_01v8 $wn_finger $l $x [gy [n_centre $wn_finger]]
            set y0 [n_centre $wn_finger]
        }
        if {$j < $nf_p} {
            device ${name}p$j sky130_fd_pr__pfet_01v8 $wp_finger $l $x [gy [p_centre $wp_finger]]
            set y1 [p_centre $wp_finger]
        }
        rr poly [expr {$x - $l / 2.0}] $y0 [expr {$x + $l / 2.0}] $y1
    }
    set last 0
    for {set k 0} {$k <= max($nf_n, $nf_p)} {incr k} {
        set x [expr {$x0 - $half + $pitch * $k}]
        set drain [expr {($k + $flip) % 2}]
        if {$k <= $nf_n} { contact $x [n_centre $wn_finger] [expr {$drain ? $out : "vss"}] n }
        if {$k <= $nf_p} { contact $x [p_centre $wp_finger] [expr {$drain ? $out : "vdd"}] p }
        set last $x
    }
    pad $in [expr {$flip ? $last : $x0 - $half}] $fingers $l
    set cursor [expr {$last + 0.145 + 0.27}]
}

# Draw a NAND: a at the nFET next to ground, b at the nFET next to the output
# The stack's two halves sit on their own diffusion, joined below it. Extra pFET fingers
# of a grow to the left, of b to the right.
proc nand {name a b out wn wpa nf_a wpb nf_b} {
    global cursor
    set x0 [expr {$cursor + 0.145 + 0.44 * $nf_a - 0.22}]
    set xb [expr {$x0 + 1.0}]
    set yn [n_centre $wn]
    device ${name}na sky130_fd_pr__nfet_01v8 $wn 0.15 $x0 [gy $yn]
    device ${name}nb sky130_fd_pr__nfet_01v8 $wn 0.15 $xb [gy $yn]

    # join the stack's middle below the diffusion
    set y_jumper [expr {$yn - $wn / 2.0 - 0.2}]
    foreach x [list [expr {$x0 + 0.22}] [expr {$xb - 0.22}]] {
        li_v $x [expr {$y_jumper - 0.085}] $yn
    }
    rr li [expr {$x0 + 0.135}] [expr {$y_jumper - 0.085}] [expr {$xb - 0.135}] [expr {$y_jumper + 0.085}]
    contact [expr {$x0 - 0.22}] $yn vss n
    contact [expr {$xb + 0.22}] $yn $out n

    # place the parallel pFETs
    set w [expr {double($wpa) / $nf_a}]
    set fingers_a {}
    for {set j 0} {$j < $nf_a} {incr j} {
        set x [expr {$x0 - 0.44 * $j}]
        lappend fingers_a $x
        device ${name}pa$j sky130_fd_pr__pfet_01v8 $w 0.15 $x [gy [p_centre $w]]
    }
    for {set k 0} {$k <= $nf_a} {incr k} {
        contact [expr {$x0 + 0.22 - 0.44 * $k}] [p_centre $w] [expr {$k % 2 ? "vdd" : $out}] p
    }
    set y_a [ty [dict get $::tracks($::row) $a]]
    rr poly [expr {$x0 - 0.075}] $yn [expr {$x0 + 0.075}] [p_centre $w]
    foreach x [lrange $fingers_a 1 end] {
        rr poly [expr {$x - 0.075}] $y_a [expr {$x + 0.075}] [p_centre $w]
    }
    pad $a [expr {$x0 - 0.22}] $fingers_a 0.15

    set w [expr {double($wpb) / $nf_b}]
    set fingers_b {}
    for {set j 0} {$j < $nf_b} {incr j} {
        set x [expr {$xb + 0.44 * $j}]
        lappend fingers_b $x
        device ${name}pb$j sky130_fd_pr__pfet_01v8 $w 0.15 $x [gy [p_centre $w]]
    }
    for {set k 0} {$k <= $nf_b} {incr k} {
        contact [expr {$xb - 0.22 + 0.44 * $k}] [p_centre $w] [expr {$k % 2 ? "vdd" : $out}] p
    }
    set y_b [ty [dict get $::tracks($::row) $b]]
    rr poly [expr {$xb - 0.075}] $yn [expr {$xb + 0.075}] [p_centre $w]
    foreach x [lrange $fingers_b 1 end] {
        rr poly [expr {$x - 0.075}] $y_b [expr {$x + 0.075}] [p_centre $w]
    }
    pad $b [expr {$xb - 0.22}] $fingers_b 0.15
    set ::pad_b($name) [expr {$xb - 0.22}]
    set ::pad_a($name) [expr {$x0 - 0.22}]

    set right [expr {max($xb + 0.22, $xb - 0.22 + 0.44 * $nf_b)}]
    set cursor [expr {$right + 0.145 + 0.27}]
}

# Draw nFETs whose channels only load a net, every diffusion contact on ground
proc gate_load {name net count w} {
    global cursor
    set x0 [expr {$cursor + 0.145 + 0.22}]
    set yn [n_centre $w]
    set y_net [ty [dict get $::tracks($::row) $net]]
    set fingers {}
    for {set j 0} {$j < $count} {incr j} {
        set x [expr {$x0 + 0.44 * $j}]
        lappend fingers $x
        device ${name}$j sky130_fd_pr__nfet_01v8 $w 0.15 $x [gy $yn]
        rr poly [expr {$x - 0.075}] $yn [expr {$x + 0.075}] $y_net
    }
    for {set k 0} {$k <= $count} {incr k} {
        contact [expr {$x0 - 0.22 + 0.44 * $k}] $yn vss n
    }
    pad $net [expr {$x0 - 0.22}] $fingers 0.15
    set cursor [expr {$x0 - 0.22 + 0.44 * $count + 0.145 + 0.27}]
}

# Tap the substrate under this row's ground rail, and in the lower row the shared well
# The well tap stays below the rail and reaches it on first metal, so its local
# interconnect keeps clear of the upper row's supply contacts.
proc tap_column {} {
    global cursor y_vss row_height
    set x [expr {$cursor + 0.25}]
    tap p $x [gy $y_vss]
    mcon $x [gy $y_vss] v h
    if {$::row == 0} {
        set y_tap [expr {$::p_top - 0.35}]
        tap n $x $y_tap
        mcon $x $y_tap v h
        rect m1 [expr {$x - 0.145}] $y_tap [expr {$x + 0.145}] $row_height
    }
    set cursor [expr {$x + 0.205 + 0.3}]
}

proc track_y {row_index net} {
    global row_height tracks
    set y [ty [dict get $tracks($row_index) $net]]
    if {$row_index} { return [expr {2 * $row_height - $y}] }
    return $y
}
proc riser {x y0 y1} {
    rect m2 [expr {$x - 0.07}] [expr {min($y0, $y1)}] [expr {$x + 0.07}] [expr {max($y0, $y1)}]
}

# Assign the tracks, 0 next to the nFETs
# A NAND's b input must lie at least two tracks nearer the nFETs than its output.
set tracks(0) [dict create pre_pair_n 0 vdd 1 eval 2 pb 2 d1 2 ra 3 x 3 mb 3 rslb 4 ppdb 4 \
    d2 2 pre_ml_n 4 rsl 5 pa 5 ma 5]
set tracks(1) [dict create n1 0 wl_en 0 eval 1 lat 1 y 2 blpre_n 3 w2 3 rsensed 3 bb 4 wldb 4 \
    sen 4 clk 4 wen 4 lat_n 4 ba 5 w1 5 replica 5 e4 5 e3 5 e2 5 e1 5 x 5]

# Draw the lower row: replica searchline, pair precharge, matchline precharge
# The pair and matchline NANDs sit right under the x NAND, so x stays short.
set row 0
set cursor [expr {$tap_x0 - 0.25}]
tap_column
nand ra eval vdd ra 0.84 0.55 1 0.55 1
inverter rs ra rsl 1 1 2 1
gate_load rl rsl 14 0.42
inverter rb rsl rslb 0.42 1 0.84 1
tap_column
inverter pp2 pb pre_pair_n 5 5 10 5
inverter pp1 pa pb 2 1 4 2
set n_top 4.1
nand pa rslb x pa 1.2 1.2 1 1.2 1
nand ma ppdb x ma 0.84 0.84 1 0.84 1
set n_top 2.85
tap_column
# The recovery delay takes minimum channels, and the stages after it keep the places that 0.5 um
# channels gave them, so every pin stays where the core script puts its straps.
set l_recovery 0.15
inverter d1 pre_pair_n d1 0.42 1 0.84 1 $l_recovery
inverter d2 d1 d2 0.42 1 0.84 1 $l_recovery
inverter d3 d2 ppdb 0.42 1 0.84 1 $l_recovery
set cursor [expr {$cursor + 3 * (0.5 - $l_recovery)}]
inverter pm1 ma mb 0.84 1 1.68 1
inverter pm2 mb pre_ml_n 2 1 4 2
tap_column
set row_end(0) $cursor

# Draw the upper row: bitline precharge and wordline enable, then the search chain
# The chain runs from the clock buffer leftward to the eval driver, in signal order.
set row 1
set cursor [expr {$tap_x0 - 0.25}]
tap_column
inverter bp2 bb blpre_n 2 2 4 2
inverter bp1 ba bb 0.84 1 1.68 1
nand ba wldb y ba 0.84 0.84 1 0.84 1
inverter w3 w2 wldb 0.42 1 0.84 1 0.5
inverter w2 w1 w2 0.42 1 0.84 1 0.5
inverter w1 wl_en w1 0.42 1 0.84 1 0.5
inverter wl y wl_en 1.5 2 3 2
tap_column

# Raise the chain's nFETs up to the well, below the free tracks, and keep every chain net on the
# top track. Each gate and drain strap then crosses only the short gap between the diffusions.
set n_top 4.85
inverter ev e4 eval 3 3 6 3 0.15 1
inverter e4 e3 e4 1 1 2 1 0.15 1
inverter e3 e2 e3 0.42 1 0.84 1 0.15 1
inverter e2 e1 e2 0.42 1 0.84 1 0.15 1
inverter e1 x e1 0.42 1 0.84 1 0.15 1
set n_top 2.85
nand x sen n1 x 1 0.84 1 0.84 1
set x_x_riser [expr {$cursor + 0.05}]
set cursor [expr {$cursor + 0.6}]
inverter ck1 clk n1 1 1 2 1
nand y wen n1 y 1 0.84 1 0.84 1
nand lat rsensed n1 lat_n 2 0.84 1 3 2
inverter lat lat_n lat 2 1 2 1
set x_lat_riser [expr {$cursor + 0.3}]
set cursor [expr {$x_lat_riser + 0.6}]
tap_column
inverter rep replica rsensed 0.84 1 1.68 1
tap_column
set row_end(1) $cursor

set width [expr {max($row_end(0), $row_end(1)) + 1.2}]
set height [expr {2 * $row_height}]

# Take the pins and the nets between the rows to second metal
set x_eval_riser 0.9
lappend points(1,eval) $x_eval_riser
lappend points(0,eval) $x_eval_riser
via12 $x_eval_riser [track_y 1 eval]
via12 $x_eval_riser [track_y 0 eval]
riser $x_eval_riser [track_y 1 eval] [track_y 0 eval]

lappend points(1,x) $x_x_riser
lappend points(0,x) $x_x_riser
via12 $x_x_riser [track_y 1 x]
via12 $x_x_riser [track_y 0 x]
riser $x_x_riser [track_y 1 x] [track_y 0 x]

# tie the replica NAND's b input high through second metal
via12 $pad_b(ra) [track_y 0 vdd]
via12 $pad_b(ra) $row_height
riser $pad_b(ra) [track_y 0 vdd] $row_height

set x_pre_ml_riser [expr {$width - 0.9}]
lappend points(0,pre_ml_n) $x_pre_ml_riser
via12 $x_pre_ml_riser [track_y 0 pre_ml_n]
riser $x_pre_ml_riser [track_y 0 pre_ml_n] $height

foreach {net x} [list wen $pad_a(y) sen $pad_a(x)] {
    via12 $x [track_y 1 $net]
    riser $x 0 [track_y 1 $net]
}
set x_clk [lindex $points(1,clk) 0]
via12 $x_clk [track_y 1 clk]
riser $x_clk 0 [track_y 1 clk]

set x_replica [lindex $points(1,replica) 0]
via12 $x_replica [track_y 1 replica]
riser $x_replica [track_y 1 replica] $height
set x_lat_n_riser [lindex [lsort -real $points(1,lat_n)] end]
via12 $x_lat_n_riser [track_y 1 lat_n]
riser $x_lat_n_riser [track_y 1 lat_n] $height
lappend points(1,lat) $x_lat_riser
via12 $x_lat_riser [track_y 1 lat]
riser $x_lat_riser [track_y 1 lat] $height

# bring the left-edge outputs to the edge
foreach {row_index net} {1 eval 1 blpre_n 1 wl_en 0 pre_pair_n 0 rsl} {
    lappend points($row_index,$net) 0.0
}

# Draw every track and stop if two nets share one
set spans {}
foreach key [lsort [array names points]] {
    lassign [split $key ,] row_index net
    set xs [lsort -real $points($key)]
    set x0 [expr {max(0.0, [lindex $xs 0] - 0.145)}]
    set x1 [expr {[lindex $xs end] + 0.145}]
    set track [dict get $tracks($row_index) $net]
    lappend spans [list $row_index $track $net $x0 $x1]
    set y [track_y $row_index $net]
    rect m1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
}
foreach a $spans {
    foreach b $spans {
        lassign $a ra ta na a0 a1
        lassign $b rb tb nb b0 b1
        if {$ra == $rb && $ta == $tb && $na ne $nb && $a0 < $b1 + 0.14 && $b0 < $a1 + 0.14} {
            puts stderr "tracks collide: row $ra track $ta $na and $nb"
            exit 1
        }
    }
}

# Draw the rails, the well and the ground strap
rect m1 0 0.07 $width 0.41
rect m1 0 [expr {$height - 0.41}] $width [expr {$height - 0.07}]
rect m1 0 [expr {$row_height - 0.41}] $width [expr {$row_height + 0.41}]
set well_left [expr {$tap_x0 - 0.385}]
rect nwell $well_left $well_bottom [expr {$width - 0.4}] [expr {$height - $well_bottom}]
set x_strap [expr {$width - 0.3}]
via12 $x_strap 0.24
via12 $x_strap [expr {$height - 0.24}]
riser $x_strap 0.24 [expr {$height - 0.24}]

# Label the ports in the schematic's order
set port_index 0
foreach {name layer x y} [list \
    clk m2 $x_clk 0.1 sen m2 $pad_a(x) 0.1 wen m2 $pad_a(y) 0.1 \
    replica m2 $x_replica [expr {$height - 0.1}] \
    pre_pair_n m1 0.1 [track_y 0 pre_pair_n] pre_ml_n m2 $x_pre_ml_riser [expr {$height - 0.1}] \
    eval m1 0.1 [track_y 1 eval] rsl m1 0.1 [track_y 0 rsl] \
    lat m2 $x_lat_riser [expr {$height - 0.1}] lat_n m2 $x_lat_n_riser [expr {$height - 0.1}] \
    wl_en m1 0.1 [track_y 1 wl_en] blpre_n m1 0.1 [track_y 1 blpre_n] \
    vdd m1 0.1 $row_height vss m1 0.1 0.24] {
    label_at $name $layer $x $y
    port make [incr port_index]
}

finish_block {clk_phase} "[format %.2f $width] um by [format %.2f $height] um"
