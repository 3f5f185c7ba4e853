# OpenSTA's delay of one sensitised path, sourced after the caller sets its variables (src/clvtbench/pathsta.py).
read_liberty $liberty
read_verilog $verilog
link_design $top

# At 0, OpenSTA 3.1 disables every default group of a cell that holds any conditional group, so our Liberty gives
# each arc of such a cell a conditional group of its own and the group whose when holds is the one timed.
set sta_cond_default_arcs_enabled $cond_default_arcs

# hold every other input
if {$case_analysis} {
    set levels [dict create {*}$case]
    foreach port [all_inputs] {
        set name [get_full_name $port]
        if {$name eq $launch} {
            continue
        }
        if {![dict exists $levels $name]} {
            error "input $name has no case value"
        }
        set_case_analysis [dict get $levels $name] $port
        dict unset levels $name
    }
    if {[dict size $levels] > 0} {
        error "case values for [dict keys $levels], which are not inputs of $top"
    }
}

# OpenSTA 3.1 gives a pin the largest slew of every arc into it, arcs from inputs that case analysis holds constant
# included, so a caller may disable those arcs to see how much of a path's error that slew makes.
foreach arc $disabled {
    lassign $arc instance from to
    set_disable_timing -from $from -to $to [get_cells $instance]
}

set_input_transition $slew [all_inputs]
set_load $load [all_outputs]

# side inputs as case analysis leaves them
foreach pin $sides {
    puts "SIDE $pin [sta::pin_sim_logic_value [get_pins $pin]]"
}

set path_through {}
foreach pin $through {
    lappend path_through -through [get_pins $pin]
}
report_checks -unconstrained -path_delay max -${edge}_from [get_ports $launch] {*}$path_through \
    -to [get_ports $end] -fields {slew cap input_pins} -digits 6
puts "DONE"
