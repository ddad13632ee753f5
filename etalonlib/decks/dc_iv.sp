* etalonlib csm dc ${cell} ${related_pin} to ${pin} ${state} ${node_title}
.lib cornerMOSlv.lib ${section}
.include ${netlist}
.option num_threads=1
.temp ${temp}

* SUPPLIES AND SIDE INPUTS
vvdd vdd 0 ${vdd}
vvss vss 0 0
${sides}

* HELD NODES
vin in 0 0
vout out 0 0
${node_source}

${instance}

* NESTED SWEEP, INPUT INSIDE, ONE PLOT FOR EACH VALUE OF A THIRD AXIS
.control
set appendwrite
${sweeps}
quit
.endc
.end
