* clvtbench session: {cell}, configuration {configuration}
.lib "{model_file}" {section}
.include "{netlist}"
.option method={method} reltol={reltol} noinit
vdd vpwr 0 dc {vdd}
{sources}
xdut {nodes} {cell}
cload {output} 0 {load}
.end
