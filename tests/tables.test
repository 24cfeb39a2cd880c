# Results tables on known answers

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. doc tables.tcl]

set limits {
[[spec]]
name = "spur"
figure = "vcobuf.supply_spur_dbc"
max = -40
unit = "dBc"

[[spec]]
name = "range"
figure = "vco.f_high_ghz"
min = 3.9375
unit = "GHz"

[[spec]]
name = "area"
figure = "model.area_mm2"
stretch = true
unit = "mm2"
}

test rows-read "rows, limits and flags are read" -body {
    set rows [tables::rows $limits]
    list [llength $rows] [dict get [lindex $rows 0] max] [dict get [lindex $rows 1] min] [dict get [lindex $rows 2] stretch]
} -result {3 -40 3.9375 1}

test rows-garbled "a limit that is no number fails" -body {
    tables::rows "\[\[spec\]\]\nname = \"x\"\nfigure = \"a.b\"\nmax = lots\n"
} -returnCodes error -match glob -result {*is not a number}

test rows-none "a file without rows fails" -body {
    tables::rows "kind = \"models\"\n"
} -returnCodes error -result {no [[spec]] rows found}

test worst-max-both-orders "a max row takes the largest, negative values in both orders" -body {
    set row [lindex [tables::rows $limits] 0]
    list [lindex [tables::worst $row {{typ -50.2} {fast -38.1} {slow -51.0}}] 0] \
         [lindex [tables::worst $row {{slow -51.0} {fast -38.1} {typ -50.2}}] 0]
} -result {fast fast}

test worst-min-both-orders "a min row takes the smallest, in both orders" -body {
    set row [lindex [tables::rows $limits] 1]
    list [lindex [tables::worst $row {{typ 4.1} {slow 3.9} {fast 4.3}}] 0] \
         [lindex [tables::worst $row {{fast 4.3} {slow 3.9} {typ 4.1}}] 0]
} -result {slow slow}

test worst-reported-magnitude "a reported row takes the largest magnitude, negative in both orders" -body {
    set row [lindex [tables::rows $limits] 2]
    list [lindex [tables::worst $row {{typ -8.6} {slow 3.0}}] 0] [lindex [tables::worst $row {{slow 3.0} {typ -8.6}}] 0]
} -result {typ typ}

test values-read "values.csv is read by row" -body {
    set values [tables::values "row,where,value,unit,netlist\nspur,typ,-50.1,dBc,configured\nspur,fast,-38.2,dBc,configured\n"]
    dict get $values spur
} -result {{typ -50.1 configured} {fast -38.2 configured}}

test values-garbled "a garbled line of values.csv fails" -body {
    tables::values "row,where,value,unit,netlist\nspur,typ,abc,dBc,configured\n"
} -returnCodes error -match glob -result {*is not a number}

test values-header "an unknown header fails" -body {
    tables::values "a,b\n1,2\n"
} -returnCodes error -match glob -result {values.csv has an unknown header*}

test table-status "met, unmet with its open reason, and a row with no figure" -body {
    set rows [tables::rows $limits]
    set values [tables::values "row,where,value,unit,netlist\nspur,typ,-50.1,dBc,configured\nspur,fast,-38.2,dBc,configured\nrange,slow,4.06,GHz,configured\n"]
    set open [tables::pending "virga:spec:spur   K is high at fast\n# comment\n"]
    lmap line [tables::table $rows $values $open] { lindex $line 3 }
} -result {{unmet, open: K is high at fast; no figure at slow, cold, hot} {met; no figure at typ, fast, cold, hot} {no figure}}

test table-config "a row of another configuration takes its open reason under that name" -body {
    set rows [tables::rows $limits]
    set values [tables::values "row,where,value,unit,netlist\nspur,typ,-38.2,dBc,layout\n"]
    set open [tables::pending "virga:spec:spur   not this one\ndtc:spec:spur   drawn spur high\n"]
    lmap line [lrange [tables::table $rows $values $open dtc] 0 0] { list [lindex $line 3] [lindex $line 4] }
} -result {{{unmet, open: drawn spur high; no figure at slow, fast, cold, hot} {extracted layout}}}

test table-drawn "a bench that simulates the drawn DTC names its extracted layout" -body {
    set tables::drawn {dtc model loop}
    set result [list [tables::source {figure dtc.step_max_ps} schematic] [tables::source {figure loop.freq_error_ppm} schematic] \
        [tables::source {figure vco.fmin_ghz} schematic]]
    set tables::drawn {}
    set result
} -result {{extracted layout} {schematic, DTC extracted layout} schematic}

test cpu-read "the children's times are summed" -setup {
    set folder [makeDirectory tables_run]
    file mkdir [file join $folder spec vco typ]
    set channel [open [file join $folder spec vco typ cpu_time.txt] w]
    puts $channel "0m0.010s 0m0.002s\n2m3.500s 0m1.500s"
    close $channel
} -body {
    tables::cpu $folder
} -cleanup {
    removeDirectory tables_run
} -result {{vco typ 125.0}}

test cpu-garbled "an unreadable times file fails" -setup {
    set folder [makeDirectory tables_bad]
    file mkdir [file join $folder spec vco typ]
    set channel [open [file join $folder spec vco typ cpu_time.txt] w]
    puts $channel "garbage"
    close $channel
} -body {
    tables::cpu $folder
} -cleanup {
    removeDirectory tables_bad
} -returnCodes error -match glob -result {*cannot read the children's times}

test figures-read "bench figures are read by corner, other lines skipped" -setup {
    set folder [makeDirectory tables_figures]
    foreach corner {typ slow} value {2.78 5.16} {
        file mkdir [file join $folder spec vcobuf $corner]
        set channel [open [file join $folder spec vcobuf $corner command.log] w]
        puts $channel "bench: running vcobuf\nk_mhz_per_v = $value\nsupply_spur_dbc = -57.1"
        close $channel
    }
} -body {
    set found [tables::figures $folder]
    list [dict get $found vcobuf k_mhz_per_v typ] [dict get $found vcobuf k_mhz_per_v slow] [dict exists $found vcobuf k_mhz_per_v fast]
} -cleanup {
    removeDirectory tables_figures
} -result {2.78 5.16 0}

test figures-nan "a NaN figure fails" -setup {
    set folder [makeDirectory tables_nan]
    file mkdir [file join $folder spec vco typ]
    set channel [open [file join $folder spec vco typ command.log] w]
    puts $channel "f_low_ghz = nan"
    close $channel
} -body {
    tables::figures $folder
} -cleanup {
    removeDirectory tables_nan
} -returnCodes error -match glob -result {*is not a finite number}

test cpu-faults "a fault's runs are named with the fault" -setup {
    set folder [makeDirectory tables_fault]
    file mkdir [file join $folder spec dtc typ] [file join $folder faults unit_grounded run spec dtc slow]
    foreach path [list [file join $folder spec dtc typ cpu_time.txt] [file join $folder faults unit_grounded run spec dtc slow cpu_time.txt]] seconds {1m0.000s 0m30.000s} {
        set channel [open $path w]
        puts $channel "0m0.001s 0m0.000s\n$seconds 0m0.000s"
        close $channel
    }
} -body {
    tables::cpu $folder
} -cleanup {
    removeDirectory tables_fault
} -result {{dtc typ 60.0} {{dtc (fault unit_grounded)} slow 30.0}}

test source-by-figure "model, logic, comparison and schematic figures name their source" -body {
    lmap figure {model.bw_min_mhz logic.failures loop.step_error_pct temphold.bw_min_mhz loop.freq_error_ppm} {
        tables::source [dict create figure $figure] configured
    }
} -result {model logic {model against schematic} {model on schematic tuning} schematic}

test figure-rest "the other blocks' power is the loop's less the blocks listed" -body {
    set found [dict create loop {power_mw {typ 12.0}} vco {power_mw {typ 2.5}} vcobuf {vcobuf_power_mw {typ 1.5} outbuf_power_mw {typ 3.0}}]
    tables::figure_at $found rest typ
} -result 5.0

test figure-missing "a figure the run lacks at every corner fails" -body {
    tables::figure_at [dict create vco {power_mw {typ 2.5}}] vco.swing_v slow
} -returnCodes error -result {the run has no figure vco.swing_v at slow}

test missing-corners "a row's corners without a figure are named, samples count for their corner" -body {
    set row [dict create name lock figure loop.freq_error_ppm min "" max 5.0 unit ppm about "" stretch 0 corners {typ slow fast cold}]
    list [tables::missing_corners $row {{typ 1.0 schematic} {slow 2.0 schematic} {cold 0.5 schematic}}] \
        [tables::missing_corners [dict replace $row corners {}] {{typ 1.0 x} {{typ sample 1} 1.1 x} {slow 1 x} {fast 1 x} {cold 1 x} {hot 1 x}}]
} -result {fast {}}

test missing-in-status "a met row that lacks a corner says so" -body {
    set row [dict create name lock figure loop.freq_error_ppm min "" max 5.0 unit ppm about "" stretch 0 corners {typ fast}]
    lindex [lindex [tables::table [list $row] [dict create lock {{typ 1.0 schematic}}] {}] 0] 3
} -result {met; no figure at fast}

test figure-not-run "a bench that printed nothing at a corner gives a dash there" -body {
    tables::figure_at [dict create loop {power_mw {typ 12.0}} vco {power_mw {typ 2.5 hot 2.9}}] loop.power_mw hot
} -result -

test figure-missing-where-run "a figure missing at a corner where its bench printed others fails" -body {
    tables::figure_at [dict create loop {power_mw {typ 12.0} count_errors {typ 0 hot 0}}] loop.power_mw hot
} -returnCodes error -result {the run has no figure loop.power_mw at hot}

test report-figure "a figure of report.json is read, a missing one fails" -setup {
    set path [makeFile {{"figures": {"dtc.area_um2": 6370.8, "dtc.wiring_fF": -1.5e2}}} report.json]
} -body {
    list [tables::report_figure $path dtc.area_um2] [tables::report_figure $path dtc.wiring_fF] [catch {tables::report_figure $path dtc.height_um}]
} -cleanup {
    removeFile report.json
} -result {6370.8 -1.5e2 1}

cleanupTests
