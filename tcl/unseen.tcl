# Scaled delay and slew of every timing group of a Liberty at one PVT point, for the unseen-point gate and the
# check between index points. The caller sets liberty, verilog, top, process, vdd, temp, entries (a list of
# {slew load}) and arcs (a list of {instance pin output}) and sources this file. OpenSTA 3.1 ends with a segmentation fault when set_pvt follows a delay calculation, so
# the point is set before any timing and each point is a process of its own.
# Each timing group of an arc is a timing edge of its own in OpenSTA: a GROUP line gives the edge's condition (empty
# for the default group) before report_dcalc's own lines for that edge.
read_liberty $liberty
read_verilog $verilog
link_design $top
set_pvt [get_cells *] -process $process -voltage $vdd -temperature $temp
foreach entry $entries {
    lassign $entry slew load
    set_input_transition $slew [all_inputs]
    set_load $load [all_outputs]
    foreach arc $arcs {
        lassign $arc instance pin output
        puts "ENTRY $instance $pin $slew $load"
        foreach edge [get_timing_edges -from [get_pins $instance/$pin] -to [get_pins $instance/$output]] {
            puts "GROUP [$edge cond]"
            sta::report_edge_dcalc $edge [sta::cmd_scene] max 8
        }
    }
}
puts "DONE"
