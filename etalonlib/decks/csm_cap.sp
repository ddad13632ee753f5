* etalonlib csm capacitance ${cell} ${related_pin} to ${pin} ${state} ${node_title}
.lib cornerMOSlv.lib ${section}
.include ${netlist}
.option num_threads=1
.temp ${temp}

* SUPPLIES AND SIDE INPUTS
vvdd vdd 0 ${vdd}
vvss vss 0 0
${sides}

* HELD NODES, EACH DRIVEN IN TURN
${sources}

${instance}

* SMALL-SIGNAL SWEEP OVER THE BIAS GRID
* The current into a held node is minus the source current, so C(k, j) = -imag(i(vk)) / w with
* node j driven at 1 V.
.control
let w = 2 * pi * ${frequency}
compose bias start=${start} stop=${stop} step=${bias_step}
let count = length(bias)
${setup}
let total = 0
${loops}
${results}
quit
.endc
.end
