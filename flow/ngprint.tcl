# Figures printed by ngspice at full precision: the one line protocol of every deck and every
# measure line the flow generates (flow/README.md, Benches).
# ngspice 45's `echo ... $&vec` prints a vector with %g, 6 significant digits whatever numdgt is
# (1.980004 comes out as 1.98, 7.4999996 as 7.5), so no deck echoes a figure.  The deck sets
# `set numdgt=15` in its .control block and writes, per figure,
#     echo -n "<TAG> <key> "
#     print <vec>
# which ngspice prints as the one line `<TAG> <key> <vec> = <value>` (vec lowercased by ngspice;
# value as %.15e: 15 digits after the point, 14 for a negative one).  A line of TAG that does not
# read so (a token after the value, a complex or a vector of several points, no `=`), a value that
# is not a finite number (nan, inf, text) or that has fewer than 14 digits after the point (numdgt
# not set: ngspice's default prints 6) is an error naming the line; so is a key printed twice.
# Needs is_number (flow/common.tcl).
namespace eval ngprint {}

# The control lines that print vector VEC as `TAG KEY VEC = value` (for a generated deck).
proc ngprint::lines {tag key vec} { list "echo -n \"$tag $key \"" "print $vec" }

# The value as Tcl writes the same double (shortest form that reads back to it: 1.980001000000000e+00
# is 1.980001); a whole number below 1e15 as an integer (a count: 3.000000000000000e+00 is 3).
proc ngprint::value {v} {
    set d [expr {double($v)}]
    if {$d == floor($d) && abs($d) < 1e15} { return [expr {wide($d)}] }
    return $d
}

# One line: {key vec value}, or an error naming the line and WHERE (the log).
proc ngprint::parse {tag line where} {
    if {![regexp "^[string map {. \\.} $tag]\\s+(\\S+)\\s+(\\S+)\\s+=\\s+(\\S+)\\s*\$" $line -> k vec v]} {
        error "$tag line does not parse ($tag <key> <vec> = <number>, ngspice print): '[string trim $line]' ($where)"
    }
    if {![is_number $v]} { error "$tag $k: '$v' is not a finite number: '[string trim $line]' ($where)" }
    if {![regexp {^[-+]?[0-9]\.[0-9]{14,}[eE][-+][0-9]+$} $v]} {
        error "$tag $k: '$v' is not printed at full precision (set numdgt=15 before print): '[string trim $line]' ($where)"
    }
    list $k $vec [ngprint::value $v]
}

# Every line of TAG in OUT, in order: a list of {key vec value}.  Errors as ngprint::parse.
proc ngprint::all {tag out where} {
    lmap l [regexp -all -inline -line "^[string map {. \\.} $tag]\\M.*\$" $out] { ngprint::parse $tag $l $where }
}

# The figures of TAG in OUT as a dict key -> value; a key printed twice is an error.
proc ngprint::figures {tag out where} {
    set d [dict create]
    foreach r [ngprint::all $tag $out $where] {
        lassign $r k vec v
        if {[dict exists $d $k]} { error "$tag $k printed twice ([dict get $d $k], then $v) ($where)" }
        dict set d $k $v
    }
    return $d
}
