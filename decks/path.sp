* clvtbench path: {top} at {corner}, configuration {configuration}
.lib "{model_file}" {section}
{includes}
.option method={method} reltol={reltol} noinit
.temp {temp}
vdd vpwr 0 dc {vdd}
{sources}
{instances}
{loads}
.end
