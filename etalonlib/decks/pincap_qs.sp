* etalonlib pincap_qs ${cell} ${pin} ${state}
.lib cornerMOSlv.lib ${section}
.include ${netlist}
.option num_threads=1
.temp ${temp}

vvdd vdd 0 ${vdd}
vvss vss 0 0
${sides}

* ONE INSTANCE PER DC BIAS OF THE INPUT, EACH WITH ITS OWN SMALL-SIGNAL SOURCE
${instances}

.control
ac lin 1 ${frequency} ${frequency}
${prints}
.endc
.end
