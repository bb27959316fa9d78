lappend auto_path [pwd]
if {[catch {
    package require aqu
    set cell [source $env(AQU_CELL)]
    aqu::write $cell build
} message]} {
    puts stderr "error: $message"
    exit 1
}
quit -noprompt
