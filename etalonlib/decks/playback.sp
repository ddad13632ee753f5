* etalonlib csm playback ${case} ${view}
${models}
.option num_threads=1
.temp ${temp}

* SUPPLIES AND SIDE INPUTS
vvdd vdd 0 ${vdd}
vvss vss 0 0
${sides}

* DRIVE
${drive}

* CELL
${instance}

* PI LOAD
cnear out 0 ${c1}
rload out far ${r}
cfar far 0 ${c2}

.tran ${t_max} ${t_stop} 0 ${t_max}
${saves}
.control
run
write ${rawfile}
rusage time
quit
.endc
.end
