# Scaled delay and slew of every timing arc of a use-case Liberty at one PVT point, for the unseen-point gate.
# The caller sets liberty, verilog, top, process, vdd, temp, slews, loads and arcs (a list of {instance pin output})
# and sources this file. OpenSTA 3.1 ends with a segmentation fault when set_pvt follows a delay calculation, so
# the point is set before any timing and each point is a process of its own.
read_liberty $liberty
read_verilog $verilog
link_design $top
set_pvt [get_cells *] -process $process -voltage $vdd -temperature $temp
foreach slew $slews {
    foreach load $loads {
        set_input_transition $slew [all_inputs]
        set_load $load [all_outputs]
        foreach arc $arcs {
            lassign $arc instance pin output
            puts "ENTRY $instance $pin $slew $load"
            report_dcalc -from [get_pins $instance/$pin] -to [get_pins $instance/$output] -digits 8
        }
    }
}
puts "DONE"
