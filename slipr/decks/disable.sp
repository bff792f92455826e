* ------------------------------------------------------------------------------
* slipr/decks/disable.sp  One disable arc at one slew, both rails
* ------------------------------------------------------------------------------
* slipr deck: ${cell} ${related_pin} to ${pin} three_state_disable, input slew ${slew} ns, ${corner}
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
Vdata  ${data_pin} 0 0
${side}
Xdut ${ports} ${cell}
Cload ${pin} 0 ${first_load}

* ------------------------------------------------------------------------------
* Driver current, pull to the other rail and ideal hold
* ------------------------------------------------------------------------------
* The pull sets the held level at the operating point. The transient then
* holds the pad there through the hold source, whose series resistor is
* switched between open and closed by alter, so no capacitive current flows.
Vsense ${pin}_cell ${pin} 0
Rpull  ${pin} pull ${pull_ohm}
Vpull  pull 0 0
Rhold  ${pin} hold ${open_ohm}
Vhold  hold 0 0

* ------------------------------------------------------------------------------
* Held level, then the driver's current through the disable edge
* ------------------------------------------------------------------------------
.control
set num_threads=1
${sweep}
.endc
.end
