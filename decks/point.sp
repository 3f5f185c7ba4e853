* clvtbench fresh-deck point: {cell} {point}
.lib "{model_file}" {section}
.include "{netlist}"
.option method={method} reltol={reltol} noinit
.temp {temp}
vdd vpwr 0 dc {vdd}
{sources}
xdut {nodes} {cell}
cload {output} 0 {load}
.tran {step} {stop}
{measures}
.end
