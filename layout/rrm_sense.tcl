# DEVICE SIZES
# Widths are totals as in the schematic, and each finger gets w/nf.
set sense_p_w   16.0
set sense_p_l   0.5
set sense_p_nf  4
set sense_n_w   0.72
set sense_n_l   1.0
set sense_n_nf  1

# FLOORPLAN
set gap         1.14    ;# nmos diffusion top to pmos diffusion bottom
set track_low   0.28    ;# above the nmos diffusion
set track_high  [expr {$gap - 0.32}]
set tap_space   0.4

# HELPERS
source layout/common/draw.tcl

proc poly_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# Draws one device in its own cell and returns its gate area in um. The cell
# names carry the block's name, so they stay unique in the assembled GDS.
proc device {name type gate_type params} {
    load $name -silent
    box values 0 0 0 0
    set defaults [sky130::${type}_defaults]
    set fixed {guard 0 viasrc 0 viadrn 0 viagate 0 full_metal 0 min_allc 0}
    sky130::${type}_draw [dict merge $defaults $fixed $params]
    select top cell
    set bbox [box values]
    box values {*}$bbox
    select clear
    select area $gate_type
    set gates [lmap v [select bbox] {magic::i2u $v}]
    select clear
    return $gates
}

# Places a device so that its gate area is centred on x with its diffusion
# edge at y (bottom edge for pmos, top edge for nmos). Returns the contact
# x positions, left to right.
proc place {name gates nf l x y edge} {
    lassign $gates gx1 gy1 gx2 gy2
    set ox [expr {$x - ($gx1 + $gx2) / 2.0}]
    set oy [expr {$edge eq "bottom" ? $y - $gy1 : $y - $gy2}]
    load rrm_sense
    getcell $name child 0 0 parent ${ox}um ${oy}um
    set length [expr {$gx2 - $gx1}]
    if {$nf > 1} {
        set pitch [expr {($length - $l) / ($nf - 1)}]
    } else {
        set pitch [expr {$length + 0.29}]
    }
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $contacts
}

# DEVICES
set p_finger [expr {$sense_p_w / $sense_p_nf}]
set n_finger [expr {$sense_n_w / $sense_n_nf}]

set g_mp [device rrm_sense_mp sky130_fd_pr__pfet_01v8_lvt pfetlvt \
    [list w $p_finger l $sense_p_l nf $sense_p_nf topc 0 botc 1]]
set g_mn [device rrm_sense_mn sky130_fd_pr__nfet_01v8 nfet \
    [list w $n_finger l $sense_n_l nf $sense_n_nf topc 1 botc 0]]
# PLACEMENT
load rrm_sense -silent
set y_n 0.0
set y_p $gap
set y_low [expr {$y_n + $track_low}]
set y_high [expr {$y_n + $track_high}]

set sense_p_half [expr {$sense_p_nf * ($sense_p_l + 0.29) / 2.0 + 0.145}]
set sense_n_half [expr {$sense_n_nf * ($sense_n_l + 0.29) / 2.0 + 0.145}]
set sense_half [expr {max($sense_p_half, $sense_n_half)}]

set x_rbl 0.0
set x_sense [expr {$x_rbl + 0.5 + $sense_half}]
set c_mp [place rrm_sense_mp $g_mp $sense_p_nf $sense_p_l $x_sense $y_p bottom]
set c_mn [place rrm_sense_mn $g_mn $sense_n_nf $sense_n_l $x_sense $y_n top]
set p_max $p_finger
set n_max $n_finger
set y_vdd [expr {$y_p + $p_max + $tap_space}]
set y_vss [expr {$y_n - $n_max - $tap_space}]
set x_left [expr {$x_rbl - 0.3}]
set x_right [expr {$x_sense + $sense_half + 0.3}]

# WELL AND TAPS
rect nwell [expr {$x_left - 0.3}] [expr {$y_p - 0.5}] [expr {$x_right + 0.3}] [expr {$y_vdd + 0.45}]
tap_strip nsc nsd $x_left $x_right $y_vdd
tap_strip psc psd $x_left $x_right $y_vss

# The sensing PMOS reaches past the top strip's 15 um latch-up range (LU.3),
# so an ntap column runs down the well's left edge into the strip.
set y_column_bottom [expr {$y_p + 0.3}]
rect nsc [expr {$x_left - 0.085}] $y_column_bottom [expr {$x_left + 0.085}] $y_vdd
rect li [expr {$x_left - 0.085}] [expr {$y_column_bottom - 0.08}] [expr {$x_left + 0.085}] $y_vdd
rect nsd [expr {$x_left - 0.12}] [expr {$y_column_bottom - 0.12}] [expr {$x_left + 0.12}] $y_vdd

# Supply contacts run straight out to the tap strips on li.
proc to_rail {x y_from y_to} {
    rect li [expr {$x - 0.085}] [expr {min($y_from, $y_to)}] [expr {$x + 0.085}] [expr {max($y_from, $y_to)}]
}

# SENSING INVERTER
# sns takes the PMOS's inner contacts, so the outer ones with their long edges sit on vdd.
# The NMOS's rightmost contact is sns.
set sns_p {}
set sns_n {}
set k 0
foreach c $c_mp {
    if {$k % 2 == 1} {lappend sns_p $c} else {to_rail $c $y_p $y_vdd}
    incr k
}
set k $sense_n_nf
foreach c $c_mn {
    if {$k % 2 == 0} {lappend sns_n $c} else {to_rail $c $y_n $y_vss}
    incr k -1
}

# rbl: the gate contact rows of both devices, joined on li at the left edge
set p_gate_last [expr {[lindex $c_mp end] - ($sense_p_l + 0.29) / 2.0}]
set n_gate_last [expr {[lindex $c_mn end] - ($sense_n_l + 0.29) / 2.0}]
rect li [expr {$x_rbl - 0.1}] [expr {$y_p - 0.405}] $p_gate_last [expr {$y_p - 0.235}]
rect li [expr {$x_rbl - 0.1}] [expr {$y_n + 0.19}] $n_gate_last [expr {$y_n + 0.36}]
rect li [expr {$x_rbl - 0.1}] [expr {$y_n + 0.19}] [expr {$x_rbl + 0.1}] [expr {$y_p - 0.235}]
set y_rbl [expr {($y_low + $y_high) / 2.0}]
mcon_at $x_rbl $y_rbl 0.2 0.2
# widened for the metal1 minimum area
rect met1 [expr {$x_rbl - 0.145}] [expr {$y_rbl - 0.2}] [expr {$x_rbl + 0.145}] [expr {$y_rbl + 0.2}]

# sns: pmos drains on the high track, nmos drains on the low track
foreach c $sns_p {mcon_at $c [expr {$y_p + 0.065}] [expr {$y_p + 0.065 - $y_high + 0.115}]}
foreach c $sns_n {mcon_at $c [expr {$y_n - 0.065}] 0.145 [expr {$y_low - $y_n + 0.065 + 0.115}]}
set sns_right_lo [expr {min([lindex $sns_p end], [lindex $sns_n end]) - 0.115}]
set sns_right_hi [expr {max([lindex $sns_p end], [lindex $sns_n end]) + 0.115}]
rect met1 [expr {[lindex $sns_p 0] - 0.115}] [expr {$y_high - 0.115}] $sns_right_hi [expr {$y_high + 0.115}]
rect met1 $sns_right_lo [expr {$y_low - 0.115}] $sns_right_hi [expr {$y_high + 0.115}]

# PORTS
proc pin {name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c met1
}
pin rbl $x_rbl [expr {$y_rbl + 0.15}]
pin sns [expr {($sns_right_lo + $sns_right_hi) / 2.0}] $y_low
pin vdd [expr {($x_left + $x_right) / 2.0}] [expr {$y_vdd + 0.15}]
pin vss [expr {($x_left + $x_right) / 2.0}] [expr {$y_vss - 0.15}]

# OUTPUT
file mkdir build/layout
gds write build/layout/rrm_sense.gds
quit -noprompt
