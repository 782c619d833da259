# Magic batch script for make antenna: extract one cell from its GDS and save the antenna check's feedback.
# CELL and GDS come from the environment. The closing line is printed only when the kit's technology was
# loaded, the cell was read and its extraction found devices, because Magic without its technology file
# reads nothing and still finishes the check without a violation.

set cell $env(CELL)
crashbackups stop
drc off

proc give_up {reason} {
    puts "antenna: $reason"
    quit -noprompt
}

if {[tech name] ne "sky130A"} {
    give_up "technology [tech name] loaded, not sky130A"
}
gds read $env(GDS)
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    give_up "no cell $cell in $env(GDS)"
}
load $cell
select top cell
port makeall
extract do local
extract all

set devices 0
set extracted [open $cell.ext]
while {[gets $extracted line] >= 0} {
    if {[string match "device *" $line]} {
        incr devices
    }
}
close $extracted
if {$devices == 0} {
    give_up "no device extracted from $cell"
}

antennacheck
feedback save $cell.feedback
puts "antennacheck finished on $cell with $devices devices"
quit -noprompt
