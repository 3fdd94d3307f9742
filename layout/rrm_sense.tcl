# DEVICE SIZES
# Widths are totals as in the schematic, and each finger gets w/nf.
set sense_p_w   16.0
set sense_p_l   0.5
set sense_p_nf  4
set sense_n_w   0.72
set sense_n_l   1.0
set sense_n_nf  1
set nand_p_w    0.42
set nand_n_w    0.84
set nor_p_w     1.0
set nor_n_sns_w 1.0
set nor_n_enb_w 0.5
set logic_l     0.15

# FLOORPLAN
set gap         1.14    ;# nmos diffusion top to pmos diffusion bottom
set track_low   0.28    ;# above the nmos diffusion
set track_high  [expr {$gap - 0.32}]
set logic_pitch 0.75    ;# lets a drain wire pass between two gate contacts
set nor_pitch   1.0     ;# room for the two separate nmos of unequal width
set group_space 0.6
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
set logic_params [list l $logic_l topc 0 botc 0]
set nor_stretch [list nf 2 min_effl [expr {$nor_pitch - 0.29}]]
set nand_stretch [list nf 3 min_effl [expr {$logic_pitch - 0.29}]]
set g_nor_p [device rrm_sense_nor_p sky130_fd_pr__pfet_01v8 pfet \
    [dict merge $logic_params $nor_stretch [list w $nor_p_w]]]
set g_nor_ns [device rrm_sense_nor_ns sky130_fd_pr__nfet_01v8 nfet \
    [dict merge $logic_params [list nf 1 w $nor_n_sns_w]]]
set g_nor_ne [device rrm_sense_nor_ne sky130_fd_pr__nfet_01v8 nfet \
    [dict merge $logic_params [list nf 1 w $nor_n_enb_w]]]
set g_nand_p [device rrm_sense_nand_p sky130_fd_pr__pfet_01v8 pfet \
    [dict merge $logic_params $nand_stretch [list w $nand_p_w]]]
set g_nand_n [device rrm_sense_nand_n sky130_fd_pr__nfet_01v8 nfet \
    [dict merge $logic_params $nand_stretch [list w $nand_n_w]]]

# PLACEMENT
load rrm_sense -silent
set y_n 0.0
set y_p $gap
set y_low [expr {$y_n + $track_low}]
set y_high [expr {$y_n + $track_high}]

set sense_p_half [expr {$sense_p_nf * ($sense_p_l + 0.29) / 2.0 + 0.145}]
set sense_n_half [expr {$sense_n_nf * ($sense_n_l + 0.29) / 2.0 + 0.145}]
set sense_half [expr {max($sense_p_half, $sense_n_half)}]
set nor_half [expr {$nor_pitch + 0.145}]
set nand_half [expr {1.5 * $logic_pitch + 0.145}]

set x_rbl 0.0
set x_sense [expr {$x_rbl + 0.5 + $sense_half}]
set x_nor [expr {$x_sense + $sense_half + $group_space + $nor_half}]
set x_nand [expr {$x_nor + $nor_half + $group_space + $nand_half}]
set nor_f0 [expr {$x_nor - $nor_pitch / 2.0}]
set nor_f1 [expr {$x_nor + $nor_pitch / 2.0}]
set nand_f0 [expr {$x_nand - $logic_pitch}]
set nand_f1 $x_nand
set nand_f2 [expr {$x_nand + $logic_pitch}]

set c_mp [place rrm_sense_mp $g_mp $sense_p_nf $sense_p_l $x_sense $y_p bottom]
set c_mn [place rrm_sense_mn $g_mn $sense_n_nf $sense_n_l $x_sense $y_n top]
set c_nor_p [place rrm_sense_nor_p $g_nor_p 2 $logic_l $x_nor $y_p bottom]
set c_nor_ns [place rrm_sense_nor_ns $g_nor_ns 1 $logic_l $nor_f0 $y_n top]
set c_nor_ne [place rrm_sense_nor_ne $g_nor_ne 1 $logic_l $nor_f1 $y_n top]
set c_nand_p [place rrm_sense_nand_p $g_nand_p 3 $logic_l $x_nand $y_p bottom]
set c_nand_n [place rrm_sense_nand_n $g_nand_n 3 $logic_l $x_nand $y_n top]

set p_max [expr {max($p_finger, $nor_p_w, $nand_p_w)}]
set n_max [expr {max($n_finger, $nor_n_sns_w, $nor_n_enb_w, $nand_n_w)}]
set y_vdd [expr {$y_p + $p_max + $tap_space}]
set y_vss [expr {$y_n - $n_max - $tap_space}]
set x_left [expr {$x_rbl - 0.3}]
set x_right [expr {$x_nand + $nand_half + 0.3}]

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

# WORDLINE GATE
# nor pmos: wlg | sns | np | enb | vdd, nor nmos: vss | sns | wlg   wlg | enb | vss
# nand pmos: vdd | pd_n | enb | ro_en | vdd | wl_en | enb
# nand nmos: vss | pd_n | ne2 | ro_en | ne | wl_en | enb
lassign $c_nor_p nor_c0 nor_c1 nor_c2
lassign $c_nor_ns nor_vss_left nor_wlg_left
lassign $c_nor_ne nor_wlg_right nor_vss_right
lassign $c_nand_p nand_c0 nand_c1 nand_c2 nand_c3

foreach x [list $nor_f0 $nor_f1 $nand_f0 $nand_f1 $nand_f2] {
    rect poly [expr {$x - $logic_l / 2.0}] $y_n [expr {$x + $logic_l / 2.0}] $y_p
}
to_rail $nor_c2 $y_p $y_vdd
to_rail $nand_c0 $y_p $y_vdd
to_rail $nand_c2 $y_p $y_vdd
to_rail $nor_vss_left $y_n $y_vss
to_rail $nor_vss_right $y_n $y_vss
to_rail $nand_c0 $y_n $y_vss

# sns into the nor
poly_contact $nor_f0 $y_low
mcon_at $nor_f0 $y_low
rect met1 [lindex $sns_n 0] [expr {$y_low - 0.115}] [expr {$nor_f0 + 0.115}] [expr {$y_low + 0.115}]

# wlg
# The two nmos drains are joined on li across the gap and rise in the middle.
rect li [expr {$nor_wlg_left - 0.085}] [expr {$y_n - 0.15}] [expr {$nor_wlg_right + 0.085}] [expr {$y_n + 0.02}]
mcon_at $nor_c0 [expr {$y_p + 0.065}] [expr {$y_p + 0.065 - $y_high + 0.115}]
rect met1 [expr {$nor_c0 - 0.115}] [expr {$y_high - 0.115}] [expr {$nor_c1 + 0.115}] [expr {$y_high + 0.115}]
mcon_at $nor_c1 [expr {$y_n - 0.065}] 0.145 [expr {$y_high - $y_n + 0.065 + 0.115}]

# enb
poly_contact $nor_f1 $y_low
mcon_at $nor_f1 $y_low
mcon_at $nand_c1 [expr {$y_p + 0.065}] [expr {$y_p + 0.065 - $y_low + 0.115}]
mcon_at $nand_c3 [expr {$y_p + 0.065}] [expr {$y_p + 0.065 - $y_low + 0.115}]
mcon_at $nand_c3 [expr {$y_n - 0.065}] 0.145 [expr {$y_low - $y_n + 0.065 + 0.115}]
rect met1 [expr {$nor_f1 - 0.115}] [expr {$y_low - 0.115}] [expr {$nand_c3 + 0.115}] [expr {$y_low + 0.115}]

# pd_n, ro_en and wl_en
foreach x [list $nand_f0 $nand_f1 $nand_f2] {
    poly_contact $x $y_high
    mcon_at $x $y_high 0.145 0.285
}

# PORTS
proc pin {name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c met1
}
pin rbl $x_rbl [expr {$y_rbl + 0.15}]
pin sns [expr {($sns_right_hi + $nor_c0) / 2.0}] $y_low
pin wlg [expr {($nor_c0 + $nor_c1) / 2.0}] $y_high
pin pd_n $nand_f0 [expr {$y_high + 0.2}]
pin ro_en $nand_f1 [expr {$y_high + 0.2}]
pin wl_en $nand_f2 [expr {$y_high + 0.2}]
pin vdd [expr {($x_left + $x_right) / 2.0}] [expr {$y_vdd + 0.15}]
pin vss [expr {($x_left + $x_right) / 2.0}] [expr {$y_vss - 0.15}]

# OUTPUT
file mkdir build/layout
gds write build/layout/rrm_sense.gds
quit -noprompt
