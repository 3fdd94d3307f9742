# SIZES
set switch_l 0.6
set switch_nf 2    ;# even, so that bl takes both outer strips
set nmos_w 3
set pmos_w 9
set select_w 0.42
set select_l 1

set cell rrm_blsw
set out build/layout

# DERIVED PLACES
# A generated device is centred on its cell origin. Its source and drain strips sit
# at a pitch of l + 0.29 um and its gate pads w/2 + 0.32 um (pfet) or 0.275 um (nfet) off centre.
set pitch [expr {$switch_l + 0.29}]
set select_pitch [expr {$select_l + 0.29}]
set nfinger_w [expr {double($nmos_w) / $switch_nf}]
set pfinger_w [expr {double($pmos_w) / $switch_nf}]
set half_row [expr {$switch_nf * $pitch / 2.0}]

set well_bottom 3.0
set switch_x [expr {2.3 + $half_row}]
set pmos_y [expr {$well_bottom + 0.75 + $pfinger_w / 2.0}]
set pgate_y [expr {$pmos_y + $pfinger_w / 2.0 + 0.32}]
set ngate_y [expr {$nfinger_w / 2.0 + 0.275}]
set tap_x [expr {$switch_x + $half_row + 0.88}]
set select_x [expr {$tap_x + 0.885 + $select_pitch / 2.0}]
set select_in [expr {$select_x - $select_pitch / 2.0}]
set select_out [expr {$select_x + $select_pitch / 2.0}]
set select_pad [expr {$select_l / 2.0 - 0.02}]
set won_y [expr {$pgate_y - $select_w / 2.0 - 0.32}]
set wsel_y [expr {$won_y - 1.8}]
set wvdd_y [expr {$won_y - 3.6}]
set vdd_x [expr {$select_out + 0.53}]
set rbl_x 1.2
set bl_x $select_out
set well_right [expr {$vdd_x + 0.3}]
set top_y [expr {$pgate_y + 0.9}]
set tap_y -1.9

# HELPERS
# Every x below is measured outward from the centre line. The side is -1 for bl and +1 for blb.
proc rect {side layer x1 y1 x2 y2} {
    set a [expr {$side * $x1}]
    set b [expr {$side * $x2}]
    if {$a > $b} {lassign [list $a $b] b a}
    box ${a}um ${y1}um ${b}um ${y2}um
    paint $layer
}

proc via1 {side x y} {
    rect $side via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc place {name gen x y params} {
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}$params guard 0
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc strip_x {i} {
    global switch_x switch_nf pitch
    return [expr {$switch_x + ($i - $switch_nf / 2.0) * $pitch}]
}

# HALF CELL
proc half {side bl rbl} {
    global switch_l switch_nf nfinger_w pfinger_w pitch select_w select_l half_row
    global switch_x pmos_y pgate_y ngate_y tap_x select_x select_in select_out select_pad
    global won_y wsel_y wvdd_y vdd_x rbl_x bl_x well_bottom well_right top_y

    set mos [list l $switch_l nf $switch_nf]
    set sel [list w $select_w l $select_l nf 1]
    place x${bl}_n sky130_fd_pr__nfet_g5v0d10v5 [expr {$side * $switch_x}] 0 [concat $mos w $nfinger_w]
    place x${bl}_p sky130_fd_pr__pfet_g5v0d10v5 [expr {$side * $switch_x}] $pmos_y [concat $mos w $pfinger_w]
    place x${bl}_won sky130_fd_pr__pfet_g5v0d10v5 [expr {$side * $select_x}] $won_y $sel
    place x${bl}_wsel sky130_fd_pr__pfet_g5v0d10v5 [expr {$side * $select_x}] $wsel_y $sel
    place x${bl}_wvdd sky130_fd_pr__pfet_g5v0d10v5 [expr {$side * $select_x}] $wvdd_y $sel

    # Switch well and its tap
    rect $side nwell [expr {$switch_x - $half_row - 0.55}] $well_bottom $well_right [expr {$pgate_y + 0.5}]
    set t_lo [expr {$wvdd_y - 0.4}]
    set t_hi [expr {$won_y + 0.21}]
    rect $side mvnsd [expr {$tap_x - 0.21}] $t_lo [expr {$tap_x + 0.21}] $t_hi
    rect $side mvnsc [expr {$tap_x - 0.085}] [expr {$t_lo + 0.16}] [expr {$tap_x + 0.085}] [expr {$t_hi - 0.15}]
    rect $side li [expr {$tap_x - 0.085}] [expr {$t_lo + 0.08}] [expr {$tap_x + 0.085}] [expr {$t_hi - 0.07}]
    rect $side mcon [expr {$tap_x - 0.085}] [expr {$t_lo + 0.26}] [expr {$tap_x + 0.085}] [expr {$t_hi - 0.25}]
    rect $side m1 [expr {$tap_x - 0.145}] [expr {$t_lo + 0.19}] [expr {$tap_x + 0.145}] $t_hi

    # Well to the inner strip of each selector
    foreach y [list $won_y $wsel_y $wvdd_y] {
        rect $side m1 $tap_x [expr {$y - 0.21}] $select_in [expr {$y + 0.21}]
    }

    # vdd to the outer strips of the keeper and the selector, and to the other selector's gate
    rect $side m1 [expr {$vdd_x - 0.115}] [expr {$wvdd_y - 0.21}] [expr {$vdd_x + 0.115}] [expr {$top_y + 0.15}]
    foreach y [list $won_y $wvdd_y] {
        rect $side m1 $select_out [expr {$y - 0.21}] $vdd_x [expr {$y + 0.21}]
    }
    set pad_y [expr {$wsel_y + $select_w / 2.0 + 0.32}]
    rect $side m1 [expr {$select_x + $select_pad}] [expr {$pad_y - 0.115}] $vdd_x [expr {$pad_y + 0.115}]

    # Bitline: outer strips of both switch devices, the selector's outer strip, the other selector's gate
    rect $side m2 [expr {$bl_x - 0.15}] 0.16 [expr {$bl_x + 0.15}] [expr {$pmos_y + 1.49}]
    rect $side m2 [strip_x 0] 0.16 $bl_x 0.54
    rect $side m2 [strip_x 0] [expr {$pmos_y + 1.11}] $bl_x [expr {$pmos_y + 1.49}]
    for {set i 0} {$i <= $switch_nf} {incr i 2} {
        via1 $side [strip_x $i] 0.35
        via1 $side [strip_x $i] [expr {$pmos_y + 1.3}]
    }
    via1 $side $bl_x $wsel_y
    set pad_y [expr {$wvdd_y + $select_w / 2.0 + 0.32}]
    set via_x [expr {$select_x + $select_pad - 0.145}]
    rect $side m1 [expr {$via_x - 0.145}] [expr {$pad_y - 0.16}] [expr {$select_x + $select_pad}] [expr {$pad_y + 0.16}]
    via1 $side $via_x $pad_y
    rect $side m2 [expr {$via_x - 0.185}] [expr {$pad_y - 0.19}] $bl_x [expr {$pad_y + 0.19}]

    # Monitor side: middle strips of both switch devices
    set r_lo [expr {-0.35 - 0.19}]
    set r_hi [expr {$pmos_y - 1.3 + 0.19}]
    rect $side m2 [expr {$rbl_x - 0.15}] $r_lo [expr {$rbl_x + 0.15}] $r_hi
    rect $side m2 $rbl_x $r_lo [strip_x [expr {$switch_nf - 1}]] -0.16
    rect $side m2 $rbl_x [expr {$r_hi - 0.38}] [strip_x [expr {$switch_nf - 1}]] $r_hi
    for {set i 1} {$i < $switch_nf} {incr i 2} {
        via1 $side [strip_x $i] -0.35
        via1 $side [strip_x $i] [expr {$pmos_y - 1.3}]
    }

}

# CELL
load ${cell}_devices
snap internal
half -1 bl rbl
half 1 blb rblb

# Gates of both halves
set gate_end [expr {$switch_x + $half_row - 0.165}]
rect 1 m1 -$gate_end [expr {$ngate_y - 0.115}] $gate_end [expr {$ngate_y + 0.115}]
set gate_end [expr {$select_x + $select_pad}]
rect 1 m1 -$gate_end [expr {$pgate_y - 0.145}] $gate_end [expr {$pgate_y + 0.145}]

# vdd across the top
rect 1 m1 -[expr {$vdd_x + 0.115}] $top_y [expr {$vdd_x + 0.115}] [expr {$top_y + 0.3}]

# Substrate tap row under the NMOS
set tap_end $well_right
rect 1 mvpsd -$tap_end [expr {$tap_y - 0.21}] $tap_end [expr {$tap_y + 0.21}]
rect 1 mvpsc -[expr {$tap_end - 0.2}] [expr {$tap_y - 0.085}] [expr {$tap_end - 0.2}] [expr {$tap_y + 0.085}]
rect 1 li -[expr {$tap_end - 0.12}] [expr {$tap_y - 0.085}] [expr {$tap_end - 0.12}] [expr {$tap_y + 0.085}]
rect 1 mcon -[expr {$tap_end - 0.3}] [expr {$tap_y - 0.085}] [expr {$tap_end - 0.3}] [expr {$tap_y + 0.085}]
rect 1 m1 -[expr {$tap_end - 0.1}] [expr {$tap_y - 0.145}] [expr {$tap_end - 0.1}] [expr {$tap_y + 0.145}]

# PORT LABELS
foreach {name x y layer} [list bl -$bl_x 2 metal2 blb $bl_x 2 metal2 rbl -$rbl_x 2 metal2 rblb $rbl_x 2 metal2 \
        en_h 0 $ngate_y metal1 en_hb 0 $pgate_y metal1 vdd 0 [expr {$top_y + 0.15}] metal1 vss 0 $tap_y metal1] {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# OUTPUT
# Written flat, so that the thick-oxide and implant layers are grown over the whole cell at once
flatten $cell
load $cell
file mkdir $out
gds write $out/$cell.gds
quit -noprompt
