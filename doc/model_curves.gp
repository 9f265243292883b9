# ---------------------------------------------------------------------------
# model_curves.gp  Datasheet curves of the Verilog-A model
# ---------------------------------------------------------------------------

# Model bench runs and model sweeps
if (!exists("fit") || !exists("sweeps")) {
    exit error "usage: gnuplot -e \"fit = 'build/model/fit'; sweeps = 'build/model'\" doc/model_curves.gp"
}

corners = "tt slow_cold slow_hot fast_cold fast_hot"
rows(file) = system(sprintf("awk '!/^#/ && NF' '%s' 2>/dev/null | wc -l", file)) + 0

colour(corner) = corner eq "tt"        ? "#000000" : \
                 corner eq "slow_cold" ? "#1f3f9f" : \
                 corner eq "slow_hot"  ? "#b2182b" : \
                 corner eq "fast_cold" ? "#4fa3e0" : "#f08a3c"

step(corner, view) = sprintf("%s/spec/model/%s/%s_loadstep/loadstep_curve.dat", fit, corner, view)
supply(corner)     = sprintf("%s/spec/model/%s/transistors_psrr/psrr_curve.dat", fit, corner)
rejection(corner)  = sprintf("%s/rejection/rejection_%s.dat", sweeps, corner)
stability(corner)  = sprintf("%s/stability/stability_%s.dat", sweeps, corner)

# Every file must be there before any plot is drawn
needed = ""
do for [corner in corners] {
    needed = needed . " " . step(corner, "model") . " " . step(corner, "transistors") \
           . " " . supply(corner) . " " . rejection(corner) . " " . stability(corner)
}
do for [file in needed] {
    if (rows(file) < 2) {
        exit error sprintf("%s: missing or empty", file)
    }
}

# ---------------------------------------------------------------------------
# Common style
# ---------------------------------------------------------------------------

set terminal pngcairo size 640,400 font "Sans,9" noenhanced
set grid lt 1 lw 1 lc rgb "#e0e0e0"
set key box opaque samplen 3 spacing 1.1
set bmargin 5
caption(source) = sprintf("%s. Fit: %s", source, fit)

# ---------------------------------------------------------------------------
# Load step, transistors and model
# ---------------------------------------------------------------------------

set output "doc/yelcap_model_loadstep.png"
set label 1 caption("Solid: extracted EA and pass with schematic bias, segment and divider. Dashed: model") \
    at screen 0.01, screen 0.025 left font ",8" tc rgb "#505050"
set title "Load step of 0.1 to 10 mA in 1 us, transistors and model"
set xlabel "Time (us)"
set ylabel "VOUT (V)"
set format y "%.2f"
set xrange [9.5:13]
set key outside right top
set datafile columnheaders
plot for [corner in corners] step(corner, "transistors") \
         using (column("time") * 1e6):"vout" with lines lw 2 lc rgb colour(corner) title corner, \
     for [corner in corners] step(corner, "model") \
         using (column("time") * 1e6):"vout" with lines lw 2 dt 2 lc rgb colour(corner) notitle
set autoscale x
set format y "%g"

# ---------------------------------------------------------------------------
# Supply rejection, 1 Hz to 1 GHz
# ---------------------------------------------------------------------------

# Model at the three loads at tt, with the transistors' 10 mA curve beside it
set output "doc/yelcap_model_rejection.png"
set label 1 caption("Lines: model. Points: extracted transistors at 10 mA") \
    at screen 0.01, screen 0.025 left font ",8" tc rgb "#505050"
set title "Supply rejection at tt, model from 1 Hz to 1 GHz"
set xlabel "Frequency (Hz)"
set ylabel "PSRR (dB)"
set logscale x
set format x "%.0s%c"
set key outside right top
set datafile nocolumnheaders
set datafile commentschars "#"
plot rejection("tt") using 1:2 with lines lw 2 lc rgb "#4fa3e0" title "100 uA", \
     rejection("tt") using 1:3 with lines lw 2 lc rgb "#1f3f9f" title "1 mA", \
     rejection("tt") using 1:4 with lines lw 2 lc rgb "#000000" title "10 mA", \
     supply("tt") every 4 using 1:2 with points pt 6 ps 0.8 lc rgb "#b2182b" title "10 mA, transistors"
unset logscale x
set format x "%g"

# ---------------------------------------------------------------------------
# Stability map
# ---------------------------------------------------------------------------

set output "doc/yelcap_stability.png"
set label 1 caption("Model, worse of the VFB and VG breaks") \
    at screen 0.01, screen 0.025 left font ",8" tc rgb "#505050"
set multiplot layout 1,2 title "Phase margin and unity-gain frequency against load"
set logscale x
set format x "%.0s%c"
set xlabel "Load (A)"
set xrange [5e-6:50e-3]
set key inside bottom right
unset title
set ylabel "Phase margin (deg)"
set yrange [30:110]
plot for [corner in corners] stability(corner) using 1:2 with linespoints lw 2 pt 7 ps 0.5 \
         lc rgb colour(corner) title corner, \
     45 with lines dt 2 lc rgb "#808080" notitle
set ylabel "UGF (MHz)"
set autoscale y
set key off
plot for [corner in corners] stability(corner) using 1:3 with linespoints lw 2 pt 7 ps 0.5 \
         lc rgb colour(corner) notitle
unset multiplot

set output
