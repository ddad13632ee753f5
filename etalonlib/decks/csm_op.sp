* etalonlib csm operating point ${cell} ${related_pin} to ${pin} ${state} input at ${v_input}
.lib cornerMOSlv.lib ${section}
.include ${netlist}
.option num_threads=1
.temp ${temp}

* SUPPLIES AND SIDE INPUTS
vvdd vdd 0 ${vdd}
vvss vss 0 0
${sides}

* INPUT AT ITS LEVEL BEFORE THE EDGE, OUTPUT AND STACK NODE FREE
vin in 0 ${v_input}
${instance}

.control
op
${prints}
quit
.endc
.end
