# DEVICE SIZES
set inv_p  {w 0.42 l 1}
set inv_n  {w 0.42 l 0.5}
set sel_h  {w 2 l 0.5}
set sel_l  {w 1 l 0.5}
set up_a   {w 0.42 l 0.5}
set up_b   {w 0.42 l 0.5}
set down_a {w 3 l 0.5}
set down_b {w 2 l 0.5}
set wake   {w 0.42 l 1}
set wake_h {w 0.42 l 1}
set h_p    {w 2 l 0.5}
set h_n    {w 1 l 0.5}
set hold   {w 1 l 0.5}
set b_p    {w 3 l 0.5}
set b_n    {w 1.5 l 0.5}

# DEVICES
# Rows: n thick NMOS, h PMOS in the vddh well, m PMOS in the vmax well, tn and tp the vdd inverter.
set devices {
    invn  sky130_fd_pr__nfet_01v8       inv_n  tn en_n  en   vss
    invp  sky130_fd_pr__pfet_01v8       inv_p  tp en_n  en   vdd
    downa sky130_fd_pr__nfet_g5v0d10v5  down_a n  a     en   vss
    downb sky130_fd_pr__nfet_g5v0d10v5  down_b n  b     en_n vss
    hn    sky130_fd_pr__nfet_g5v0d10v5  h_n    n  en_h  a    vss
    hold  sky130_fd_pr__nfet_g5v0d10v5  hold   n  en_h  en_n vss
    bn    sky130_fd_pr__nfet_g5v0d10v5  b_n    n  en_hb en_h vss
    wakeh sky130_fd_pr__pfet_g5v0d10v5  wake_h h  a     en_h wake
    wake  sky130_fd_pr__pfet_g5v0d10v5  wake   h  wake  en   vddh
    upa   sky130_fd_pr__pfet_g5v0d10v5  up_a   h  a     b    vddh
    upb   sky130_fd_pr__pfet_g5v0d10v5  up_b   h  b     a    vddh
    hp    sky130_fd_pr__pfet_g5v0d10v5  h_p    h  en_h  a    vddh
    bp    sky130_fd_pr__pfet_g5v0d10v5  b_p    m  en_hb en_h vmax
    selh  sky130_fd_pr__pfet_g5v0d10v5  sel_h  m  vmax  vdd  vddh
    sell  sky130_fd_pr__pfet_g5v0d10v5  sel_l  m  vmax  vddh vdd
}

# ROUTING PLAN
# Tracks (metal2) of each channel from the row outwards; nets on one track do not overlap.
set tracks(bottom) {vss {a b en_hb} en_h}
set tracks(middle) {{en_n vdd} a {en b vddh} en_h}
set tracks(top)    {vddh {wake vmax} {a en_h} {b en_hb} vdd}
set pitch 0.6

set cell rrm_lvlshift
load $cell -silent
units internal
snap internal

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc bbox_of {layer} {
    box values -100000 -100000 100000 100000
    select clear
    select area $layer
    set bb {}
    foreach v [select bbox] {lappend bb [magic::i2u $v]}
    select clear
    return $bb
}

# Each device goes into its own cell, drawn by the kit generator. Thick devices leave
# the guard ring to the wells and rings drawn below; gates contact on the channel side.
foreach {name type size row drain gate source} $devices {
    set params [dict merge [sky130::${type}_defaults] [set $size]]
    switch $row {
        n  {dict set params guard 0; dict set params botc 0; set cont mvndiffc}
        h - m {dict set params guard 0; dict set params topc 0; set cont mvpdiffc}
        tn {dict set params botc 0; set cont ndiffc; set tap psc}
        tp {dict set params topc 0; set cont pdiffc; set tap nsc}
    }
    cellname create ${cell}_$name
    pushstack ${cell}_$name
    sky130::${type}_draw $params
    set dev($name,cont) [bbox_of $cont]
    set dev($name,gate) [bbox_of polycont]
    set dev($name,bbox) [bbox_of *]
    if {[string index $row 0] eq "t"} {set dev($name,ring) [bbox_of $tap]}
    popstack
}

# PLACEMENT
# NMOS contacts line up at y = 0 and PMOS contacts at y = ytop, so every source and drain
# leaves its row straight into the outer channel. The NMOS row and the vddh well share
# slots 2.2 um apart, which puts each latch PMOS above the NMOS on its node.
set slot 2.2
set slots(n) {hold 0 downa 1 downb 2 hn 3 bn 5}
set slots(h) {wake 0 wakeh 1 upa 2 upb 3 hp 4}
proc place {name x y} {
    global cell dev
    getcell ${cell}_$name child 0 0 parent ${x}um ${y}um
    identify x$name
    foreach key {cont gate bbox ring} {
        if {![info exists dev($name,$key)]} continue
        lassign $dev($name,$key) x0 y0 x1 y1
        set dev($name,$key) [list [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]]
    }
}
proc row_of {wanted} {
    global devices
    set names {}
    foreach {name type size row drain gate source} $devices {
        if {$row eq $wanted} {lappend names $name}
    }
    return $names
}
proc span {names key index} {
    global dev
    set values {}
    foreach name $names {lappend values [lindex $dev($name,$key) $index]}
    return [lsort -real $values]
}

# inverter, then the outer ring
set xinv 1.5
set xouter0 4.6
set xwell(vddh,0) [expr {$xouter0 + 1.2}]
set xslot [expr {$xwell(vddh,0) + 0.6 - [lindex $dev([lindex $slots(h) 0],bbox) 0]}]

# thick NMOS row
foreach {name index} $slots(n) {
    place $name [expr {$xslot + $index * $slot}] [expr {-[lindex $dev($name,cont) 1]}]
}
place invn $xinv [expr {-[lindex $dev(invn,cont) 1]}]
set ygate [lindex [span [row_of n] gate 3] end]
set ymiddle [expr {$ygate + 0.5}]

# PMOS rows
set ywell0 [expr {$ymiddle + ([llength $tracks(middle)] - 1) * $pitch + 0.6}]
set reach 0
foreach name [concat [row_of h] [row_of m] invp] {
    set depth [expr {[lindex $dev($name,cont) 3] - [lindex $dev($name,gate) 1]}]
    if {$depth > $reach} {set reach $depth}
}
set ytop [expr {$ywell0 + 0.55 + $reach}]

foreach {name index} $slots(h) {
    place $name [expr {$xslot + $index * $slot}] [expr {$ytop - [lindex $dev($name,cont) 3]}]
}
set xwell(vddh,1) [expr {[lindex [span [row_of h] bbox 2] end] + 0.6}]

set xwell(vmax,0) [expr {$xwell(vddh,1) + 2.9}]
set x [expr {$xwell(vmax,0) + 0.6}]
foreach name [row_of m] {
    lassign $dev($name,bbox) x0 y0 x1 y1
    place $name [expr {$x - $x0}] [expr {$ytop - [lindex $dev($name,cont) 3]}]
    set x [expr {$x + $x1 - $x0 + 0.8}]
}
set xwell(vmax,1) [expr {$x - 0.2}]
place invp $xinv [expr {$ytop - [lindex $dev(invp,cont) 3]}]

# COLUMN PLACES
# Each column runs over the device that it serves.
foreach {net name} {a downa b downb en_h hn en_hb bn} {
    set xcolumn($net) [expr {[lindex $dev($name,cont) 0] + 0.085}]
}
foreach {net name} {vdd selh vddh sell} {
    lassign $dev($name,gate) x0 y0 x1 y1
    set xcolumn($net) [expr {($x0 + $x1) / 2}]
}

# WELLS AND RINGS
# Both thick wells carry an n+ tap ring on their own net, and the p+ ring on vss encloses
# the whole thick group 1.2 um off the wells. The vddh and vmax wells end 2.07 um apart,
# just over the 2 um that nwell.8 asks of HV wells on different nets.
set ywell1 [expr {$ytop + 0.6}]
foreach net {vddh vmax} {
    box $xwell($net,0)um ${ywell0}um $xwell($net,1)um ${ywell1}um
    sky130::mvnwell_draw
    lappend rings [list $net $xwell($net,0) $ywell0 $xwell($net,1) $ywell1]
}
set xouter1 [expr {$xwell(vmax,1) + 1.2}]
set youter0 [expr {[lindex [span [row_of n] bbox 1] 0] - 0.6}]
set youter1 [expr {$ywell1 + 1.2}]
box ${xouter0}um ${youter0}um ${xouter1}um ${youter1}um
sky130::mvsubconn_guard_draw
lappend rings [list vss $xouter0 $youter0 $xouter1 $youter1]
foreach {name net} {invn vss invp vdd} {
    lassign $dev($name,ring) x0 y0 x1 y1
    lappend rings [list $net [expr {$x0 + 0.085}] [expr {$y0 + 0.085}] [expr {$x1 - 0.085}] [expr {$y1 - 0.085}]]
}

# CHANNELS
set ybottom [expr {min($youter0, [lindex $dev(invn,ring) 1]) - 0.6}]
set yabove [expr {max($youter1, [lindex $dev(invp,ring) 3]) + 0.6}]
foreach channel {bottom middle top} start [list $ybottom $ymiddle $yabove] step [list -$pitch $pitch $pitch] {
    set y $start
    foreach entry $tracks($channel) {
        foreach net $entry {set ytrack($channel,$net) $y}
        set y [expr {$y + $step}]
    }
}

# STUBS
# Metal1 runs from each contact to its track. Where it crosses the tap ring of its own net,
# an mcon ties the ring there.
proc stub {channel net x y0 y1} {
    global ytrack rings pins
    set y [expr {$channel eq "bottom" ? $y0 : $y1}]
    set yt $ytrack($channel,$net)
    set lo [expr {min($y, $yt) - 0.13}]
    set hi [expr {max($y, $yt) + 0.13}]
    rect m1 [expr {$x - 0.115}] $lo [expr {$x + 0.115}] $hi
    box [expr {$x - 0.13}]um [expr {$yt - 0.13}]um [expr {$x + 0.13}]um [expr {$yt + 0.13}]um
    sky130::via1_draw
    lappend pins($channel,$net) $x
    foreach ring $rings {
        lassign $ring rnet rx0 ry0 rx1 ry1
        if {$rnet ne $net || $x < $rx0 || $x > $rx1} continue
        foreach ry [list $ry0 $ry1] {
            if {$ry > $lo && $ry < $hi} {
                rect mcon [expr {$x - 0.085}] [expr {$ry - 0.085}] [expr {$x + 0.085}] [expr {$ry + 0.085}]
            }
        }
    }
}
foreach {name type size row drain gate source} $devices {
    set outer [expr {[string index $row end] eq "n" ? "bottom" : "top"}]
    lassign $dev($name,cont) x0 y0 x1 y1
    if {[string index $row 0] ne "t"} {stub $outer $drain [expr {$x0 + 0.085}] $y0 $y1}
    stub $outer $source [expr {$x1 - 0.085}] $y0 $y1
    lassign $dev($name,gate) x0 y0 x1 y1
    set yc [expr {($y0 + $y1) / 2}]
    stub middle $gate [expr {($x0 + $x1) / 2}] $yc $yc
}

# INVERTER OUTPUT
# The inverter drains meet in metal2 beside the gates, so en_n, which the long thin PMOS
# charges, stays in the middle channel and needs no column.
foreach name {invn invp} {
    lassign $dev($name,cont) x0 y0 x1 y1
    set xdrain($name) [expr {$x0 + 0.085}]
    set ydrain($name) [expr {($y0 + $y1) / 2}]
    box [expr {$xdrain($name) - 0.13}]um [expr {$ydrain($name) - 0.13}]um \
        [expr {$xdrain($name) + 0.13}]um [expr {$ydrain($name) + 0.13}]um
    sky130::via1_draw
}
rect m2 [expr {$xdrain(invp) - 0.13}] [expr {$ydrain(invn) - 0.13}] [expr {$xdrain(invp) + 0.13}] [expr {$ydrain(invp) + 0.13}]
rect m2 [expr {$xdrain(invp) - 0.13}] [expr {$ydrain(invn) - 0.13}] [expr {$xdrain(invn) + 0.13}] [expr {$ydrain(invn) + 0.13}]
lappend pins(middle,en_n) $xdrain(invp)

# COLUMNS
# A net that meets more than one channel climbs a metal3 column with a via2 on each track.
foreach net [array names xcolumn] {
    set x $xcolumn($net)
    set ys {}
    foreach channel {bottom middle top} {
        if {![info exists pins($channel,$net)]} continue
        set yt $ytrack($channel,$net)
        lappend ys $yt
        lappend pins($channel,$net) $x
        box [expr {$x - 0.14}]um [expr {$yt - 0.14}]um [expr {$x + 0.14}]um [expr {$yt + 0.14}]um
        sky130::via2_draw
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.19}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.19}]
}

# TRACKS
foreach key [array names pins] {
    lassign [split $key ,] channel net
    set xs [lsort -real $pins($key)]
    set yt $ytrack($channel,$net)
    rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$yt - 0.19}] [expr {[lindex $xs end] + 0.2}] [expr {$yt + 0.19}]
}

# PORTS
set index 1
foreach {net channel} {en middle en_h top en_hb top vdd top vddh top vss bottom} {
    set xs [lsort -real $pins($channel,$net)]
    set x [expr {([lindex $xs 0] + [lindex $xs end]) / 2}]
    set yt $ytrack($channel,$net)
    box ${x}um ${yt}um ${x}um ${yt}um
    label $net c metal2
    port make $index
    incr index
}

gds write build/layout/$cell.gds
quit -noprompt
