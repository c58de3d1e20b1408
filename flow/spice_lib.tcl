# Pure-Tcl SPICE reader used by the layout flow (sourced from tclsh and from Magic).
#   spice::read_deck file        -> parse file (following .include), fills the spice:: tables
#   spice::params                -> dict of evaluated global .param values (numbers)
#   spice::flatten top ?drop?    -> flat netlist text of subckt 'top': every instance of a
#                                   subckt defined in the deck is expanded, every other X line is
#                                   a leaf device whose parameters are evaluated to numbers.
#                                   Leaf models matching a glob in 'drop' are left out.
# Why: netgen does not evaluate .param expressions ({cp_wn}) in subckt defaults, so the
# reference netlist for LVS is flattened with the values resolved here.
namespace eval spice {
    variable gparams {}   ;# ordered list name expr
    variable subckts      ;# name -> dict ports params(list k v) body(list of lines)
    array set subckts {}
    variable order {}
}

proc spice::num {tok} {
    # SPICE number with optional scale suffix -> Tcl double string, or "" if not a number.
    set t [string tolower $tok]
    if {[regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $t -> m s]} {
        set f [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} $s]
        return [expr {double($m) * $f}]
    }
    return ""
}

# Evaluate a SPICE expression in a scope dict (name -> number).
proc spice::eval_expr {e scope} {
    set e [string trim $e]
    if {[regexp {^[\{'"](.*)[\}'"]$} $e -> inner]} { set e $inner }
    set n [num $e]
    if {$n ne ""} { return $n }
    # Replace identifiers by values and numbers-with-suffix by plain numbers.
    set out ""
    set rest $e
    while {$rest ne ""} {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(\s*\()?(.*)$} $rest -> id paren tail]} {
            if {$paren ne ""} {
                append out [string tolower $id] "("
            } else {
                set k [string tolower $id]
                if {![dict exists $scope $k]} { error "undefined parameter '$id' in expression '$e'" }
                append out "([dict get $scope $k])"
            }
            set rest $tail
        } elseif {[regexp {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?(?:meg|MEG|[tgkmunpfaTGKMUNPFA])?)(.*)$} $rest -> nt tail]} {
            append out [num $nt]
            set rest $tail
        } else {
            append out [string index $rest 0]
            set rest [string range $rest 1 end]
        }
    }
    return [expr [string map {^ **} $out]]
}

# Split "k=v k2={a b}" style parameter text into a list k v ... (values kept as text).
proc spice::split_params {txt} {
    set res {}
    set txt [regsub -all {\s*=\s*} $txt =]
    while {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\{[^\}]*\}|'[^']*'|\S+)(.*)$} $txt -> k v txt]} {
        lappend res [string tolower $k] $v
    }
    if {[string trim $txt] ne ""} { error "cannot parse parameters '$txt'" }
    return $res
}

proc spice::read_deck {file} {
    variable gparams; variable subckts; variable order
    set fh [open $file]; set txt [read $fh]; close $fh
    set lines {}
    foreach l [split $txt \n] {
        set l [string trimright $l "\r"]
        if {[regexp {^\s*\*} $l]} continue
        regsub {\s[;$].*$} $l "" l
        if {[regexp {^\s*\+(.*)$} $l -> cont] && [llength $lines]} {
            lset lines end "[lindex $lines end] $cont"
        } elseif {[string trim $l] ne ""} {
            lappend lines [string trim $l]
        }
    }
    set cur ""
    foreach l $lines {
        set w0 [string tolower [lindex $l 0]]
        switch -glob -- $w0 {
            .include - .inc {
                set f [string trim [lindex $l 1] {"'}]
                if {[file pathtype $f] ne "absolute"} { set f [file join [file dirname $file] $f] }
                read_deck $f
            }
            .param {
                foreach {k v} [split_params [string range $l 6 end]] {
                    if {$cur eq ""} { lappend gparams $k $v } else { dict lappend subckts($cur) body ".param $k=$v" }
                }
            }
            .subckt {
                set name [string tolower [lindex $l 1]]
                set rest [lrange $l 2 end]
                set ports {}; set ptxt ""
                foreach t $rest {
                    if {$ptxt eq "" && [string first = $t] < 0 && ![string match -nocase params: $t]} {
                        lappend ports [string tolower $t]
                    } elseif {![string match -nocase params: $t]} { append ptxt " $t" }
                }
                set subckts($name) [dict create ports $ports params [split_params $ptxt] body {}]
                lappend order $name
                set cur $name
            }
            .ends { set cur "" }
            .end - .lib - .option* - .control - .endc - .temp - .global { }
            default {
                if {$cur ne ""} { dict lappend subckts($cur) body $l }
            }
        }
    }
}

proc spice::params {} {
    variable gparams
    set scope [dict create]
    foreach {k v} $gparams { if {[catch {dict set scope $k [eval_expr $v $scope]}]} { dict unset scope $k } }
    return $scope
}

proc spice::has_subckt {name} { variable subckts; info exists subckts([string tolower $name]) }
# The ports of a subcircuit read by read_deck (lower case, in order), as flatten writes them.
proc spice::ports {name} { variable subckts; dict get $subckts([string tolower $name]) ports }

# Expand subckt 'name' with node map 'nmap' (port -> net), instance params 'ip' (k -> text
# evaluated in 'pscope'), path prefix.  Appends leaf lines to the upvar'd 'out'.
proc spice::expand {name nmap ip pscope prefix drop outv} {
    variable subckts
    upvar $outv out
    set sc $subckts($name)
    set scope [params]
    foreach {k v} [dict get $sc params] { dict set scope $k [eval_expr $v [dict merge $scope $pscope]] }
    foreach {k v} $ip { dict set scope $k [eval_expr $v $pscope] }
    foreach l [dict get $sc body] {
        if {[regexp -nocase {^\.param\s+(\S+)=(.*)$} $l -> k v]} { dict set scope $k [eval_expr $v $scope]; continue }
        set t0 [lindex $l 0]
        if {![string match -nocase x* $t0]} { error "subckt $name: only X instances are allowed, got '$l'" }
        # nodes up to the first k=v token; the last node is the model/subckt name
        set toks {}; set ptxt ""
        set seen 0
        foreach t [lrange $l 1 end] {
            if {$seen || [string first = $t] >= 0 || [string first "\{" $t] >= 0} { set seen 1; append ptxt " $t" } else { lappend toks $t }
        }
        set model [string tolower [lindex $toks end]]
        set nodes {}
        foreach n [lrange $toks 0 end-1] {
            set n [string tolower $n]
            if {[dict exists $nmap $n]} { lappend nodes [dict get $nmap $n] } elseif {$n in {0 gnd}} { lappend nodes 0 } else { lappend nodes "$prefix$n" }
        }
        set iname "$prefix[string tolower $t0]"
        set ipar [split_params $ptxt]
        if {[info exists subckts($model)]} {
            set ports [dict get $subckts($model) ports]
            if {[llength $ports] != [llength $nodes]} { error "instance $iname of $model: [llength $nodes] nodes, subckt has [llength $ports]" }
            set m [dict create]
            foreach p $ports n $nodes { dict set m $p $n }
            expand $model $m $ipar $scope "$iname/" $drop out
        } else {
            set skip 0
            foreach g $drop { if {[string match $g $model]} { set skip 1 } }
            if {$skip} continue
            set pv {}
            foreach {k v} $ipar { lappend pv "$k=[format %.6g [eval_expr $v $scope]]" }
            lappend out "X[string map {/ .} $iname] [join $nodes] $model [join $pv]"
        }
    }
}

proc spice::flatten {top {drop {}}} {
    variable subckts
    set top [string tolower $top]
    if {![info exists subckts($top)]} { error "subckt $top not found" }
    set ports [dict get $subckts($top) ports]
    set m [dict create]
    foreach p $ports { dict set m $p $p }
    set out {}
    expand $top $m {} [params] "" $drop out
    return ".subckt $top [join $ports]\n[join $out \n]\n.ends $top\n"
}
