# ---------------------------------------------------------------------------
# trim.tcl  Trim range and steps, then a trim at test and its error
# ---------------------------------------------------------------------------

package require Tcl 8.6
package require fileutil

set root [pwd]
source [file join $root benches decks.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir     $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set temp    $env(SIGNOFF_TEMP)
set vdd     $env(SIGNOFF_VDD)
foreach {name value} [list SIGNOFF_TEMP $temp SIGNOFF_VDD $vdd] {
    if {![string is double -strict $value]} {
        fail "$name is not a number: $value"
    }
}

# A mismatch sample is judged on the standard range's trimmed error alone,
# so it skips the sweep of every code and the high range.
set sample [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]

# The test conditions of the trim
set test_temp   27
set test_supply 1.8
set test_load   1m

# Lines that put the code vector on the pins at the present supply
proc code_lines {} {
    set lines {}
    foreach place {1 2 4 8 16} bit {0 1 2 3 4} {
        lappend lines "let level = supply * bit(code, $place)" "alter vtrim$bit dc = \$&level"
    }
    join $lines \n
}

# The range and steps of every code at the corner, 1 mA
set every_code "
* Every code at the corner, 1 mA
while index < 32
  let code = index
[code_lines]
  op
  let outputs\[index\] = v(vout)
  echo \"code \$&index output \$&v(vout) V\"
  let index = index + 1
end

let range_down_pct = (outputs\[16\] - outputs\[0\]) / outputs\[16\] * 100
let range_up_pct = (outputs\[31\] - outputs\[16\]) / outputs\[16\] * 100
let steps_pct = (outputs\[1,31\] - outputs\[0,30\]) / 1.2 * 100
let step_min_pct = vecmin(steps_pct)
let step_max_pct = vecmax(steps_pct)
let code16_error_pct = (outputs\[16\] - 1.2) / 1.2 * 100
print range_down_pct range_up_pct step_min_pct step_max_pct code16_error_pct"

# The same trim in the high range
set high_range "
* The same trim in the high range, 200 uA to 20 mA
alter vrange dc = $vdd
dc iload 200u 20m 990u
let trimmed = abs(v(vout) - 1.2) / 1.2 * 100
let high_trimmed_error_pct = vecmax(trimmed)
print high_trimmed_error_pct"

# One run holds the sample: only the supply, the load, the code and the
# temperature change, by alter and option, never by reset.
set values [simulate trim transistors "
.include [file join $root spice yelcap_core.spice]
.include [file join $bench_dir rail.inc]
.option num_threads=1

* Supply and reference
Vsupply vsrc 0 dc $vdd
Rsupply vsrc vin 0.5
Xref    vref 0 ref_source

* Core behind the strap allowance, trim and range pins behind 10 kOhm: the
* regulator of rail.inc spelled out, with sources that alter can set in
* place of its fixed levels
Rstrap_in  vin vin_core 0.5
Rstrap_out vout_core vout 0.5
Xcore vin_core vout_core vout vref 0 en por_n trim0 trim1 trim2 trim3 trim4 range yelcap_core
Ren   vin en 10k
Cpor  por_n 0 5f
Vtrim0 level0 0 dc 0
Vtrim1 level1 0 dc 0
Vtrim2 level2 0 dc 0
Vtrim3 level3 0 dc 0
Vtrim4 level4 0 dc $vdd
Vrange levelr 0 dc 0
Rtrim0 level0 trim0 10k
Rtrim1 level1 trim1 10k
Rtrim2 level2 trim2 10k
Rtrim3 level3 trim3 10k
Rtrim4 level4 trim4 10k
Rrange levelr range 10k

* Core rail
Xdec  vout 0 core_decap
Iload vout 0 dc $test_load

.control
* Code to the pins at the present supply
define bit(word, place) floor(word / place) - 2 * floor(word / (2 * place))
* Every vector that lives across analyses is made before the first one,
* since a vector made in an analysis's plot is gone from the next.
let supply = $vdd
let code = 16
let level = 0
let index = 0
let outputs = vector(32)
let tried = vector(3)
let test_step = 0
let guess = 16
let candidate = 0
let best_code = -1
let best_error = 1
let trim_target = 1.2

[expr {$sample ? "" : $every_code}]

* Trim at test: the output at code 16 and the step from the two ends, then
* the code nearest 1.2 V and its two neighbours. The loop senses the pin,
* so the strap allowance drops nothing from the output.
let trim_target = 1.2
option temp=$test_temp
alter vsupply dc = $test_supply
let supply = $test_supply
foreach code_at_test 0 31 16
  let code = \$code_at_test
[code_lines]
  op
  let tried\[floor(code / 15)\] = v(vout)
end
let test_step = (tried\[2\] - tried\[0\]) / 31
if test_step <= 0
  echo \"the trim does not raise the output from code 0 to code 31\"
  quit 1
end
let guess = 16 + floor((trim_target - tried\[1\]) / test_step + 0.5)
let guess = max(1, min(30, guess))
let candidate = guess - 1
while candidate <= guess + 1
  let code = candidate
[code_lines]
  op
  if abs(v(vout) - trim_target) < best_error
    let best_error = abs(v(vout) - trim_target)
    let best_code = candidate
  end
  let candidate = candidate + 1
end
let trim_code = best_code
let test_error_pct = best_error / 1.2 * 100
print trim_code
print trim_target
print test_error_pct

* Trimmed error over load at the corner's own supply and temperature
option temp=$temp
alter vsupply dc = $vdd
let supply = $vdd
let code = best_code
[code_lines]
dc iload 100u 10m 495u
let trimmed = abs(v(vout) - 1.2) / 1.2 * 100
let trimmed_error_pct = vecmax(trimmed)
print trimmed_error_pct

[expr {$sample ? "" : $high_range}]
.endc"]

# Figures
set names {trim_code test_error_pct trimmed_error_pct}
if {!$sample} {
    set range_down [need $values range_down_pct trim]
    set range_up   [need $values range_up_pct trim]
    puts [format "range_down_pct = %.4g" $range_down]
    puts [format "range_up_pct = %.4g" $range_up]
    puts [format "range_pct = %.4g" [expr {min($range_down, $range_up)}]]
    lappend names step_min_pct step_max_pct code16_error_pct high_trimmed_error_pct
}
foreach name $names {
    puts [format "%s = %.4g" $name [need $values $name trim]]
}
puts [format "target_v = %.6g" [need $values trim_target trim]]
