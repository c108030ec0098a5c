# ============================================================================
# sta.tcl               Routed timing of the trim logic at one corner
# ============================================================================

proc fail {message} {
    puts stderr "sta: $message"
    exit 1
}

foreach name {STA_CORNER STA_LIBERTY STA_ODB STA_SPEF STA_SDC STA_REPORTS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set corner  $::env(STA_CORNER)
set reports $::env(STA_REPORTS)
foreach name {STA_LIBERTY STA_ODB STA_SPEF STA_SDC} {
    if {![file readable $::env($name)]} { fail "cannot read $::env($name)" }
}

# ----------------------------------------------------------------------------
# Design at one corner
# ----------------------------------------------------------------------------

read_liberty $::env(STA_LIBERTY)
read_db      $::env(STA_ODB)
read_sdc     $::env(STA_SDC)
read_spef    $::env(STA_SPEF)

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set sta_recovery_removal_checks_enabled 1

# ----------------------------------------------------------------------------
# Constraint checks
# ----------------------------------------------------------------------------

if {![check_setup -verbose]} { fail "check_setup found unconstrained or unclocked logic at $corner" }

# Unloaded outputs (tie cells' spare pins, the tree's dummy loads) carry no
# parasitics and are let pass. Every driver of a load must be annotated.
report_parasitic_annotation -report_unannotated > $reports/sta_${corner}_annotation.rpt
set file [open $reports/sta_${corner}_annotation.rpt]
set lines [split [read $file] "\n"]
close $file
set summaries [lsearch -all -regexp $lines {^Found \d+ (partially )?unannotated drivers}]
if {[llength $summaries] != 2} { fail "no parasitic annotation summary at $corner" }
if {![regexp {^Found 0 partially} [lindex $lines [lindex $summaries 1]]]} {
    fail "partially annotated drivers at $corner"
}
set missing 0
foreach name [lrange $lines [lindex $summaries 0]+1 [lindex $summaries 1]-1] {
    set name [string trim $name]
    if {$name eq ""} continue
    set pin [sta::find_pin $name]
    if {$pin eq "NULL"} { fail "unknown pin $name in the annotation report" }
    set net [$pin net]
    if {$net eq "NULL"} continue
    set pins [$net pin_iterator]
    while {[$pins has_next]} {
        if {[[$pins next] is_load]} { incr missing; break }
    }
    $pins finish
}
if {$missing > 0} { fail "$missing loaded drivers without parasitics at $corner" }

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 10 -sort_by_slack -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $reports/sta_${corner}_setup.rpt
report_checks -path_delay min -group_path_count 10 -sort_by_slack -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $reports/sta_${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
    > $reports/sta_${corner}_electrical.rpt

foreach {side check} {max setup min hold} {
    if {[llength [find_timing_paths -path_delay $side]] == 0} { fail "no $check path at $corner" }
    set slack [sta::worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        fail "no finite $check slack at $corner"
    }
    # Round down, so that a slack just under zero never prints as zero.
    puts [format "%s_slack_%s_ns = %.3f" $check $corner [expr {floor($slack * 1000.0) / 1000.0}]]
}

# ----------------------------------------------------------------------------
# Cells and area
# ----------------------------------------------------------------------------
# Fill and tap cells are left out of both figures.

set count 0
set area  0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
    incr count
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
if {$count == 0} { fail "no cells in [file tail $::env(STA_ODB)]" }
puts [format "cell_count = %d" $count]
puts [format "area_um2 = %.1f" [expr {$area / $micron / $micron}]]
