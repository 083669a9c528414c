# ------------------------------------------------------------------------
# report.tcl    timing and antenna reports of the routed calibration FSM
# ------------------------------------------------------------------------
# Run by flow/run.sh in openroad, on the flow's final database and the
# parasitics that its final step extracted, with the kit's slow and fast
# Liberty and the project's SDC. Writes one report for flow/figures.py,
# in sections that each start with a "### " line:
#   parasitics slow, parasitics fast   report_parasitic_annotation
#   dangling                           driver pins whose net has no load
#   check_setup                        check_setup -verbose
#   max slow, max fast, min slow, min fast
#                                      report_checks, worst path of each group
# then "antenna_violations = N" from check_antennas and "report complete".
# Environment: REPORT_DB, REPORT_SPEF, REPORT_SDC, REPORT_OUT,
# SLOW_LIB_FILES, FAST_LIB_FILES.

foreach name {REPORT_DB REPORT_SPEF REPORT_SDC REPORT_OUT SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "report.tcl: $name is not set"
    }
}

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }

read_db $::env(REPORT_DB)
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]

# The SDC sets the same derates. They are set again here so that the
# figures hold the 5 % whatever the SDC says.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# One extraction, from the platform's RCX rules, serves both corners.
foreach corner {slow fast} {
    read_spef -corner $corner $::env(REPORT_SPEF)
}

set out $::env(REPORT_OUT)
sta::redirect_file_begin $out

foreach corner {slow fast} {
    puts "### parasitics $corner"
    report_parasitic_annotation -report_unannotated
}

# A driver with no load has no parasitics to annotate: these are the only
# unannotated drivers that figures.py lets pass.
puts "### dangling"
foreach pin [get_pins -hierarchical *] {
    if {[get_property $pin direction] ne "output"} continue
    set net [get_nets -quiet -of_objects $pin]
    set loads 0
    if {$net ne "" && $net ne "NULL"} {
        set loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
        incr loads [llength [get_ports -quiet -of_objects $net]]
    }
    if {$loads == 0} { puts [get_full_name $pin] }
}

puts "### check_setup"
check_setup -verbose

foreach side {max min} {
    foreach corner {slow fast} {
        puts "### $side $corner"
        report_checks -path_delay $side -corner $corner -group_path_count 1 \
            -fields {slew cap} -digits 4
    }
}
sta::redirect_file_end

set antenna [check_antennas]
set file [open $out a]
puts $file "### antenna"
puts $file "antenna_violations = $antenna"
puts $file "report complete"
close $file
