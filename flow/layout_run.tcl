# Run a Magic Tcl script given in env HKS; print HK_ERROR on any Tcl error (Magic exits 0).
if {[catch {source $::env(HKS)} e]} { puts "HK_ERROR: $::errorInfo"; quit -noprompt }
