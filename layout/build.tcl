# Renlo layout build

# Draw each cell named in CELLS, in order, and write the last one's GDS with its subcells
source layout/common.tcl
set cells $env(CELLS)
if {[catch {
    foreach cell $cells {
        puts "layout: drawing $cell"
        source layout/$cell/$cell.tcl
    }
} message]} {
    puts "layout: error: $message"
    exit 1
}
set top [lindex $cells end]
load $top
select top cell
file mkdir build/layout
gds write build/layout/$top.gds
puts "layout: wrote build/layout/$top.gds"
quit -noprompt
