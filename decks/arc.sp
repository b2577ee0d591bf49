kerf arc session ${cell} ${corner}
* --------------------------------------------------------------------------
* arc.sp  delay, transition and pin charge runs on a capacitor load
* --------------------------------------------------------------------------
${header}
${netlist}

* tolerances under which the runs' maximum step (tables.STEP in kerf/measure/tables.py) was
* set against a 1 ps step in tests/test_session.py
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
