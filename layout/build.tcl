# Magic keeps running after an error in a script given on its command line, so the
# layout script named by GOAD_SCRIPT is run under catch and Magic leaves with a status.
if {![info exists env(GOAD_SCRIPT)]} {
    puts stderr "goad: GOAD_SCRIPT names no layout script"
    exit 2
}
if {[catch {source $env(GOAD_SCRIPT)} message]} {
    puts stderr "goad: $env(GOAD_SCRIPT) failed: $message"
    puts stderr $errorInfo
    exit 1
}
puts "goad: built $env(GOAD_SCRIPT)"
quit -noprompt
