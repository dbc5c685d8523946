# Abstract of a drawn block from its GDS: magic -dnull -noconsole -rcfile
# (the kit's magicrc) layout/lef.tcl, with CELL, GDS and LEF in the
# environment. The kit's cells and PCells are read as they are drawn.
gds readonly true
gds read $::env(GDS)
load $::env(CELL)
lef write [file rootname $::env(LEF)] -hide
quit -noprompt
