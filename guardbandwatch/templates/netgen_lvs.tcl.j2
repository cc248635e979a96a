# Netgen LVS: {{ layout_cell }} (layout) vs {{ schematic_cell }} (schematic)
# (rendered by guardbandwatch.layout). Run: netgen -batch source <this file>
# Parasitic capacitors (class "c", from ext2spice cthresh 0) are ignored in
# the layout netlist only; real capacitor devices are subckts, not class c.
if {[catch {
    set f1 [readnet spice {{ layout_spice | tcl }}]
    set f2 [readnet spice {{ schematic_spice | tcl }}]
    # No class c when the layout has no parasitics: that is not an error.
    catch {ignore class "$f1 c"}
    lvs [list $f1 {{ layout_cell | tcl }}] [list $f2 {{ schematic_cell | tcl }}] {{ setup | tcl }} {{ report | tcl }}
} err]} {
    puts stderr "GBW_NETGEN_ERROR: $err"
    exit 2
}
puts stdout "GBW_NETGEN_DONE"
exit 0
