#!/usr/bin/env tclsh
# Self-tests of the machine set-up: flow/setup.tcl (`make setup`, the kit check) and .ci/setup (the
# install of missing Debian packages, the version checks).  A wrong kit name, a PDK_ROOT that is
# unset, empty, lacks one kit file or holds it empty, a PATH without ngspice and an ngspice whose
# version cannot be read must each fail naming the cause;
# the real set-up must pass.  Installs nothing: the install path runs against stand-in apt tools.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join [file dirname [info script]] lib.tcl]
set setup [file join $root flow setup.tcl]
set cisetup [file join $root .ci setup]
set tclsh [info nameofexecutable]
set bash [auto_execok bash]
if {![info exists env(PDK_ROOT)]} { puts "FAIL PDK_ROOT is not set: the real set-up cannot be tested"; puts "0 passed, 1 failed"; exit 1 }
set kit $env(PDK_ROOT)
set tmp [file join $root build test_setup]
file delete -force $tmp
file mkdir $tmp

# run a command with the environment changed: env ARGS (VAR=value to set, -u VAR to unset) then the command
proc run_env {envargs args} { exec_rc env {*}$envargs {*}$args }

# A copy of the kit by symlinks, without one file: the directories along that file's path are
# made here, everything else links to the real kit.
proc mirror_without {src dst skip} {
    set parts [file split $skip]
    file mkdir $dst
    foreach e [glob -nocomplain -tails -directory $src * .*] {
        if {$e in {. ..}} continue
        if {$e eq [lindex $parts 0]} {
            if {[llength $parts] > 1} { mirror_without [file join $src $e] [file join $dst $e] [file join {*}[lrange $parts 1 end]] }
            continue
        }
        file link -symbolic [file join $dst $e] [file join $src $e]
    }
}
set iofile sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice
set nokit [file join $tmp kit_without_io]
mirror_without $kit $nokit $iofile
# the same kit with that file present but empty (a truncated install)
set emptyio [file join $tmp kit_empty_io]
mirror_without $kit $emptyio $iofile
set fh [open [file join $emptyio $iofile] w]; close $fh
set empty [file join $tmp empty_root]
file mkdir $empty

# A PATH of symlinks to the commands .ci/setup checks (its TOOLS table) and the few its scripts
# run besides, with or without ngspice; stand-in apt tools log their calls instead of installing.
set fh [open $cisetup]; set citext [read $fh]; close $fh
regexp {\nTOOLS="\n(.*?)\n"} $citext -> tools
set cmds [lmap l [split $tools \n] { lindex $l 0 }]
lappend cmds env id dpkg-query awk head tr uname cut dirname
proc tooldir {name cmds} {
    set d [file join $::tmp $name]
    file mkdir $d
    foreach c $cmds {
        set p [auto_execok $c]
        if {$p eq ""} { check "$c is on PATH (for the PATH of $name)" 0 "not found"; continue }
        file link -symbolic [file join $d $c] [lindex $p 0]
    }
    return $d
}
proc stub {dir name body} {
    set f [file join $dir $name]
    set fh [open $f w]; puts -nonewline $fh $body; close $fh
    file attributes $f -permissions 0755
}
# without ngspice, the package database knows no ngspice package either (so the package is to be
# installed even where Debian's ngspice is installed off this PATH); it answers for the others
set realdpkg [lindex [auto_execok dpkg-query] 0]
set nodeb "#!/bin/sh\ncase \"\$*\" in *ngspice*) exit 1 ;; esac\nexec $realdpkg \"\$@\"\n"
set withng [tooldir path_with_ngspice $cmds]
set others [lsearch -all -inline -not -regexp $cmds {^(ngspice|dpkg-query)$}]
set nong [tooldir path_without_ngspice $others]
stub $nong dpkg-query $nodeb
# ngspice that answers -v with no version in its words (a garbled or foreign build)
set garbled [tooldir path_garbled_ngspice $others]
stub $garbled ngspice "#!/bin/sh\necho 'ngspice (development build, no release number)'\n"
# ngspice 45 built without KLU (its -v lines as the real build prints them, the KLU line left out)
set noklu [tooldir path_noklu_ngspice $others]
stub $noklu ngspice "#!/bin/sh\necho '******'\necho '** ngspice-45 : Circuit level simulation program'\necho '** The U. C. Berkeley CAD Group'\n"
set aptlog [file join $tmp apt.log]
set stubd [tooldir path_stub_apt $others]
stub $stubd dpkg-query $nodeb
stub $stubd apt-get   "#!/bin/sh\necho \"apt-get \$*\" >> $aptlog\n"
stub $stubd apt-cache "#!/bin/sh\necho \"apt-cache \$*\" >> $aptlog\necho \"\$2:\"\necho '  Installed: (none)'\necho '  Candidate: 1.0'\n"
stub $stubd sudo      "#!/bin/sh\n\[ \"\$1\" = -n \] && shift\nexec \"\$@\"\n"
set home [file join $tmp home]
file mkdir $home
# the CI's environment: PATH, the kit variables and an empty HOME, nothing else; then the
# changes of a case: VAR=value sets one, -u VAR leaves it out
proc ci_env {path {changes {}}} {
    set vars [dict create PATH $path HOME $::home]
    foreach v {PDK_ROOT PDK} { if {[info exists ::env($v)]} { dict set vars $v $::env($v) } }
    for {set i 0} {$i < [llength $changes]} {incr i} {
        set a [lindex $changes $i]
        if {$a eq "-u"} { dict unset vars [lindex $changes [incr i]]; continue }
        regexp {^([^=]+)=(.*)$} $a -> k v
        dict set vars $k $v
    }
    concat -i [lmap {k v} $vars { string cat $k = $v }]
}

# ---- 1. flow/setup.tcl
lassign [run_env {} $tclsh $setup] c o
check "flow/setup.tcl passes on this machine" [expr {$c == 0 && [string match "*setup ok*" $o]}] "exit $c: $o"
lassign [run_env [list -i PATH=$env(PATH) HOME=$home PDK_ROOT=$kit] $tclsh $setup] c o
check "flow/setup.tcl passes with an empty HOME and no other variable" [expr {$c == 0 && [string match "*setup ok*" $o]}] "exit $c: $o"
foreach {what envargs want} [list \
    "PDK=nokit"                   {PDK=nokit}             "*PDK is 'nokit': this flow is for sky130A*" \
    "PDK_ROOT an empty folder"    [list PDK_ROOT=$empty]  "*PDK_ROOT '$empty' holds no sky130A*" \
    "PDK_ROOT not a folder"       [list PDK_ROOT=$empty/nokit] "*PDK_ROOT '$empty/nokit' is not a directory*" \
    "PDK_ROOT unset"              {-u PDK_ROOT}           "*PDK_ROOT is not set*" \
    "the kit without its I/O SPICE" [list PDK_ROOT=$nokit] "*missing kit file \$PDK_ROOT/$iofile*" \
    "the kit with its I/O SPICE empty" [list PDK_ROOT=$emptyio] "*empty kit file \$PDK_ROOT/$iofile*" \
    "PATH without ngspice"        [list PATH=$nong]       "*tool 'ngspice' not on PATH*" \
    "an ngspice without KLU"      [list PATH=$noklu]      "*ngspice was not built with the KLU solver*" \
] {
    lassign [run_env $envargs $tclsh $setup] c o
    check "flow/setup.tcl fails with $what" [expr {$c != 0 && [string match $want $o]}] "exit $c: $o"
}
# the kit copy lacks that one file only: no other kit file is named
lassign [run_env [list PDK_ROOT=$nokit] $tclsh $setup] c o
check "the kit copy is missing only the I/O SPICE" [expr {[regexp -all {missing kit file} $o] == 1}] $o

# every run's .spiceinit (flow/common.tcl write_spiceinit): one OpenMP thread, Sparse 1.3 unless the
# run asks for KLU (the 8x8 array's); a real ngspice run in each folder reports the solver it uses
set fh [open [file join $tmp r.sp] w]; puts $fh "* solver\nR1 a 0 1k\nI1 0 a 1m\n.op\n.end"; close $fh
foreach {solver line want} {sparse {} "Using SPARSE 1.3 as Direct Linear Solver" klu {option klu} "Using KLU as Direct Linear Solver"} {
    set sdir [file join $tmp spiceinit_$solver]
    file mkdir $sdir
    set fh [open [file join $sdir w.tcl] w]; puts $fh "source [list [file join $root flow common.tcl]]\nwrite_spiceinit [list $sdir] $solver"; close $fh
    lassign [exec_rc $tclsh [file join $sdir w.tcl]] c o
    check "write_spiceinit $solver writes .spiceinit" [expr {$c == 0 && [file exists [file join $sdir .spiceinit]]}] "exit $c: $o"
    set fh [open [file join $sdir .spiceinit]]; set si [read $fh]; close $fh
    check "write_spiceinit $solver: one OpenMP thread (set num_threads=1)" [regexp -line {^set num_threads=1$} $si] $si
    check "write_spiceinit $solver: [expr {$line eq {} ? {no option klu} : {option klu}}]" [expr {[regexp -line {^option klu$} $si] == ($line ne {})}] $si
    file copy -force [file join $tmp r.sp] [file join $sdir r.sp]
    set old [pwd]; cd $sdir
    lassign [exec_rc ngspice -b r.sp] c o
    cd $old
    check "a run in a folder of write_spiceinit $solver: '$want'" [expr {$c == 0 && [string match "*$want*" $o]}] "exit $c: $o"
}
set fh [open [file join $tmp w.tcl] w]; puts $fh "source [list [file join $root flow common.tcl]]\nwrite_spiceinit [list $tmp] nokit"; close $fh
lassign [exec_rc $tclsh [file join $tmp w.tcl]] c o
check "write_spiceinit with an unknown solver fails naming it" [expr {$c != 0 && [string match "*solver must be sparse or klu, not 'nokit'*" $o]}] "exit $c: $o"

# every kit path a deck or script names literally ($PDK_ROOT/sky130A/...) is in the check's list
lassign [run_env {} $tclsh $setup -list] c listed
set named {}
foreach f [concat [glob -nocomplain -directory [file join $root benches] */*.spice */*.tcl] \
                  [glob -nocomplain -directory [file join $root cells] */*.spice */*.tcl] \
                  [glob -nocomplain -directory [file join $root flow] *.tcl]] {
    set fh [open $f]; set t [read $fh]; close $fh
    foreach {- p} [regexp -all -inline {\$PDK_ROOT/(sky130A/libs\.(?:tech|ref)/[A-Za-z0-9_./-]+\.[a-z]+)} $t] {
        dict lappend named $p [file tail $f]
    }
}
check "the decks name kit files (\$PDK_ROOT/sky130A/...)" [expr {[dict size $named] > 0}] "none found"
dict for {p where} $named {
    check "kit file $p (named in [join [lsort -unique $where] {, }]) is checked" [expr {$p in [split $listed \n]}] "not in flow/setup.tcl's list"
}

# ---- 2. .ci/setup --check-only: versions and kit, no install
lassign [run_env [ci_env $env(PATH)] $bash $cisetup --check-only] c o
check ".ci/setup --check-only passes with an empty HOME" [expr {$c == 0 && [string match "*setup: tools ok: ngspice*magic*netgen*tclsh*" $o]}] "exit $c: $o"
foreach {what envargs want} [list \
    "PDK=nokit"                     {PDK=nokit}            "*PDK is 'nokit': this flow is for sky130A*" \
    "PDK_ROOT an empty folder"      [list PDK_ROOT=$empty] "*PDK_ROOT '$empty' holds no sky130A*" \
    "PDK_ROOT unset"                {-u PDK_ROOT}          "*PDK_ROOT is not set*" \
    "the kit without its I/O SPICE" [list PDK_ROOT=$nokit] "*missing kit file \$PDK_ROOT/$iofile*" \
] {
    lassign [run_env [ci_env $env(PATH) $envargs] $bash $cisetup --check-only] c o
    check ".ci/setup --check-only fails with $what" [expr {$c != 0 && [string match $want $o]}] "exit $c: $o"
}
lassign [run_env [ci_env $withng] $withng/bash $cisetup --check-only] c o
check ".ci/setup --check-only passes on the PATH of symlinked tools" [expr {$c == 0}] "exit $c: $o"
lassign [run_env [ci_env $garbled] $garbled/bash $cisetup --check-only] c o
check ".ci/setup --check-only fails on an ngspice whose version cannot be read, naming it" \
    [expr {$c != 0 && [string match "*could not read the version of ngspice*" $o]}] "exit $c: $o"
lassign [run_env [ci_env $env(PATH) [list PDK_ROOT=$emptyio]] $bash $cisetup --check-only] c o
check ".ci/setup --check-only fails on an empty kit file, naming it" \
    [expr {$c != 0 && [string match "*empty kit file \$PDK_ROOT/$iofile*" $o]}] "exit $c: $o"
lassign [run_env [ci_env $nong] $nong/bash $cisetup --check-only] c o
check ".ci/setup --check-only fails on that PATH without ngspice, naming it" \
    [expr {$c != 0 && [string match "*missing: ngspice (Debian package ngspice)*" $o] && ![string match "*apt-get*" $o]}] "exit $c: $o"

# ---- 3. the install: only the missing package, after apt-get update
lassign [run_env [ci_env $withng] $withng/bash $cisetup --dry-run] c o
check ".ci/setup --dry-run: nothing to install here" [expr {$c == 0 && [string match "*nothing to install*" $o]}] "exit $c: $o"
lassign [run_env [ci_env $nong] $nong/bash $cisetup --dry-run] c o
check ".ci/setup --dry-run without ngspice would install ngspice alone" \
    [regexp {apt-get install -y --no-install-recommends ngspice\n} "$o\n"] "exit $c: $o"
file delete $aptlog
lassign [run_env [ci_env $stubd] $stubd/bash $cisetup] c o
set log ""
if {[file exists $aptlog]} { set fh [open $aptlog]; set log [string trim [read $fh]]; close $fh }
set calls [lsearch -all -inline -glob [split $log \n] apt-get*]
check ".ci/setup runs apt-get update, then installs ngspice alone" \
    [expr {$calls eq [list "apt-get update" "apt-get install -y --no-install-recommends ngspice"]}] "apt calls: $log"
check ".ci/setup asks the archive about ngspice alone" \
    [expr {[lsearch -all -inline -glob [split $log \n] apt-cache*] eq [list "apt-cache policy ngspice"]}] "apt calls: $log"
check ".ci/setup fails when the install did not bring ngspice, naming it" \
    [expr {$c != 0 && [string match "*missing: ngspice*" $o]}] "exit $c: $o"
lassign [run_env [ci_env $nong] $nong/bash $cisetup] c o
check ".ci/setup without apt-get fails naming the missing command" \
    [expr {$c != 0 && [string match "*apt-get is not here*ngspice*" $o]}] "exit $c: $o"

puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
