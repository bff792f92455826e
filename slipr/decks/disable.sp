* ------------------------------------------------------------------------------
* slipr/decks/disable.sp  Disable arc, held pad and pull fixture
* ------------------------------------------------------------------------------
* slipr deck: ${cell} ${related_pin} to ${pin} three_state_disable, ${purpose}, ${corner}
${models}
.include dut.sp
.temp ${temp}

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
Vvdd   vdd   0 ${vdd}
Vvss   vss   0 0
Viovdd iovdd 0 ${iovdd}
Viovss iovss 0 0
Vin    ${related_pin} 0 pwl(${pwl})
Vdata  ${data_pin} 0 ${data_level}
${side}
Xdut ${ports} ${cell}
Cload ${pin} 0 ${load}

* ------------------------------------------------------------------------------
* Driver current, pull to the other rail and ideal hold
* ------------------------------------------------------------------------------
* The pull sets the held level at the operating point. The hold source's
* series resistor is switched between open and closed by alter. Closed, it
* holds the pad still, so no capacitive current flows; open, the pad moves
* on the pull and the load.
Vsense ${pin}_cell ${pin} 0
Rpull  ${pin} pull ${pull_ohm}
Vpull  pull 0 ${pull_level}
Rhold  ${pin} hold ${open_ohm}
Vhold  hold 0 0

* ------------------------------------------------------------------------------
* Held level, then transients through the disable edge
* ------------------------------------------------------------------------------
.control
set num_threads=1
${sweep}
.endc
.end
