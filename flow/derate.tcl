# The flow passes its SDC from step to step through OpenSTA's write_sdc, which leaves
# set_timing_derate out, so repair would work without the derates after synthesis.
# This file stands in for the platform's layer RC file, which every step reads after
# the SDC, and sets the derates of constraint.sdc again.
source $::env(PLATFORM_DIR)/setRC.tcl

set file [open $::env(SEQUENCER_SDC) r]
foreach line [split [read $file] "\n"] {
  if { [regexp {^\s*set_timing_derate\M} $line] } {
    eval $line
  }
}
close $file
