# DEVICE SIZES
set unit_w      0.5
set unit_l      16.0
set base_w      6.0
set switch_w    0.42
set switch_l    0.15
set pre_w       2.0
set pre_l       0.15
set keep_w      0.42
set keep_l      1.0
set logic_w     0.42
set logic_l     0.15
set cap_w       2.5
set cap_l       2.5
set step_cap_w  {1.35 1.98 2.88 4.14 5.94}  ;# code bits 0 to 4
set step_cap_l  {1.35 1.98 2.88 4.14 5.94}

# LEG ROW
# One slot per unit, bottom to top: D dummy, R reference diode, 0 to 4 leg bit.
# Every group must be symmetric about the middle slot.
set row_order {D 4 R 3 4 2 4 R 3 4 1 4 R 3 4 2 4 R 3 4 R 0 R 4 3 R 4 2 4 3 R 4 1 4 3 R 4 2 4 3 R 4 D}

# FLOORPLAN
set slot_pitch  1.0     ;# 0.5 um of field between units leaves room to cut the dummy gates
set bus_pitch   1.2     ;# each leg bus lands on its own switch's source
set x_ibias     9.6
set x_leg0      10.8
set gap         1.14    ;# nmos diffusion top to pmos diffusion bottom in the strip
set tap_space   0.4

# HELPERS
source layout/common/draw.tcl

proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect met1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect met2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect met2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect met3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc via3_at {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect met3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect met4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Poly pad and contact, long in x.
proc poly_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

proc tap_column {x y1 y2 {with_metal 1}} {
    rect psc [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    rect psd [expr {$x - 0.085}] [expr {$y1 - 0.12}] [expr {$x + 0.085}] [expr {$y2 + 0.12}]
    if {$with_metal} {rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2}
}

proc to_rail {x y_from y_to} {
    rect li [expr {$x - 0.085}] [expr {min($y_from, $y_to)}] [expr {$x + 0.085}] [expr {max($y_from, $y_to)}]
}

# Draws one device in its own cell, centred on its gate. The cell names carry
# the block's name, so they stay unique in the assembled GDS.
proc device {name type params} {
    load $name -silent
    box values 0 0 0 0
    set fixed {guard 0 viasrc 0 viadrn 0 viagate 0 full_metal 0 min_allc 0 topc 0 botc 0 nf 1}
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $fixed $params]
}

proc place {name x y args} {
    load rrm_drive
    getcell $name {*}$args child 0 0 parent ${x}um ${y}um
}

# ROW CHECK
set slots [llength $row_order]
set middle [expr {($slots - 1) / 2.0}]
foreach {group count} {R 10 0 1 1 2 2 4 3 8 4 16} {
    set found [lsearch -all $row_order $group]
    if {[llength $found] != $count} {error "row_order holds [llength $found] of group $group, not $count"}
    set sum 0.0
    foreach slot $found {set sum [expr {$sum + $slot}]}
    if {abs($sum / $count - $middle) > 1e-9} {error "group $group is off the row's middle"}
}

# DEVICES
device rrm_drive_unit sky130_fd_pr__nfet_01v8 [list w $unit_w l $unit_l]
device rrm_drive_nsw sky130_fd_pr__nfet_01v8 [list w $switch_w l $switch_l]
device rrm_drive_nlogic sky130_fd_pr__nfet_01v8 [list w $logic_w l $logic_l]
device rrm_drive_plogic sky130_fd_pr__pfet_01v8 [list w $logic_w l $logic_l]
device rrm_drive_keep sky130_fd_pr__pfet_01v8 [list w $keep_w l $keep_l]
device rrm_drive_pre sky130_fd_pr__pfet_01v8 [list w $pre_w l $pre_l]
load rrm_drive_cap -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw \
    [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $cap_w l $cap_l]]
foreach bit {0 1 2 3 4} {
    load rrm_drive_step$bit -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w [lindex $step_cap_w $bit] l [lindex $step_cap_l $bit]]]
}

load rrm_drive -silent

# COORDINATES
# Units lie along y with their 16 um channels along x, sources on the left.
set x_source [expr {-$unit_l / 2.0 - 0.145}]
set x_drain [expr {$unit_l / 2.0 + 0.145}]
set x_gate_end [expr {$unit_l / 2.0}]
set x_tap [expr {$x_source - 1.355}]
set x_left [expr {$x_tap - 0.5}]
set x_bar [expr {$x_source + 0.195}]
set x_poly_contact [expr {$x_drain + 0.555}]
proc slot_y {slot} {return [expr {$slot * $::slot_pitch}]}
set y_top_slot [slot_y [expr {$slots - 1}]]
set y_tap_low -1.3
set y_tap_high [expr {$y_top_slot + 1.3}]

set base_units [expr {round($base_w / $unit_w)}]
set y_base_top [expr {$y_tap_low - 1.0}]
set y_base_bottom [expr {$y_base_top - ($base_units - 1) * $slot_pitch}]
set y_base [expr {($y_base_top + $y_base_bottom) / 2.0}]

set y_vdd [expr {$y_base_bottom - $unit_w / 2.0 - 0.9}]
set y_p [expr {$y_vdd - $tap_space - $pre_w}]
set y_n [expr {$y_p - $gap}]
set y_low [expr {$y_n + 0.28}]
set y_pin [expr {$y_n + 0.76}]
set y_rbl [expr {$y_n - $switch_w - 0.3}]
set y_vss [expr {$y_n - $switch_w - 0.89}]
set y_n_mid [expr {$y_n - $logic_w / 2.0}]
set y_p_mid [expr {$y_p + $logic_w / 2.0}]

set legs {0 1 2 3 4}
foreach k $legs {set x_bus($k) [expr {$x_leg0 + $k * $bus_pitch}]}
set x_bus(R) $x_ibias
set x_clamp [expr {$x_ibias + 0.22}]
set x_enable [expr {$x_ibias - 1.4}]
set x_pre [expr {$x_bus(4) + 0.82}]
set x_right [expr {$x_pre + 0.8}]

# LEG ROW
for {set slot 0} {$slot < $slots} {incr slot} {
    place rrm_drive_unit 0 [slot_y $slot]
    mcon_at $x_source [slot_y $slot]
}

# gate line: the field between active units is filled with poly
for {set slot 1} {$slot < $slots - 2} {incr slot} {
    rect poly -$x_gate_end [expr {[slot_y $slot] + $unit_w / 2.0 + 0.13}] \
        $x_gate_end [expr {[slot_y [expr {$slot + 1}]] - $unit_w / 2.0 - 0.13}]
}

# gate line taps beside the middle unit, out past the drain ends
foreach y [list [expr {[slot_y $middle] - $slot_pitch / 2.0}] [expr {[slot_y $middle] + $slot_pitch / 2.0}]] {
    rect poly [expr {$x_gate_end - 0.1}] [expr {$y - 0.135}] [expr {$x_poly_contact + 0.165}] [expr {$y + 0.135}]
    poly_contact $x_poly_contact $y
    mcon_at $x_poly_contact $y
    rect met1 [expr {$x_poly_contact - 0.145}] [expr {$y - 0.115}] [expr {$x_ibias + 0.16}] [expr {$y + 0.115}]
    via1_at $x_ibias $y
}

# drains onto their buses
set y_group_top(R) 0
foreach k $legs {set y_group_top($k) 0}
for {set slot 1} {$slot < $slots - 1} {incr slot} {
    set group [lindex $row_order $slot]
    set y [slot_y $slot]
    set x_end $x_bus($group)
    mcon_at $x_drain $y
    rect met1 [expr {$x_drain - 0.145}] [expr {$y - 0.115}] [expr {$x_end + 0.16}] [expr {$y + 0.115}]
    via1_at $x_end $y
    set y_group_top($group) [expr {max($y_group_top($group), $y)}]
}

# dummies: drain, source and gate at vss
foreach {slot y_tap side} [list 0 $y_tap_low -1 [expr {$slots - 1}] $y_tap_high 1] {
    set y [slot_y $slot]
    set y_contact [expr {$y + $side * 0.65}]
    rect poly -0.165 [expr {min($y + $side * 0.3, $y_contact - 0.135)}] 0.165 [expr {max($y + $side * 0.3, $y_contact + 0.135)}]
    rect pc -0.085 [expr {$y_contact - 0.085}] 0.085 [expr {$y_contact + 0.085}]
    to_rail 0 $y_contact $y_tap
    rect li -0.165 [expr {$y_contact - 0.085}] 0.165 [expr {$y_contact + 0.085}]
    to_rail $x_drain $y $y_tap
}

# SUBSTRATE TAPS
# The drain ends need taps of their own, as the left column is over 15 um away.
set x_tap_right [expr {$x_poly_contact + 0.5}]
tap_strip psc psd $x_tap $x_tap_right $y_tap_low
tap_strip psc psd $x_tap $x_tap_right $y_tap_high
tap_column $x_tap $y_vss $y_tap_high
tap_column $x_tap_right [expr {$y_base_bottom - 0.3}] $y_tap_high 0
tap_strip psc psd $x_tap $x_right $y_vss
rect met1 $x_left [expr {$y_vss - 0.2}] $x_bar [expr {$y_tap_high + 0.2}]

# BASE LEG
# Twelve units rather than one wide device, because the kit's models are
# binned on width and a 6 um device carries about 27% more than twelve 0.5 um units.
for {set unit 0} {$unit < $base_units} {incr unit} {
    set y [expr {$y_base_top - $unit * $slot_pitch}]
    place rrm_drive_unit 0 $y
    mcon_at $x_source $y
    mcon_at $x_drain $y
    if {$unit > 0} {
        rect poly -$x_gate_end [expr {$y + $unit_w / 2.0 + 0.13}] $x_gate_end [expr {$y + $slot_pitch - $unit_w / 2.0 - 0.13}]
    }
}
rect met1 [expr {$x_drain - 0.16}] [expr {$y_base_bottom - 0.145}] [expr {$x_drain + 0.16}] [expr {$y_base_top + 0.145}]
via1_at $x_drain [expr {$y_base - 1.5}]

# gate tap in the middle gap
set y $y_base
rect poly [expr {$x_gate_end - 0.1}] [expr {$y - 0.135}] [expr {$x_poly_contact + 0.165}] [expr {$y + 0.135}]
poly_contact $x_poly_contact $y
mcon_at $x_poly_contact $y
rect met1 [expr {$x_poly_contact - 0.145}] [expr {$y - 0.115}] [expr {$x_ibias + 0.16}] [expr {$y + 0.115}]
via1_at $x_ibias $y

# MIM
# The top plate leaves upwards on metal4 to an rbl stack clear of the bottom plate.
set x_cap [expr {$x_drain - 4.645}]
set y_cap [expr {$y_base - 0.2}]
place rrm_drive_cap $x_cap $y_cap
set y_stack [expr {$y_cap + $cap_l / 2.0 + 0.65}]
set x_stub [expr {$x_cap + $cap_w / 2.0 - 2.0}]
rect met4 $x_stub [expr {$y_cap + $cap_l / 2.0 - 0.3}] [expr {$x_stub + 1.0}] [expr {$y_stack + 0.2}]
rect met4 $x_stub [expr {$y_stack - 0.2}] [expr {$x_drain + 0.2}] [expr {$y_stack + 0.2}]
via3_at $x_drain $y_stack
via2_at $x_drain $y_stack

# bottom plate out to the vss bar
set x_plate_via [expr {$x_tap + 0.3}]
rect met3 [expr {$x_plate_via - 0.3}] [expr {$y_cap - 0.6}] [expr {$x_cap - $cap_w / 2.0 - 0.8}] [expr {$y_cap + 0.6}]
via2_at $x_plate_via [expr {$y_cap - 0.3}]
rect met2 [expr {$x_plate_via - 0.185}] [expr {$y_cap - 0.45}] [expr {$x_plate_via + 0.185}] [expr {$y_cap + 0.45}]
via1_at $x_plate_via [expr {$y_cap + 0.3}]

# RBL
rect met2 [expr {$x_drain - 0.16}] [expr {$y_rbl - 0.16}] [expr {$x_drain + 0.16}] [expr {$y_stack + 0.14}]
rect met2 [expr {$x_drain - 0.16}] [expr {$y_rbl - 0.16}] [expr {$x_pre - 0.06}] [expr {$y_rbl + 0.16}]

# BUSES
foreach group {R 0 1 2 3 4} {
    rect met2 [expr {$x_bus($group) - 0.16}] [expr {$y_n_mid - 0.16}] \
        [expr {$x_bus($group) + 0.16}] [expr {$y_group_top($group) + 0.13}]
}

# SWITCHES
foreach k $legs {
    set x_source_sw $x_bus($k)
    set x_gate_sw [expr {$x_source_sw + 0.22}]
    set x_drain_sw [expr {$x_source_sw + 0.44}]
    place rrm_drive_nsw $x_gate_sw $y_n_mid
    mcon_at $x_source_sw $y_n_mid
    via1_at $x_source_sw $y_n_mid
    rect mcon [expr {$x_drain_sw - 0.085}] [expr {$y_n_mid - 0.085}] [expr {$x_drain_sw + 0.085}] [expr {$y_n_mid + 0.085}]
    rect met1 [expr {$x_drain_sw - 0.13}] [expr {$y_rbl - 0.16}] [expr {$x_drain_sw + 0.13}] [expr {$y_n_mid + 0.145}]
    via1_at $x_drain_sw $y_rbl
    rect poly [expr {$x_gate_sw - 0.075}] $y_n [expr {$x_gate_sw + 0.075}] $y_pin
    poly_contact $x_gate_sw $y_pin
    mcon_at $x_gate_sw $y_pin 0.145 0.285
}

# STRIP WELL AND TAPS
rect nwell [expr {$x_enable - 0.9}] [expr {$y_p - 0.5}] [expr {$x_right + 0.3}] [expr {$y_vdd + 0.45}]
tap_strip nsc nsd [expr {$x_enable - 0.6}] $x_right $y_vdd

# ENABLE
place rrm_drive_nlogic $x_enable $y_n_mid
place rrm_drive_plogic $x_enable $y_p_mid
set x_supply_en [expr {$x_enable - 0.22}]
set x_enb [expr {$x_enable + 0.22}]
to_rail $x_supply_en $y_n $y_vss
to_rail $x_supply_en $y_p $y_vdd
rect poly [expr {$x_enable - 0.075}] $y_n [expr {$x_enable + 0.075}] $y_p
set x_ro_en [expr {$x_enable - 0.6}]
rect poly $x_ro_en [expr {$y_pin - 0.075}] $x_enable [expr {$y_pin + 0.075}]
poly_contact $x_ro_en $y_pin
mcon_at $x_ro_en $y_pin 0.145 0.285
rect mcon [expr {$x_enb - 0.085}] [expr {$y_n_mid - 0.085}] [expr {$x_enb + 0.085}] [expr {$y_n_mid + 0.085}]
rect mcon [expr {$x_enb - 0.085}] [expr {$y_p_mid - 0.085}] [expr {$x_enb + 0.085}] [expr {$y_p_mid + 0.085}]
rect met1 [expr {$x_enb - 0.115}] [expr {$y_n_mid - 0.145}] [expr {$x_enb + 0.115}] [expr {$y_p_mid + 0.145}]
rect met1 [expr {$x_enb - 0.115}] [expr {$y_low - 0.115}] [expr {$x_clamp + 0.145}] [expr {$y_low + 0.115}]

# CLAMP AND KEEPER
# One gate line runs from the clamp up into the keeper.
place rrm_drive_nlogic $x_clamp $y_n_mid
place rrm_drive_keep $x_clamp $y_p_mid
mcon_at $x_ibias $y_n_mid
via1_at $x_ibias $y_n_mid
to_rail [expr {$x_clamp + 0.22}] $y_n $y_vss
rect poly [expr {$x_clamp - 0.075}] $y_n [expr {$x_clamp + 0.075}] $y_p
poly_contact $x_clamp $y_low
mcon_at $x_clamp $y_low
set x_keep_source [expr {$x_clamp - $keep_l / 2.0 - 0.145}]
set x_rblb [expr {$x_clamp + $keep_l / 2.0 + 0.145}]
to_rail $x_keep_source $y_p $y_vdd
mcon_at $x_rblb $y_p_mid 0.145 0.3

# PRECHARGE
set y_pre [expr {$y_p + $pre_w / 2.0}]
set x_pre_drain [expr {$x_pre - 0.22}]
set x_pre_source [expr {$x_pre + 0.22}]
place rrm_drive_pre $x_pre $y_pre
foreach x [list $x_pre_drain $x_pre_source] {
    rect mcon [expr {$x - 0.085}] [expr {$y_p + 0.3}] [expr {$x + 0.085}] [expr {$y_p + $pre_w - 0.3}]
}
rect met1 [expr {$x_pre_drain - 0.115}] [expr {$y_p + 0.24}] [expr {$x_pre_drain + 0.115}] [expr {$y_p + $pre_w - 0.24}]
rect met1 [expr {$x_pre_source - 0.115}] [expr {$y_p + 0.24}] [expr {$x_pre_source + 0.115}] $y_vdd
via1_at $x_pre_drain $y_pre
rect met2 [expr {$x_pre_drain - 0.16}] [expr {$y_rbl - 0.16}] [expr {$x_pre_drain + 0.16}] $y_pre
rect poly [expr {$x_pre - 0.075}] $y_pin [expr {$x_pre + 0.075}] $y_p
poly_contact $x_pre $y_pin
mcon_at $x_pre $y_pin 0.145 0.285

# CODE-STEP INVERTERS
# A second pmos row sits on the strip's vdd rail, with its nmos row and a vss tap
# strip above it, in the free field under the buses. Each inverter's gate lies
# under its own leg bus, and code and codeb climb in the gaps beside it.
set y_step_p [expr {$y_vdd + $tap_space + $logic_w / 2.0}]
set y_step_n [expr {$y_step_p + $logic_w + $gap}]
set y_step_gate [expr {($y_step_p + $y_step_n) / 2.0}]
set y_step_out [expr {$y_step_n + $logic_w / 2.0 + 0.35}]
set y_step_vss [expr {$y_step_out + 0.55}]
set y_code_jog [expr {$y_vdd - 0.95}]
rect nwell [expr {$x_bus(0) - 0.9}] [expr {$y_vdd + 0.4}] [expr {$x_right + 0.3}] [expr {$y_step_p + $logic_w / 2.0 + 0.5}]
tap_strip psc psd $x_tap_right [expr {$x_bus(4) + 0.4}] $y_step_vss

foreach k $legs {
    set x_gate $x_bus($k)
    set x_input [expr {$x_gate - 0.57}]
    set x_output [expr {$x_gate + 0.22}]
    set x_stack [expr {$x_gate + 0.63}]
    place rrm_drive_plogic $x_gate $y_step_p
    place rrm_drive_nlogic $x_gate $y_step_n
    rect poly [expr {$x_gate - 0.075}] $y_step_p [expr {$x_gate + 0.075}] $y_step_n
    to_rail [expr {$x_gate - 0.22}] $y_step_p $y_vdd
    to_rail [expr {$x_gate - 0.22}] $y_step_n $y_step_vss

    # code from the switch's gate pad, over the vdd rail on metal2
    # The riser is narrowed on its right to clear the precharge drain's via beside leg 4.
    rect met1 [expr {$x_output - 0.115}] [expr {$y_pin - 0.145}] [expr {$x_output + 0.025}] [expr {$y_code_jog + 0.115}]
    rect met1 [expr {$x_input - 0.13}] [expr {$y_code_jog - 0.115}] [expr {$x_output + 0.115}] [expr {$y_code_jog + 0.115}]
    via1_at $x_input $y_code_jog
    rect met2 [expr {$x_input - 0.16}] [expr {$y_code_jog - 0.13}] [expr {$x_input + 0.16}] [expr {$y_step_gate + 0.13}]
    via1_at $x_input $y_step_gate
    mcon_at $x_input $y_step_gate
    poly_contact $x_input $y_step_gate
    rect poly $x_input [expr {$y_step_gate - 0.075}] $x_gate [expr {$y_step_gate + 0.075}]

    # codeb up to metal3
    foreach y [list $y_step_p $y_step_n] {
        rect mcon [expr {$x_output - 0.085}] [expr {$y - 0.085}] [expr {$x_output + 0.085}] [expr {$y + 0.085}]
    }
    rect met1 [expr {$x_output - 0.115}] [expr {$y_step_p - 0.145}] [expr {$x_output + 0.115}] [expr {$y_step_out + 0.115}]
    rect met1 [expr {$x_output - 0.115}] [expr {$y_step_out - 0.115}] [expr {$x_stack + 0.13}] [expr {$y_step_out + 0.115}]
    via1_at $x_stack $y_step_out
    via2_at $x_stack $y_step_out
    set x_codeb($k) $x_stack
}

# CODE-STEP MIMS
# A column over the leg row, rotated so that each bottom plate's own via3 strip
# faces away from the buses. The kit's generator puts the capm centre 0.73 um
# left of the cell origin, and the bottom plates stay 1.34 um clear of any
# other capm (capm.11).
set x_step_right 7.5
set y_step_next 0.0
set x_spine $x_ibias
foreach k $legs {
    set side_w [lindex $step_cap_w $k]
    set side_l [lindex $step_cap_l $k]
    set y [expr {$y_step_next + $side_l / 2.0}]
    place rrm_drive_step$k [expr {$x_step_right - $side_w / 2.0 - 0.73}] $y 180
    set y_step($k) $y
    set y_step_next [expr {$y + $side_l / 2.0 + 1.6}]

    # top plate to the ibias spine
    rect met4 [expr {$x_step_right - $side_w / 2.0}] [expr {$y - 0.2}] [expr {$x_spine + 0.2}] [expr {$y + 0.2}]

    # bottom plate to its inverter
    rect met3 [expr {$x_step_right}] [expr {$y - 0.15}] [expr {$x_codeb($k) + 0.15}] [expr {$y + 0.15}]
    rect met3 [expr {$x_codeb($k) - 0.15}] $y_step_out [expr {$x_codeb($k) + 0.15}] [expr {$y + 0.15}]
}

# ibias spine, dropped onto the ibias bus between the gate line taps
set y_spine_via [slot_y $middle]
rect met4 [expr {$x_spine - 0.2}] [expr {$y_step(0) - 0.2}] [expr {$x_spine + 0.2}] [expr {$y_spine_via + 0.2}]
via3_at $x_spine $y_spine_via
via2_at $x_spine $y_spine_via

# PORTS
proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
pin rbl met1 [expr {$x_drain + 0.13}] [expr {$y_base + 0.5}]
pin ibias met2 $x_ibias [expr {$y_group_top(R) - 0.5}]
foreach k $legs {pin code$k met1 [expr {$x_bus($k) + 0.22}] [expr {$y_pin + 0.1}]}
pin pd_n met1 $x_pre [expr {$y_pin + 0.1}]
pin ro_en met1 $x_ro_en [expr {$y_pin + 0.1}]
pin rblb met1 $x_rblb [expr {$y_p_mid + 0.12}]
pin vdd met1 [expr {($x_enable + $x_right) / 2.0}] [expr {$y_vdd + 0.15}]
pin vss met1 [expr {($x_left + $x_bar) / 2.0}] [expr {[slot_y $middle] + 0.5}]

# OUTPUT
file mkdir build/layout
gds write build/layout/rrm_drive.gds
quit -noprompt
