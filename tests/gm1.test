# ---------------------------------------------------------------------------
# gm1.test  Known-answer tests of the model bench's gm1 fit
# ---------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest
package require fileutil
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set decks  [file join $root benches decks.tcl]

set scratch [fileutil::maketempdir -prefix gm1]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# The stand-in deck gm1_NAME.sp in a folder of its own, then the fit on the
# ea_fb.dat that it wrote (or on the file that prepare leaves there). The
# fit runs in its own interpreter, since it exits on a failed fit. Returns
# the exit status and the output.
proc fit {name {prepare {}}} {
    global cases decks scratch
    set dir [file join $scratch $name]
    file mkdir $dir
    if {$prepare eq ""} {
        set here [pwd]
        cd $dir
        try {
            exec ngspice -b [file join $cases gm1_$name.sp] > run.log 2>@1
        } finally {
            cd $here
        }
    } else {
        {*}$prepare $dir
    }
    set script [file join $dir fit.tcl]
    fileutil::writeFile $script [join [list \
        "set argv0 gm1" \
        "source {$decks}" \
        "lassign \[fit_transconductance \[read_ac {[file join $dir ea_fb.dat]}\]\] gm1 ffold" \
        "puts \"gm1 = \$gm1\"" \
        "puts \"ffold = \$ffold\""] \n]\n
    set failed [catch {exec [info nameofexecutable] $script 2>@1} output]
    return [list $failed $output]
}

proc figure {output name} {
    if {![regexp "$name = (\\S+)" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

test single-pole-gm {200 uS at 1 kHz} -body {
    lassign [fit single_pole] failed output
    list $failed [near [figure $output gm1] 200e-6 0.005]
} -result {0 1}

test single-pole-ffold {the folding pole at 20 MHz} -body {
    lassign [fit single_pole] failed output
    list $failed [near [figure $output ffold] 20e6 0.01]
} -result {0 1}

test inverted {an output of the wrong sign is refused} -body {
    lassign [fit inverted] failed output
    list $failed [string match "*fit of gm1 gave -*" $output]
} -result {1 1}

test no-pole {no phase lag, no folding pole} -body {
    lassign [fit no_pole] failed output
    list $failed [string match "*no phase lag*" $output]
} -result {1 1}

proc no_file {dir} {
    file delete [file join $dir ea_fb.dat]
}

test missing {no data file} -body {
    lassign [fit missing no_file] failed output
    list $failed [string match "*was not written*" $output]
} -result {1 1}

proc empty_file {dir} {
    fileutil::writeFile [file join $dir ea_fb.dat] "\n\n"
}

test empty {a data file with no rows} -body {
    lassign [fit empty empty_file] failed output
    list $failed [string match "*holds no data*" $output]
} -result {1 1}

proc garbled_file {dir} {
    fileutil::writeFile [file join $dir ea_fb.dat] "frequency gain phase\n1e3 two hundred\n"
}

test garbled {a data file of words} -body {
    lassign [fit garbled garbled_file] failed output
    list $failed [string match "*unparsed value frequency*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
