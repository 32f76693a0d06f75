# Draw pf_vb and pf_cmfb

source layout/part_vb_cmfb.tcl
file mkdir build/layout

# Draw and write each cell
foreach cell {pf_vb pf_cmfb} {
    puts "Drawing $cell"
    draw_$cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s: %.2f x %.2f um" $cell [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
    gds write build/layout/$cell.gds
}

quit -noprompt
