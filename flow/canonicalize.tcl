# UNSIGNED PORTS
# This Yosys writes "input signed" for the sequencer's signed limits, and OpenSTA's
# Verilog reader stops on it. Once the design is elaborated the cells carry their own
# signedness, so the flag is dropped from every wire through an RTLIL round trip.
set checkpoint $::env(OBJECTS_DIR)/unsigned_ports.rtlil
write_rtlil $checkpoint

set file [open $checkpoint r]
set text [read $file]
close $file
regsub -all -line {^(\s*wire\M[^\n]*?) signed\M} $text {\1} text
set file [open $checkpoint w]
puts -nonewline $file $text
close $file

design -reset
read_rtlil $checkpoint
hierarchy -check -top $::env(DESIGN_NAME)
