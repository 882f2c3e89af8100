# Magic stays up after a script error, so the test file runs under catch and Magic exits with a status
if {[catch {source $env(GOAD_TEST)} message]} {
    puts "goad: $env(GOAD_TEST) stopped: $message"
    exit 1
}
exit 0
