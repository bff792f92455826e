* ------------------------------------------------------------------------------
* slipr/decks/enable.sp  One enable arc at one slew, loads and data swept
* ------------------------------------------------------------------------------
* slipr deck: ${cell} ${related_pin} to ${pin} three_state_enable, input slew ${slew} ns, ${corner}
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
Cload ${pin} 0 ${first_load}

* ------------------------------------------------------------------------------
* Pad held at the other rail until the enable ramp starts
* ------------------------------------------------------------------------------
Vhold    hold    0 0
Vrelease release 0 pwl(${release})
Shold    ${pin} hold release 0 slipr_hold
.model slipr_hold sw vt=0.5 vh=0.1 ron=${hold_ohm} roff=${open_ohm}

* ------------------------------------------------------------------------------
* Load and data level sweep, one transient each
* ------------------------------------------------------------------------------
.control
set num_threads=1
${sweep}
.endc
.end
