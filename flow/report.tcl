# Routed-design reports at one corner, with only that corner's Liberty loaded
set corner $::env(FLOW_CORNER)
set out $::env(FLOW_OUT)

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# OpenRCX extracts the routed wires with the platform's rules, which are nominal, so every corner
# gets the same parasitics.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

switch $corner {
    slow {
        report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4 > $out/slow_setup.rpt
    }
    fast {
        report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4 > $out/fast_hold.rpt
    }
    typical {
        # OpenSTA's default input activity, stated so that the figure can be repeated
        set_power_activity -input -activity 0.1 -duty 0.5
        report_power -digits 6 > $out/typical_power.rpt

        # layout checks
        set block [ord::get_db_block]
        set antenna [check_antennas -report_file $out/antenna.rpt]
        set unrouted 0
        foreach net [$block getNets] {
            if {[$net getSigType] in {POWER GROUND}} continue
            set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
            if {$pins > 1 && [$net getWire] eq "NULL"} {
                incr unrouted
            }
        }

        set die [$block getDieArea]
        set core [$block getCoreArea]
        set micron [$block getDbUnitsPerMicron]
        set figures [open $out/typical_layout.rpt w]
        puts $figures "area_um2 = [format %.1f [expr {[rsz::design_area] * 1e12}]]"
        puts $figures "antenna_violations = $antenna"
        puts $figures "unrouted_nets = $unrouted"
        puts $figures "die_width_um = [expr {double([$die dx]) / $micron}]"
        puts $figures "die_height_um = [expr {double([$die dy]) / $micron}]"
        puts $figures "core_width_um = [expr {double([$core dx]) / $micron}]"
        puts $figures "core_height_um = [expr {double([$core dy]) / $micron}]"
        close $figures
    }
    default {
        error "unknown corner $corner"
    }
}
