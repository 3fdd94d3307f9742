# PAINT HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc mcon_at {x y {below 0.145} {above 0.145}} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect met1 [expr {$x - 0.115}] [expr {$y - $below}] [expr {$x + 0.115}] [expr {$y + $above}]
}

proc tap_strip {contact diffusion x1 x2 y} {
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect met1 [expr {$x1 - 0.1}] [expr {$y - 0.2}] [expr {$x2 + 0.1}] [expr {$y + 0.2}]
}
