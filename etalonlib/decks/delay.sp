* etalonlib delay ${cell} ${related_pin} to ${pin} ${state} input ${input_edge} slew ${slew}
.lib cornerMOSlv.lib ${section}
.include ${netlist}
.option num_threads=1
.temp ${temp}

* SUPPLIES AND SIDE INPUTS
vvdd vdd 0 ${vdd}
vvss vss 0 0
${sides}

* INPUT RAMP
vin in 0 pwl(0 ${v_start} ${t_start} ${v_start} ${t_end} ${v_end})

* ONE INSTANCE AND ONE CURRENT PROBE PER LOAD
${instances}

* TIME STEP BY PHASE
${steps}
.tran ${t_step} ${t_stop} 0 ${t_max}

* MEASURES
${measures}
.end
