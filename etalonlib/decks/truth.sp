* etalonlib truth ${cell}
.lib cornerMOSlv.lib ${section}
.include ${netlist}
.option num_threads=1
.temp ${temp}

vvdd vdd 0 ${vdd}
vvss vss 0 0

* ONE INSTANCE PER INPUT VECTOR
${instances}

.control
op
${prints}
.endc
.end
