# tclsh scripts/schematic_config.tcl signoff/majortrim.toml build/schematic
# writes a copy of a configuration and of the files it includes from benches/ with every
# [[cell]] table dropped, so that signoff simulates each block from its schematic
source [file join [file dirname [file dirname [file normalize [info script]]]] meas record.tcl]

proc readLines {path} {
    if {[catch {open $path r} channel]} {
        record::fail "cannot read $path: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc writeLines {path lines} {
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# every line outside the [[cell]] tables, and the number of tables dropped
proc withoutCells {lines} {
    set kept {}
    set dropped 0
    set inside 0
    foreach line $lines {
        if {[regexp {^\s*\[} $line]} {
            set inside [regexp {^\s*\[\[cell\]\]\s*$} $line]
            incr dropped $inside
        }
        if {!$inside} {
            lappend kept $line
        }
    }
    return [list $kept $dropped]
}

record::run schematic_config {
    if {[llength $argv] != 2} {
        record::fail "usage: schematic_config.tcl CONFIG FOLDER"
    }
    lassign $argv config folder
    file mkdir $folder
    set name [file rootname [file tail $config]]_schematic

    set dropped 0
    set lines {}
    foreach line [readLines $config] {
        if {[regexp {^include\s*=\s*(.*)$} $line -> list]} {
            set files [regexp -all -inline {"[^"]*"} $list]
            set copies {}
            foreach quoted $files {
                set path [string trim $quoted \"]
                if {[string match benches/* $path]} {
                    lassign [withoutCells [readLines $path]] kept count
                    incr dropped $count
                    set copy [file join $folder [file tail $path]]
                    writeLines $copy $kept
                    set path $copy
                }
                lappend copies "\"$path\""
            }
            set line "include = \[[join $copies {, }]\]"
        }
        lappend lines $line
    }
    lassign [withoutCells $lines] kept count
    incr dropped $count
    if {$dropped == 0} {
        record::fail "$config and its benches name no drawn cell"
    }
    set copy [file join $folder $name.toml]
    writeLines $copy $kept
    record::emit config $copy %s
    record::emit cells_dropped $dropped %d
}
