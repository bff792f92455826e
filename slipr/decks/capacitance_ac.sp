* ------------------------------------------------------------------------------
* slipr/decks/capacitance_ac.sp  Pin capacitance by small signal, biases swept
* ------------------------------------------------------------------------------
* slipr deck: ${cell} pin ${pin} ${purpose}, ${corner}
${models}
.include dut.sp
.temp ${temp}

* ------------------------------------------------------------------------------
* Supplies, bias and unit AC on the pin, quiet levels elsewhere, held latches
* ------------------------------------------------------------------------------
Vvdd   vdd   0 ${vdd}
Vvss   vss   0 0
Viovdd iovdd 0 ${iovdd}
Viovss iovss 0 0
Vpin   ${pin} 0 dc 0 ac 1
${side}
${latches}
Xdut ${ports} ${cell}

* ------------------------------------------------------------------------------
* Operating point and one frequency at each bias, results echoed last
* ------------------------------------------------------------------------------
* Gmin stepping near a level shifter's flip needs more than the default 50
* iterations a step. The limit changes no solution, only how long one is sought.
.control
set num_threads=1
option itl2=${step_iterations}
${sweep}
.endc
.end
