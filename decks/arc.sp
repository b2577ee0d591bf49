kerf arc session ${cell} ${corner}
* --------------------------------------------------------------------------
* arc.sp  delay, transition and pin charge runs on a capacitor load
* --------------------------------------------------------------------------
${header}
${netlist}

* a 10 ps maximum step with these tolerances stays within 0.1 ps of a 1 ps step
.options reltol=1e-4 chgtol=1e-16 trtol=1

* supplies and stimulus
vvdd vdd 0 ${vdd}
${sources}

* cell and load
xdut ${ports} ${cell}
cload ${output} 0 ${load}

.control
${control}
.endc
.end
