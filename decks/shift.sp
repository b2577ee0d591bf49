kerf shift register ${cell} ${corner}
* --------------------------------------------------------------------------
* shift.sp  three flops on one clock net, each D driven by the previous Q
* --------------------------------------------------------------------------
${header}
${netlist}

.options reltol=1e-4 chgtol=1e-16 trtol=1

* supplies and stimulus
vvdd vdd 0 ${vdd}
${sources}

* first data input through a kerf__inv_1
xdrive in 0 0 vdd vdd d1 kerf__inv_1

* register, the last Q loaded by four kerf__inv_1
${stages}
xload1 q3 0 0 vdd vdd load1 kerf__inv_1
xload2 q3 0 0 vdd vdd load2 kerf__inv_1
xload3 q3 0 0 vdd vdd load3 kerf__inv_1
xload4 q3 0 0 vdd vdd load4 kerf__inv_1

.control
${control}
.endc
.end
