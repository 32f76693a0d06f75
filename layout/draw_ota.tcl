# Batch build of pf_ota

source [file join [file dirname [info script]] part_ota.tcl]
puts "Drawing pf_ota"
draw_pf_ota
file mkdir build/layout
gds write build/layout/pf_ota.gds
puts "Wrote build/layout/pf_ota.gds"
quit -noprompt
