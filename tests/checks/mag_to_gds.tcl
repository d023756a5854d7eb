set failed 0
foreach cell $env(EMCASC_CELLS) {
    set source [file join $env(EMCASC_MAG) $cell.mag]

    # Magic makes an empty cell for a name it cannot find, so a missing file is caught here.
    if {![file readable $source]} {
        puts "mag_to_gds: missing $source"
        set failed 1
        continue
    }
    if {[catch {load [file rootname $source]} message]} {
        puts "mag_to_gds: cannot load $source: $message"
        set failed 1
        continue
    }
    if {[catch {gds write [file join $env(EMCASC_OUT) $cell.gds]} message]} {
        puts "mag_to_gds: cannot write $cell: $message"
        set failed 1
    }
}

if {$failed} {
    puts "mag_to_gds: FAILED"
    exit 1
}
puts "mag_to_gds: wrote [llength $env(EMCASC_CELLS)] cells"
quit -noprompt
