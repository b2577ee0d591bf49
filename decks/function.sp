kerf function run ${cell} ${corner}
* --------------------------------------------------------------------------
* function.sp  one flop through every state, Q loaded by four kerf__inv_1
* --------------------------------------------------------------------------
${header}
${netlist}

.options reltol=1e-4 chgtol=1e-16 trtol=1

* supplies and stimulus
vvdd vdd 0 ${vdd}
${sources}

* cell and load
xdut ${ports} ${cell}
xload1 ${output} 0 0 vdd vdd load1 kerf__inv_1
xload2 ${output} 0 0 vdd vdd load2 kerf__inv_1
xload3 ${output} 0 0 vdd vdd load3 kerf__inv_1
xload4 ${output} 0 0 vdd vdd load4 kerf__inv_1

.control
${control}
.endc
.end
