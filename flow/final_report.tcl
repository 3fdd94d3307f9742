# SLACK AT EACH CORNER
# Read by run_flow.py, on the extracted parasitics of the stock final report.
set figures $::env(REPORTS_DIR)/6_figures.rpt
set stream [open $figures w]
close $stream

proc add_line { file line } {
    set stream [open $file a]
    puts $stream $line
    close $stream
}

foreach corner $::env(CORNERS) {
    add_line $figures "corner $corner max"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $figures
    add_line $figures "corner $corner min"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $figures
}

# ANTENNAS AND OPEN NETS
set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.rpt]

# A signal net that joins two or more pins and has no wire is unrouted.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL"} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}

add_line $figures "antenna nets $antenna_nets"
add_line $figures "unrouted nets $unrouted"
