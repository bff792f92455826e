* ------------------------------------------------------------------------------
* slipr/decks/diode_current.sp  DC current of each diode size
* ------------------------------------------------------------------------------
* slipr deck: DC current of the antenna and ESD diodes of ${cell}, ${corner}
${models}
.include dut.sp
.temp ${temp}

* ------------------------------------------------------------------------------
* One ammeter a diode size, all on one forward source
* ------------------------------------------------------------------------------
Vforward forward 0 0
${diodes}

.control
set num_threads=1
dc Vforward ${start} ${stop} ${step}
wrdata diode_current.txt ${vectors}
echo diode_points = ${points}
.endc
.end
