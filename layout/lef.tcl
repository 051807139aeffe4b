# LEF abstract of one drawn cell (make lef): the cell's GDS read back, its pins made ports in the
# schematic's order, everything else hidden under obstructions
set cell $::env(LEF_CELL)
set pins $::env(LEF_PINS)
set build $::env(LEF_BUILD)

gds readonly true
gds read $build/layout/$cell.gds
load $cell
select top cell

# ports from the pin labels
set index 1
foreach pin $pins {
    if {[catch {goto $pin} error]} {
        puts "lef: $cell has no label $pin ($error)"
        quit -noprompt
    }
    select area label
    port make $index
    switch $pin {
        VDD - VDDL { port use power; port class inout }
        VSS { port use ground; port class inout }
        RFOUT { port use signal; port class output }
        default { port use signal; port class input }
    }
    incr index
}

lef write $build/lef/$cell.lef -hide
puts "lef: wrote $build/lef/$cell.lef with [expr {$index - 1}] pins"
quit -noprompt
