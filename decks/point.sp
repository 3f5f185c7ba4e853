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
.meas tran delay trig v({pin}) val={half} {input_edge}=1 targ v({output}) val={half} {output_edge}=1
.meas tran transition trig v({output}) val={slew_from} {output_edge}=1 targ v({output}) val={slew_to} {output_edge}=1
.end
