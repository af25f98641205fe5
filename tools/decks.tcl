# ---------------------------------------------------------------------------
# decks.tcl: run decks composed from the sign-off header and cells
# ---------------------------------------------------------------------------

namespace eval deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc deck::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc deck::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Body of a project deck: $ROOT filled in, project includes read in, and
# each d_cosim image linked into the run folder, because ngspice lowers the
# case of a path in sim_args.
proc deck::expand {path folder {depth 0}} {
    variable root
    if {$depth > 10} {
        error "includes nested deeper than 10 files at $path"
    }
    set text [string map [list "\$ROOT" $root] [deck::read_text $path]]
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+["']?([^"'\s]+)} $line -> target]
            && [string match "$root/*" $target]} {
            lappend lines "* $line" [deck::expand $target $folder [expr {$depth + 1}]]
            continue
        }
        if {[regexp {sim_args\s*=\s*\[\s*"([^"]+)"} $line -> image]} {
            if {![file readable $image]} {
                error "co-simulation image $image is missing (make seq)"
            }
            set link [file join $folder [file tail $image]]
            file delete $link
            file link -symbolic $link $image
            set line [string map [list "\"$image\"" "\"./[file tail $image]\""] $line]
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

# Parameters that the sign-off header sets for this corner and sample.
proc deck::header_parameters {header} {
    set names {}
    foreach {- assignments} [regexp -all -inline -line -nocase {^\s*\.param\s+(.*)$} [deck::read_text $header]] {
        foreach {- name} [regexp -all -inline {(\w+)\s*=} $assignments] {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# A run deck: the deck's title, the header and the cells, then its body with
# any default that the header sets taken out.
proc deck::compose {deck folder name} {
    set header $::env(SIGNOFF_HEADER)
    set given [deck::header_parameters $header]
    set body [split [deck::expand $deck $folder] "\n"]
    set lines [list [lindex $body 0] ".include \"$header\"" ".include \"$::env(SIGNOFF_NETLIST)\""]
    foreach line [lrange $body 1 end] {
        if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} {
            set kept {}
            foreach assignment [regexp -all -inline {\w+\s*=\s*(?:\{[^\}]*\}|\S+)} $assignments] {
                regexp {^(\w+)} $assignment -> parameter
                if {[string tolower $parameter] ni $given} {
                    lappend kept $assignment
                }
            }
            if {[llength $kept] == 0} { continue }
            set line ".param [join $kept { }]"
        }
        if {[string tolower [string trim $line]] eq ".end"} { continue }
        lappend lines $line
    }
    lappend lines ".end"
    set path [file join $folder $name.sp]
    deck::write_text $path "[join $lines \n]\n"
    return $path
}

# Run ngspice on a deck in the run folder and return its figures, failing on
# any error in its log or any expected figure left out.
proc deck::simulate {deck expected} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $deck] >& $log} message]
    cd $here
    set text [deck::read_text $log]
    set problems [regexp -all -inline -line -nocase \
        {^.*(?:^\s*error|timestep too small|simulation\(s\) aborted|failed!|no such vector|can't evaluate).*$} $text]
    if {$status || [llength $problems] > 0} {
        set first [expr {[llength $problems] ? [lindex $problems 0] : $message}]
        error "ngspice failed on [file tail $deck]: [string trim $first] (see $log)"
    }
    return [deck::figures $text $expected "[file tail $deck] (see $log)"]
}

# Figures printed as "name = number", failing on any expected one left out.
proc deck::figures {text expected source} {
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)\s*$} $text] {
        if {[string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    foreach name $expected {
        if {![dict exists $figures $name]} {
            error "$source printed no $name"
        }
    }
    return $figures
}

proc deck::print {figures names} {
    foreach name $names {
        puts "$name = [dict get $figures $name]"
    }
}
