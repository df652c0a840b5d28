# Extracts each built cell hierarchically, so that the capacitance that a generated device cell
# carries on its own terminals stays in the device's subcircuit and the top cell's capacitors are
# the wiring's. Run by make wirecap after make layout.
drc off
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build wirecap]
file mkdir $out
cd $out
foreach cell $env(WIRECAP_CELLS) {
    gds read [file join $root build layout $cell.gds]
    load $cell
    select top cell
    extract all
    ext2spice hierarchy on
    ext2spice cthresh 0
    ext2spice -o [file join $out $cell.spice]
}
quit -noprompt
