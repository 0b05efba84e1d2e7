# Read by run.py
proc figure {name value} {
    puts "figure $name $value"
}

proc require_file {path} {
    if {![file readable $path]} {
        puts stderr "missing: $path"
        exit 1
    }
}

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
foreach path [list $results/6_final.odb $results/6_final.spef $::env(CAL_SEARCH_SDC)] {
    require_file $path
}

# LIBERTY AT BOTH CORNERS
define_corners slow fast
foreach corner {slow fast} {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}

# LAYOUT, PARASITICS, CONSTRAINTS
# The SPEF goes in before the SDC, because the port budgets are taken from
# the clock arrival with these parasitics.
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(CAL_SEARCH_SDC)

# SLACK
foreach corner {slow fast} {
    figure setup_slack_${corner}_ns [worst_slack -corner $corner -max]
    figure hold_slack_${corner}_ns [worst_slack -corner $corner -min]
}
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3

# ELECTRICAL LIMITS
# Pins are counted once even where both corners break a limit. The counting
# calls of OpenSTA (max_fanout_violation_count) crash with two corners loaded,
# so the violator reports are read instead.
proc violators {check} {
    set pins {}
    foreach corner {slow fast} {
        sta::redirect_string_begin
        report_check_types -$check -corner $corner -violators
        set text [sta::redirect_string_end]
        puts $text
        foreach line [split $text "\n"] {
            if {[regexp {^\s*(\S+)\s.*\(VIOLATED\)\s*$} $line -> pin]} {
                dict set pins $pin 1
            }
        }
    }
    return [dict size $pins]
}
figure max_slew [violators max_slew]
figure max_capacitance [violators max_capacitance]
figure max_fanout [violators max_fanout]

# ANTENNAS
figure antenna [check_antennas -report_file $reports/measure_antennas.log]

# ROUTING DRC
# The final layout is checked again, fill cells included. The report's
# entries must agree with the markers that the check leaves in the database.
set drc_file $reports/measure_drc.rpt
file delete -force $drc_file
drt::check_drc -output_file $drc_file
require_file $drc_file
set stream [open $drc_file]
set entries [regexp -all -line {^violation type:} [read $stream]]
close $stream
set category [[ord::get_db_block] findMarkerCategory DRC]
set markers [expr {$category eq "NULL" ? 0 : [$category getMarkerCount]}]
if {$entries != $markers} {
    puts stderr "DRC report lists $entries violations, the database holds $markers"
    exit 1
}
figure drc $markers

# UNROUTED NETS
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terminals < 2} continue
    if {[$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
figure unrouted $unrouted

# SIZE
set registers 0
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} continue
    incr cells
    if {[$master isSequential]} { incr registers }
}
figure cells $cells
figure registers $registers
set core [$block getCoreArea]
figure core_area_um2 [expr {[$block dbuToMicrons [$core dx]] * [$block dbuToMicrons [$core dy]]}]
