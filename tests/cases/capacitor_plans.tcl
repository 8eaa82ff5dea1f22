# Capacitor plans for every unit count in the sizer's ranges, printing each broken rule and the count of plans.
source layout/lna_lib.tcl
source layout/lna_params.tcl

proc neighbours {a b} {
    expr {abs([lindex $a 0] - [lindex $b 0]) + abs([lindex $a 1] - [lindex $b 1]) == 1}
}

proc plan_faults {plan counts} {
    set faults {}
    set rows [dict get $plan rows]
    set columns [llength [dict get $plan lefts]]
    set taken {}
    foreach unit [dict get $plan units] {
        lassign $unit name row column
        if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
            lappend faults "$name unit outside the grid at $row,$column"
        }
        if {[dict exists $taken $row,$column]} {
            lappend faults "cell $row,$column used twice"
        }
        dict set taken $row,$column $name
    }

    set west {}
    dict for {name count} $counts {
        set cells {}
        foreach unit [lsearch -all -inline -index 0 -exact [dict get $plan units] $name] {
            lappend cells [lrange $unit 1 2]
        }
        if {[llength $cells] != $count} {
            lappend faults "$name has [llength $cells] units, not $count"
        }
        if {$count == 0} {
            if {[dict exists $plan exits $name]} {
                lappend faults "$name has an exit but no unit"
            }
            continue
        }

        # one group of neighbours
        set reached [list [lindex $cells 0]]
        set queue $reached
        while {[llength $queue]} {
            set current [lindex $queue 0]
            set queue [lrange $queue 1 end]
            foreach cell $cells {
                if {$cell ni $reached && [neighbours $current $cell]} {
                    lappend reached $cell
                    lappend queue $cell
                }
            }
        }
        if {[llength $reached] != $count} {
            lappend faults "$name units not in one group"
        }

        # exit from one of its own units
        lassign [dict get $plan exits $name] direction row column lane
        if {[list $row $column] ni $cells} {
            lappend faults "$name exits from a cell it does not hold"
        }
        if {$direction eq "north" && $row != 0} {
            lappend faults "$name exits north from row $row"
        }
        if {$direction eq "west"} {
            dict lappend west $column [list $row $lane]
        }
    }

    # west lanes of a gap, upper exits inside, and the gap wide enough for them
    dict for {column exits} $west {
        set lanes [lsort -integer -index 0 $exits]
        for {set i 0} {$i < [llength $lanes]} {incr i} {
            if {[lindex $lanes $i 1] != $i} {
                lappend faults "west exits of column $column on lanes [lmap exit $lanes {lindex $exit 1}]"
                break
            }
        }
        set left [lindex [dict get $plan lefts] $column]
        set previous [expr {$column == 0 ? 0.0 : [lindex [dict get $plan lefts] $column-1] + [capacitor_cell]}]
        if {$left - $previous < [capacitor_gap $column [llength $exits]] - 0.001} {
            lappend faults "gap of column $column too narrow for [llength $exits] west exits"
        }
    }
    return $faults
}

set plans 0
for {set c1 1} {$c1 <= 10} {incr c1} {
    for {set c2 1} {$c2 <= 8} {incr c2} {
        for {set c3 1} {$c3 <= 4} {incr c3} {
            for {set cb 0} {$cb <= 2} {incr cb} {
                set counts [dict create c1 $c1 c2 $c2 c3 $c3 cb $cb]
                set total [expr {$c1 + $c2 + $c3 + $cb}]
                foreach rows [list 1 2 3 4 6 $total] {
                    if {$rows > $total} {
                        continue
                    }
                    foreach fault [plan_faults [capacitor_plan $counts $rows] $counts] {
                        puts "plan fault: $counts on $rows rows: $fault"
                    }
                    incr plans
                }

                # the narrowest plan whichever way round the counts come
                set reversed [dict create cb $cb c3 $c3 c2 $c2 c1 $c1]
                set width [dict get [capacitor_plan $counts 3] width]
                if {abs([dict get [capacitor_plan $reversed 3] width] - $width) > 0.001} {
                    puts "plan fault: $counts on 3 rows: width depends on the order of the counts"
                }
            }
        }
    }
}
puts "plans checked: $plans"
quit -noprompt
