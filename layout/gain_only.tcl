# Gain cell and buffer alone

set here [file dirname [file normalize [info script]]]
source $here/core_gain.tcl
set gds [file join [file dirname $here] build gds]
file mkdir $gds

foreach cell {cgcf buffer} {
    puts "drawing $cell"
    file delete -force [file join $gds $cell.gds]
    if {[catch {draw_$cell} message]} {
        puts stderr "draw_$cell failed: $::errorInfo"
        exit 1
    }
    load $cell -silent
    select top cell
    gds write [file join $gds $cell.gds]
    puts [exec python3 [file join $here .. scripts extblock.py] [file join $gds $cell.gds]]
    puts "wrote [file join $gds $cell.gds]"
}
quit -noprompt
