* clvtbench stage: {cell} into {ladder}, configuration {configuration}
.lib "{model_file}" {section}
.include "{netlist}"
{receiver_include}
.include "{ladder_netlist}"
.option method={method} reltol={reltol} noinit
{analysis}
vdd vpwr 0 dc {vdd}
{sources}
xdut {nodes} {cell}
xwire {wire_nodes} {ladder}
xreceiver {receiver_nodes} {receiver}
{neighbour}
.end
