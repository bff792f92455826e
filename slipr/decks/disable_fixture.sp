* ------------------------------------------------------------------------------
* slipr/decks/disable_fixture.sp  Disable arc pull fixture, one rail
* ------------------------------------------------------------------------------
* slipr deck: ${cell} ${related_pin} to ${pin} three_state_disable fixture, ${edge_name}, input slew ${slew} ns, load ${load} pF, ${corner}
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
Cload ${pin} 0 ${load}p

* ------------------------------------------------------------------------------
* Driver current, pull to the other rail and ideal hold
* ------------------------------------------------------------------------------
* The hold source's series resistor is switched between open and closed by
* alter. Held, it records the driver's current at a fixed pad level; open,
* the pad moves on the pull and the load as the direct fixture.
Vsense ${pin}_cell ${pin} 0
Rpull  ${pin} pull ${pull_ohm}
Vpull  pull 0 ${pull_level}
Rhold  ${pin} hold ${open_ohm}
Vhold  hold 0 0

* ------------------------------------------------------------------------------
* Held level, currents at two levels, then the direct fixture
* ------------------------------------------------------------------------------
.control
set num_threads=1
${sweep}
.endc
.end
