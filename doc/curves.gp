# ---------------------------------------------------------------------------
# curves.gp  Datasheet curves from the bench curve files
# ---------------------------------------------------------------------------

# Run folder, corners and caption
if (!exists("run")) {
    exit error "no run folder: gnuplot -e \"run = 'build/curves'\" doc/curves.gp"
}

corners = "tt slow_cold slow_hot fast_cold fast_hot"
if (!exists("run_name")) run_name = run
caption = sprintf("Extracted EA, pass, segment and divider, schematic bias. Run: %s", run_name)

folder(bench, name) = sprintf("%s/spec/%s/%s", run, bench, name)
present(bench, suffix) = system(sprintf( \
    "for corner in %s; do test -d '%s/spec/%s/'$corner'%s' && printf '%%s ' $corner; done", \
    corners, run, bench, suffix))
rows(file) = system(sprintf("awk 'NR > 1 && NF' '%s' 2>/dev/null | wc -l", file)) + 0

colour(corner) = corner eq "tt"        ? "#000000" : \
                 corner eq "slow_cold" ? "#1f3f9f" : \
                 corner eq "slow_hot"  ? "#b2182b" : \
                 corner eq "fast_cold" ? "#4fa3e0" : "#f08a3c"

# ---------------------------------------------------------------------------
# Curve files
# ---------------------------------------------------------------------------

# Mismatch samples are left out, since their folders carry a suffix. Start-up
# runs go by their 10 mA folder, and the 100 uA one must stand beside it.
regulation_corners = present("regulation", "")
psrr_corners       = present("psrr", "")
loadstep_corners   = present("loadstep", "")
startup_corners    = present("startup", "_iload_10m")

regulation_load(corner) = folder("regulation", corner) . "/regulation_load.dat"
regulation_line(corner) = folder("regulation", corner) . "/regulation_line.dat"
psrr_curve(corner)      = folder("psrr", corner) . "/psrr_curve.dat"
loadstep_curve(corner)  = folder("loadstep", corner) . "/loadstep_curve.dat"
startup_curve(corner, load) = folder("startup", corner . "_iload_" . load) . "/startup_curve.dat"

# Every bench needs a corner
do for [bench in "regulation psrr loadstep startup"] {
    if (words(value(bench . "_corners")) == 0) {
        exit error sprintf("no %s run in %s/spec", bench, run)
    }
}

# A corner folder without its curve file is a run from decks that wrote
# none, or one that stopped early, and fails here before any plot is drawn.
needed = ""
do for [corner in regulation_corners] {
    needed = needed . " " . regulation_load(corner) . " " . regulation_line(corner)
}
do for [corner in psrr_corners] {
    needed = needed . " " . psrr_curve(corner)
}
do for [corner in loadstep_corners] {
    needed = needed . " " . loadstep_curve(corner)
}
do for [corner in startup_corners] {
    needed = needed . " " . startup_curve(corner, "100u") . " " . startup_curve(corner, "10m")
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
set datafile columnheaders
set grid lt 1 lw 1 lc rgb "#e0e0e0"
set key box opaque samplen 3 spacing 1.1
set bmargin 5
set label 1 caption at screen 0.01, screen 0.025 left font ",8" tc rgb "#505050"

# ---------------------------------------------------------------------------
# Load regulation
# ---------------------------------------------------------------------------

set output "doc/yelcap_load_regulation.png"
set title "Load regulation, each corner at its own supply"
set xlabel "Load current (mA)"
set ylabel "VOUT (V)"
set format y "%.4f"
set key bottom left
plot for [corner in regulation_corners] regulation_load(corner) \
    using (column("i-sweep") * 1e3):"v(vout)" with lines lw 2 lc rgb colour(corner) title corner

# ---------------------------------------------------------------------------
# Line regulation
# ---------------------------------------------------------------------------

# Corner entries name the colours, and two grey entries the loads
set output "doc/yelcap_line_regulation.png"
set title "Line regulation at 10 mA and 100 uA"
set xlabel "Supply (V), behind 0.5 Ohm"
set ylabel "VOUT (V)"
set key outside right top
plot for [corner in regulation_corners] regulation_line(corner) \
         using "v-sweep":"vout_10m" with lines lw 2 lc rgb colour(corner) title corner, \
     for [corner in regulation_corners] regulation_line(corner) \
         using "v-sweep":"vout_100u" with lines lw 2 dt 2 lc rgb colour(corner) notitle, \
     NaN with lines lw 2 lc rgb "#808080" title "10 mA", \
     NaN with lines lw 2 dt 2 lc rgb "#808080" title "100 uA"

# ---------------------------------------------------------------------------
# Supply rejection
# ---------------------------------------------------------------------------

set output "doc/yelcap_psrr.png"
set title "Supply rejection at 10 mA"
set xlabel "Frequency (Hz)"
set ylabel "PSRR (dB)"
set format y "%g"
set logscale x
set format x "%.0s%c"
set key inside top right
plot for [corner in psrr_corners] psrr_curve(corner) \
    using "frequency":"rejection" with lines lw 2 lc rgb colour(corner) title corner
unset logscale x
set format x "%g"

# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

# VIN is nearly the same at both loads, so only the 10 mA run draws it
set output "doc/yelcap_startup.png"
set title "Start-up after a 10 us input ramp"
set xlabel "Time (us)"
set ylabel "Voltage (V)"
set xrange [0:20]
set autoscale yfixmin
set key outside right top
plot for [corner in startup_corners] startup_curve(corner, "10m") \
         using (column("time") * 1e6):"vout" with lines lw 2 lc rgb colour(corner) title corner, \
     for [corner in startup_corners] startup_curve(corner, "100u") \
         using (column("time") * 1e6):"vout" with lines lw 2 dt 2 lc rgb colour(corner) notitle, \
     for [corner in startup_corners] startup_curve(corner, "10m") \
         using (column("time") * 1e6):"vin" with lines lw 1.5 dt 3 lc rgb colour(corner) notitle, \
     NaN with lines lw 2 lc rgb "#808080" title "VOUT, 10 mA", \
     NaN with lines lw 2 dt 2 lc rgb "#808080" title "VOUT, 100 uA", \
     NaN with lines lw 1.5 dt 3 lc rgb "#808080" title "VIN"
set autoscale x
set autoscale y

# ---------------------------------------------------------------------------
# Load step
# ---------------------------------------------------------------------------

# Every corner steps the same load, so the first one draws it
set output "doc/yelcap_loadstep.png"
set title "Load step of 0.1 to 10 mA in 1 us, transistor level"
set xlabel "Time (us)"
set ylabel "VOUT (V)"
set y2label "Load current (mA)"
set format y "%.2f"
set y2tics
set ytics nomirror
set xrange [9:14]
set key outside right top
plot for [corner in loadstep_corners] loadstep_curve(corner) \
         using (column("time") * 1e6):"vout" with lines lw 2 lc rgb colour(corner) title corner, \
     loadstep_curve(word(loadstep_corners, 1)) \
         using (column("time") * 1e6):(column("iload") * 1e3) axes x1y2 \
         with lines lw 1.5 dt 2 lc rgb "#808080" title "load current"

set output
