# Magic extraction of {{ cell }} (rendered by guardbandwatch.layout).
# Run: magic -dnull -noconsole -rcfile <sky130A.magicrc> <this file>
# Magic exits 0 even when a script command fails, so every step is wrapped
# and a failure exits 2; success prints the GBW_MAGIC_DONE sentinel.
if {[catch {
    gds read {{ gds | tcl }}
    if {[lsearch -exact [cellname list allcells] {{ cell | tcl }}] < 0} {
        error "cell {{ cell }} not found in GDS"
    }
    load {{ cell | tcl }}
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o {{ spice_out | tcl }}
} err]} {
    puts stderr "GBW_MAGIC_ERROR: $err"
    exit 2
}
puts stdout "GBW_MAGIC_DONE"
exit 0
