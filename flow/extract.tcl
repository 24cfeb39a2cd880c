# Parasitics and figures of the routed design (openroad)

read_db $::env(FLOW_ODB)
set block [ord::get_db_block]
set tech [ord::get_db_tech]

# Set each via's resistance from the technology LEF: the flow's setRC.tcl
# overwrites it in the database for its own estimates
set channel [open $::env(FLOW_TECH_LEF)]
set lef [read $channel]
close $channel
foreach {- name body} [regexp -all -inline -line -- {^LAYER (\S+)\s*$((?:.*\n)*?)^END \1} $lef] {
    if {[regexp {TYPE\s+CUT} $body] && [regexp -line {^\s*RESISTANCE\s+([0-9.eE+-]+)\s*;} $body -> ohms]} {
        [$tech findLayer $name] setResistance $ohms
    }
}

# Extract with the kit's nominal rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)

# Count the cells, leaving out fill and tap cells, which hold no logic
set cells 0
set registers 0
set cell_area 0.0
set scale [expr {double([$block getDbUnitsPerMicron])}]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER ENDCAP}} continue
    incr cells
    if {[$master isSequential]} { incr registers }
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / $scale / $scale}]
}
set core [$block getCoreArea]
set die [$block getDieArea]
set core_area [expr {[$core dx] * [$core dy] / $scale / $scale}]
set die_area [expr {[$die dx] * [$die dy] / $scale / $scale}]

set channel [open $::env(FLOW_DESIGN_REPORT) w]
puts $channel "cells = $cells"
puts $channel "registers = $registers"
puts $channel "cell_area_um2 = [format %.1f $cell_area]"
puts $channel "core_area_um2 = [format %.1f $core_area]"
puts $channel "die_area_um2 = [format %.1f $die_area]"
puts $channel "utilisation_pct = [format %.1f [expr {100.0 * $cell_area / $core_area}]]"
close $channel
