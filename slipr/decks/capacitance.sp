* ------------------------------------------------------------------------------
* slipr/decks/capacitance.sp  Pin capacitance by charge over swing
* ------------------------------------------------------------------------------
* slipr deck: ${cell} pin ${pin} capacitance by charge over swing, ${corner}
${models}
.include dut.sp
.temp ${temp}

* ------------------------------------------------------------------------------
* Supplies, ramp on the pin and quiet levels elsewhere
* ------------------------------------------------------------------------------
Vvdd   vdd   0 ${vdd}
Vvss   vss   0 0
Viovdd iovdd 0 ${iovdd}
Viovss iovss 0 0
Vpin   ${pin} 0 pwl(${pwl})
${side}
Xdut ${ports} ${cell}

* ------------------------------------------------------------------------------
* Charge into the pin on each edge
* ------------------------------------------------------------------------------
.control
set num_threads=1
${method}
${tran}
meas tran charge_rise integ i(vpin) from=${rise_from} to=${rise_to}
meas tran charge_fall integ i(vpin) from=${fall_from} to=${fall_to}
${diodes}
.endc
.end
