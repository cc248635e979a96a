# OpenSTA: read one Liberty and nothing else (rendered by guardbandwatch.signoff).
# Run: sta -no_init -no_splash -exit <this file>
# Liberty warnings and errors go to the log; a failing command prints
# GBW_STA_ERROR and exits 2; success prints the GBW_STA_DONE sentinel.
if {[catch {
    read_liberty {{ lib | tcl }}
} err]} {
    puts "GBW_STA_ERROR: $err"
    exit 2
}
puts "GBW_STA_DONE"
exit 0
