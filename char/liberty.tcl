# Liberty writer

namespace eval ::abtrack::liberty {
    namespace export write when_of
}

# Format a list of numbers for a Liberty index or row
proc ::abtrack::liberty::numbers {values format} {
    return [join [lmap value $values {format $format $value}] ", "]
}

# Return a state as a Liberty condition on every rail
proc ::abtrack::liberty::when_of {state} {
    set terms {}
    dict for {rail value} $state {
        lappend terms [expr {$value ? $rail : "!$rail"}]
    }
    return [join $terms " & "]
}

# Return the lines of one table group
proc ::abtrack::liberty::table {name template slews loads rows format indent} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name (\"$template\") \{"]
    lappend lines "$pad    index_1 (\"[numbers $slews %.4f]\");"
    lappend lines "$pad    index_2 (\"[numbers $loads %.4f]\");"
    set quoted [lmap row $rows {format {"%s"} [numbers $row $format]}]
    lappend lines "$pad    values ([join $quoted ", \\\n$pad            "]);"
    lappend lines "$pad\}"
    return $lines
}

# Write the Liberty of one corner for a list of cells
proc ::abtrack::liberty::write {path setup corner cells results} {
    set library [dict get $setup library]
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set slews [dict get $setup slews]
    set loads [dict get $setup loads]

    # Header
    set lines [list \
        "/* $library at $name. Written by char/characterise.tcl from ngspice runs of the" \
        "   netlists that signoff extract writes; do not edit. */" \
        "library (\"${library}__$name\") \{"]
    foreach line [list \
            {technology ("cmos");} \
            {delay_model : "table_lookup";} \
            {time_unit : "1ns";} \
            {voltage_unit : "1V";} \
            {current_unit : "1mA";} \
            {leakage_power_unit : "1nW";} \
            {pulling_resistance_unit : "1kohm";} \
            {capacitive_load_unit (1.0, "pf");} \
            {input_threshold_pct_rise : 50.0;} \
            {input_threshold_pct_fall : 50.0;} \
            {output_threshold_pct_rise : 50.0;} \
            {output_threshold_pct_fall : 50.0;} \
            {slew_lower_threshold_pct_rise : 20.0;} \
            {slew_lower_threshold_pct_fall : 20.0;} \
            {slew_upper_threshold_pct_rise : 80.0;} \
            {slew_upper_threshold_pct_fall : 80.0;} \
            {slew_derate_from_library : 1.0;} \
            {default_input_pin_cap : 0.0;} \
            {default_output_pin_cap : 0.0;} \
            {default_inout_pin_cap : 0.0;} \
            {default_cell_leakage_power : 0.0;} \
            {default_leakage_power_density : 0.0;} \
            {default_fanout_load : 1.0;} \
            "default_max_transition : [format %.4f [lindex $slews end]];" \
            "nom_process : 1.0;" \
            "nom_voltage : [format %.2f $vdd];" \
            "nom_temperature : [format %.1f [dict get $corner temp]];" \
            "default_operating_conditions : \"$name\";" \
            ] {
        lappend lines "    $line"
    }
    lappend lines "    operating_conditions (\"$name\") \{" \
        "        process : 1.0;" \
        "        voltage : [format %.2f $vdd];" \
        "        temperature : [format %.1f [dict get $corner temp]];" \
        "    \}"
    foreach {supply level} [list VPWR $vdd VPB $vdd VGND 0 VNB 0] {
        lappend lines "    voltage_map (\"$supply\", [format %.2f $level]);"
    }
    lappend lines "    lu_table_template (\"delay_7x7\") \{" \
        "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1 (\"[numbers $slews %.4f]\");" \
        "        index_2 (\"[numbers $loads %.4f]\");" \
        "    \}" \
        "    power_lut_template (\"energy_7x7\") \{" \
        "        variable_1 : \"input_transition_time\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1 (\"[numbers $slews %.4f]\");" \
        "        index_2 (\"[numbers $loads %.4f]\");" \
        "    \}"

    foreach cell $cells {
        lappend lines {*}[cell $setup $cell [dict get $results $cell]]
    }
    lappend lines "\}"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Return the lines of one cell
proc ::abtrack::liberty::cell {setup cell result} {
    set description [dict get $setup cells $cell]
    set slews [dict get $setup slews]
    set loads [dict get $setup loads]
    set lines [list "    cell (\"$cell\") \{"]
    lappend lines "        area : [format %.4f [dict get $result area]];"

    # Leakage of each legal state, and their mean
    set values [lmap entry [dict get $result leakage] {lindex $entry 1}]
    set mean [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
    lappend lines "        cell_leakage_power : [format %.6g $mean];"
    if {[llength [dict get $description inputs]] > 0} {
        foreach entry [dict get $result leakage] {
            lassign $entry state value
            lappend lines "        leakage_power () \{" \
                "            when : \"[when_of $state]\";" \
                "            value : [format %.6g $value];" \
                "        \}"
        }
    }

    # Supplies
    set kinds {
        VGND {primary_ground VNB}
        VPWR {primary_power VPB}
        VNB {pwell {}}
        VPB {nwell {}}
    }
    foreach supply [lsort [dict get $description supplies]] {
        lassign [dict get $kinds $supply] kind bias
        lappend lines "        pg_pin (\"$supply\") \{" \
            "            pg_type : \"$kind\";" \
            "            voltage_name : \"$supply\";"
        if {$bias ne "" && $bias in [dict get $description supplies]} {
            lappend lines "            related_bias_pin : \"$bias\";"
        }
        if {$bias eq ""} {
            lappend lines "            physical_connection : \"device_layer\";"
        }
        lappend lines "        \}"
    }

    # Inputs
    foreach input [dict get $description inputs] {
        set rise [dict get $result capacitance $input rise]
        set fall [dict get $result capacitance $input fall]
        lappend lines "        pin (\"$input\") \{" \
            "            direction : \"input\";" \
            "            capacitance : [format %.6f [expr {0.5 * ($rise + $fall)}]];" \
            "            rise_capacitance : [format %.6f $rise];" \
            "            fall_capacitance : [format %.6f $fall];" \
            "            max_transition : [format %.4f [lindex $slews end]];" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";" \
            "        \}"
    }

    # Outputs, with their arcs and energies
    foreach output [dict get $description outputs] {
        lappend lines "        pin (\"$output\") \{" \
            "            direction : \"output\";" \
            "            function : \"[dict get $description functions $output]\";" \
            "            max_capacitance : [format %.4f [lindex $loads end]];" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";"
        set index 0
        foreach arc [dict get $description arcs] {
            lassign $arc name rail when
            if {$name eq $output} {
                set tables [dict get $result arcs $index]
                lappend lines "            timing () \{" \
                    "                related_pin : \"$rail\";" \
                    "                timing_sense : \"[dict get $description senses $index]\";" \
                    "                timing_type : \"combinational\";"
                if {$when ne ""} {
                    lappend lines "                when : \"$when\";" \
                        "                sdf_cond : \"[sdf_condition $when]\";"
                }
                foreach group {cell_rise rise_transition cell_fall fall_transition} {
                    lappend lines {*}[table $group delay_7x7 $slews $loads [dict get $tables $group] %.5f 16]
                }
                lappend lines "            \}"

                # Give the event's energy to the arc from the rail that moves
                # with the output only, so that an opposite arc adds none
                if {$index ni [dict get $description opposite]} {
                    lappend lines "            internal_power () \{" \
                        "                related_pin : \"$rail\";"
                    if {$when ne ""} {
                        lappend lines "                when : \"$when\";"
                    }
                    foreach group {rise_power fall_power} {
                        lappend lines {*}[table $group energy_7x7 $slews $loads [dict get $tables $group] %.6f 16]
                    }
                    lappend lines "            \}"
                }
            }
            incr index
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

# Return a when condition in SDF's syntax
proc ::abtrack::liberty::sdf_condition {when} {
    return [string map {"!" "~" "&" "&&" "|" "||"} $when]
}
