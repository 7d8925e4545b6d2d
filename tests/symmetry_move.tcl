# Move uses of a built layout

if {[catch {
    foreach name {LAYOUT USES DX DY} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "environment variable $name is not set"
        }
    }
    set layout [file normalize $env(LAYOUT)]
    cd [file dirname $layout]
    load [file rootname [file tail $layout]] -silent

    # Move each use by whole nm, one axis at a time
    foreach use [split $env(USES) ,] {
        select clear
        select cell $use
        if {[llength [lindex [what -list] 2]] == 0} {
            error "[file tail $layout] has no use $use"
        }
        foreach {step positive negative} [list $env(DX) e w $env(DY) n s] {
            if {$step != 0} {
                move [expr {$step > 0 ? $positive : $negative}] [format %.3fum [expr {abs($step) / 1000.0}]]
            }
        }
        puts "symmetry_move: moved $use by ($env(DX), $env(DY)) nm"
    }

    # Save the top cell alone
    select clear
    save [file rootname [file tail $layout]]
} message]} {
    puts stderr "symmetry_move: $message"
    exit 1
}
puts "symmetry_move: done"
quit -noprompt
