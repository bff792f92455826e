* ------------------------------------------------------------------------------
* slipr/decks/combinational.sp  One arc at one slew, loads swept
* ------------------------------------------------------------------------------
* slipr deck: ${cell} ${related_pin} to ${pin}, input slew ${slew} ns, ${corner}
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
${side}
Xdut ${ports} ${cell}
Cload ${pin} 0 ${first_load}

* ------------------------------------------------------------------------------
* Load sweep, one transient a load
* ------------------------------------------------------------------------------
.control
set num_threads=1
${sweep}
.endc
.end
