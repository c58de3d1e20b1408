# Pure-Tcl SPICE reader used by the layout flow (sourced from tclsh and from Magic).
#   spice::read_deck file        -> parse file (following .include), fills the spice:: tables
#   spice::params                -> dict of evaluated global .param values (numbers)
#   spice::flatten top ?drop?    -> flat netlist text of subckt 'top': every instance of a
#                                   subckt defined in the deck is expanded, every other X line is
#                                   a leaf device whose parameters are evaluated to numbers.
#                                   Leaf models matching a glob in 'drop' are left out.
#   spice::per_device flat lay top -> the reference of LVS's second pass (below)
# Why: netgen does not evaluate .param expressions ({cp_wn}) in subckt defaults, so the
# reference netlist for LVS is flattened with the values resolved here.
namespace eval spice {
    variable gparams {}   ;# ordered list name expr
    variable subckts      ;# name -> dict ports params(list k v) body(list of lines)
    array set subckts {}
    variable order {}
    variable lineage {}   ;# after flatten: flat device name -> {prefix subckt} of each subckt holding it, top first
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
proc spice::expand {name nmap ip pscope prefix drop outv {lin {}}} {
    variable subckts; variable lineage
    upvar $outv out
    lappend lin [list $prefix $name]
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
            expand $model $m $ipar $scope "$iname/" $drop out $lin
        } else {
            set skip 0
            foreach g $drop { if {[string match $g $model]} { set skip 1 } }
            if {$skip} continue
            set pv {}
            foreach {k v} $ipar { lappend pv "$k=[format %.6g [eval_expr $v $scope]]" }
            lappend out "X[string map {/ .} $iname] [join $nodes] $model [join $pv]"
            dict set lineage "X[string map {/ .} $iname]" $lin
        }
    }
}

proc spice::flatten {top {drop {}}} {
    variable subckts; variable lineage
    set lineage [dict create]
    set top [string tolower $top]
    if {![info exists subckts($top)]} { error "subckt $top not found" }
    set ports [dict get $subckts($top) ports]
    set m [dict create]
    foreach p $ports { dict set m $p $p }
    set out {}
    expand $top $m {} [params] "" $drop out
    return ".subckt $top [join $ports]\n[join $out \n]\n.ends $top\n"
}

# ---- the per-device reference of LVS's second pass (flow/lvs.tcl)
# The kit's netgen setup merges parallel devices (w added) and series resistors (l added) before it
# compares sizes, so one finger of an m=8 group or one segment of a 16-segment divider can be off by
# several times the 1 % tolerance and still match.  The second pass compares device by device with
# merging off; its reference is the flat one written so that each reference device stands for the
# devices the layout draws for it:
#  - m=N: N devices (m and mult dropped; the kit's setup ignores mult);
#  - a device whose size the layout does not draw as one device is cut into k equal parts: fets and
#    capacitors into k parallel fingers of w/k, resistors into a chain of k segments of l/k (new
#    inner nodes <name>.s1 ..).  The layout's generators draw a wide fet as equal fingers
#    (cells/cp4/cp4_logic.tcl cp::fingers) and a long resistor as equal segments.
# k is read from the layout, in the deepest subcircuit around the device that the layout also
# draws as a cell of that name (the top cell at least): among the sizes that cell draws for the
# device's model and other dimension (every instance inside it counted), k = 1 when the whole size
# is within 5 % of one of them, else the smallest k whose part is; when several k fit, the first
# whose parts the cell still has uncounted (devices with a single fit are counted first).  A size
# off by more than 5 % from every drawn size is kept whole (the pass then reports it).
# The cut never hides a size error: the parts carry the reference's size, which the second pass
# holds to the layout's within the kit tolerance, and the first pass holds the sums.
# flat: spice::flatten's text (the lineage of its devices is spice::lineage, set by that flatten);
# lay: the extracted netlist (its .subckt hierarchy); top: the cell.  Returns the new flat text.
proc spice::kv {toks key} {
    foreach t $toks { if {[regexp -nocase "^$key=(\\S+)\$" $t -> v]} { return $v } }
    return {}
}
# a device line split into name, nodes (the last is the model) and k=v tokens
proc spice::devline {l} {
    set toks [regexp -all -inline {\S+} $l]
    set nodes {}; set pars {}
    foreach t [lrange $toks 1 end] { if {[string first = $t] >= 0} { lappend pars $t } else { lappend nodes $t } }
    list [lindex $toks 0] $nodes $pars
}
proc spice::is_res {model} { string match -nocase *__res_* $model }
# a size as a key: the number to 6 significant digits ("" for none)
proc spice::sizekey {v} { expr {$v eq {} ? {} : [format %.6g $v]} }
proc spice::per_device {flat lay top} {
    variable lineage
    set top [string tolower $top]
    set defs [lay_cells $lay]
    if {![dict exists $defs $top]} { error "the extracted netlist defines no .subckt $top" }
    set memo [dict create]
    # the reference's devices: name nodes pars m res class size lineage; and the reference's total
    # size per class inside each subcircuit instance (prefix)
    set devs {}; set rtot [dict create]
    foreach l [split $flat \n] {
        if {![regexp {^X} $l]} { lappend devs [list line $l]; continue }
        lassign [devline $l] nm nodes pars
        set model [string tolower [lindex $nodes end]]
        set m [kv $pars m]
        if {$m eq {}} { set m 1 }
        if {![string is double -strict $m] || $m < 1 || $m != round($m)} { error "$nm: m=$m is not a whole count" }
        set m [expr {int(round($m))}]
        set pars [lmap t $pars { expr {[regexp -nocase {^(m|mult)=} $t] ? [continue] : $t} }]
        if {![dict exists $lineage $nm]} { error "device $nm is not of the last flatten" }
        set lin [dict get $lineage $nm]
        set res [is_res $model]
        set along [kv $pars [expr {$res ? "l" : "w"}]]; set other [kv $pars [expr {$res ? "w" : "l"}]]
        set cls "$model|[sizekey $other]"
        if {$along ne {}} {
            foreach pc $lin { dict set rtot [lindex $pc 0] $cls [expr {([dict exists $rtot [lindex $pc 0] $cls] ? [dict get $rtot [lindex $pc 0] $cls] : 0) + $m * $along}] }
        }
        lappend devs [list dev $nm $nodes $pars $m $res $cls $along $lin]
    }
    # each device's scope: the deepest subcircuit instance around it that the layout draws as a cell
    # of the same name holding the same total size per class (within 5 %: a cell of that name drawn
    # for another block, with other sizes, is no scope); the top cell else.  The candidate cuts
    # {k size} of a device: k parts within 5 % of a size its scope draws, smallest k first.
    set avail [dict create]; set ok [dict create]
    for {set i 0} {$i < [llength $devs]} {incr i} {
        set d [lindex $devs $i]
        if {[lindex $d 0] ne "dev"} continue
        lassign $d - nm nodes pars m res cls along lin
        set scope {}
        foreach pc [lreverse $lin] {
            lassign $pc p c
            if {![dict exists $ok $p]} {
                dict set ok $p [expr {$p eq {} || ([dict exists $defs $c] && [same_totals [dict get $rtot $p] [drawn_of $defs $c memo {}]])}]
                if {[dict get $ok $p]} { dict set avail $p [drawn_of $defs [expr {$p eq {} ? $top : $c}] memo {}] }
            }
            if {[dict get $ok $p]} { set scope $p; break }
        }
        set cands {}
        if {$along ne {} && [dict exists $avail $scope $cls]} {
            for {set j 1} {$j <= 64} {incr j} {
                set part [expr {$along / double($j)}]
                set best {}; set bd 0.05
                dict for {s -} [dict get $avail $scope $cls] { set dv [expr {abs($part - $s) / $s}]; if {$dv <= $bd} { set best $s; set bd $dv } }
                if {$best ne {}} { lappend cands [list $j $best] }
            }
        }
        lset devs $i [list dev $nm $nodes $pars $m $res $cls $along $scope $cands]
    }
    # the cuts, counted against the parts each scope draws: the devices with one candidate first,
    # then the others in netlist order
    set cut [dict create]
    foreach pass {1 2} {
        for {set i 0} {$i < [llength $devs]} {incr i} {
            set d [lindex $devs $i]
            if {[lindex $d 0] ne "dev"} continue
            lassign $d - nm nodes pars m res cls along scope cands
            if {$pass == 1 && [llength $cands] != 1} continue
            if {$pass == 2 && [llength $cands] < 2} continue
            set pick [lindex $cands 0]
            foreach c $cands {
                lassign $c k s
                if {[dict get $avail $scope $cls $s] >= $m * $k} { set pick $c; break }
            }
            lassign $pick k s
            dict set cut $i $k
            dict set avail $scope $cls $s [expr {[dict get $avail $scope $cls $s] - $m * $k}]
        }
    }
    set out {}
    for {set i 0} {$i < [llength $devs]} {incr i} {
        set d [lindex $devs $i]
        if {[lindex $d 0] eq "line"} { lappend out [lindex $d 1]; continue }
        lassign $d - nm nodes pars m res cls along scope cands
        set k [expr {[dict exists $cut $i] ? [dict get $cut $i] : 1}]
        if {$k > 1} {
            set key [expr {$res ? "l" : "w"}]
            set part [format %.6g [expr {$along / double($k)}]]
            set pars [lmap t $pars { expr {[regexp -nocase "^$key=" $t] ? "$key=$part" : $t} }]
        }
        for {set mi 1} {$mi <= $m} {incr mi} {
            set base [expr {$m > 1 ? "${nm}.m$mi" : $nm}]
            if {$k == 1} { lappend out "$base [join $nodes] [join $pars]"; continue }
            if {!$res} {
                for {set j 1} {$j <= $k} {incr j} { lappend out "${base}.f$j [join $nodes] [join $pars]" }
                continue
            }
            # a resistor a b [body ...] model: a chain of k segments from a to b
            set a [lindex $nodes 0]; set b [lindex $nodes 1]; set rest [lrange $nodes 2 end]
            for {set j 1} {$j <= $k} {incr j} {
                set to [expr {$j == $k ? $b : "${base}.s$j"}]
                lappend out "${base}.s$j $a $to [join $rest] [join $pars]"
                set a $to
            }
        }
    }
    join $out \n
}
# Do the reference's totals per class (class -> summed size) and a layout cell's drawn sizes
# (class -> size -> count) hold the same classes, each total within 5 %?
proc spice::same_totals {ref drawn} {
    if {[lsort [dict keys $ref]] ne [lsort [dict keys $drawn]]} { return 0 }
    dict for {cls tot} $ref {
        set lt 0.0
        dict for {s n} [dict get $drawn $cls] { set lt [expr {$lt + $s * $n}] }
        if {abs($lt - $tot) > 0.05 * max($lt, $tot)} { return 0 }
    }
    return 1
}
# The cells of an extracted netlist: a dict cell (lower case) -> its X lines (continuations joined).
proc spice::lay_cells {lay} {
    set defs [dict create]; set cur {}
    foreach l [split [regsub -all {\n\+} $lay " "] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $l -> c]} { set cur [string tolower $c]; dict set defs $cur {}; continue }
        if {[regexp -nocase {^\s*\.ends} $l]} { set cur {}; continue }
        if {$cur ne {} && [regexp -nocase {^\s*X} $l]} { dict lappend defs $cur $l }
    }
    return $defs
}
# The sizes of the devices cell CELL of an extracted netlist draws, every instance inside it
# counted: a dict "model|other" -> size -> count, where size is w (l for a resistor) and other the
# other dimension, both to 6 digits (sizekey).  An instance of a cell the netlist does not define,
# other than a sky130_fd_pr__ device, is an error.
proc spice::drawn_of {defs cell memov path} {
    upvar $memov memo
    if {[dict exists $memo $cell]} { return [dict get $memo $cell] }
    if {$cell in $path} { error "the extracted netlist instantiates $cell inside itself" }
    set d [dict create]
    foreach l [dict get $defs $cell] {
        lassign [devline $l] nm nodes pars
        set model [string tolower [lindex $nodes end]]
        if {[dict exists $defs $model]} {
            dict for {cls sz} [drawn_of $defs $model memo [concat $path $cell]] {
                dict for {s n} $sz { dict set d $cls $s [expr {([dict exists $d $cls $s] ? [dict get $d $cls $s] : 0) + $n}] }
            }
            continue
        }
        if {![string match sky130_fd_pr__* $model]} { error "the extracted netlist instantiates $model in $cell, which it does not define" }
        set w [kv $pars w]; set len [kv $pars l]
        if {[is_res $model]} { set along $len; set other $w } else { set along $w; set other $len }
        if {$along eq {}} continue
        set cls "$model|[sizekey $other]"; set s [sizekey $along]
        dict set d $cls $s [expr {([dict exists $d $cls $s] ? [dict get $d $cls $s] : 0) + 1}]
    }
    dict set memo $cell $d
    return $d
}
