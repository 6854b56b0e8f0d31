#!/usr/bin/env tclsh
# Usage: tclsh scripts/datasheet_plots.tcl [RUN_FOLDER [OUT_FOLDER [RECORDS_FOLDER]]]
# Writes the datasheet's curves as PNGs from the data files that the ac,
# noise, p1db, trim and startup benches leave in each run folder of a whole
# sign-off run (default build/signoff/proberail, into doc/datasheet), and
# from the model records of make model-records (default build/records). The
# PNGs in doc/datasheet are committed; this script writes them again.

set run [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff/proberail"}]
set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : "doc/datasheet"}]
set records [expr {[llength $argv] > 2 ? [lindex $argv 2] : "build/records"}]
set corners {tt ss_cold ff_hot}

# GNUPLOT
# Debian's gnuplot-nox is installed where it is missing.
if {[auto_execok gnuplot] eq ""} {
    set prefix [expr {[exec id -u] == 0 ? "" : "sudo "}]
    exec {*}${prefix}apt-get install -y -q --no-install-recommends gnuplot-nox >@ stdout 2>@ stderr
}

proc dataFile {run bench corner name} {
    set path [file join $run spec $bench $corner $name]
    if {![file exists $path] || [file size $path] == 0} {
        error "missing data file $path; run the whole sign-off first"
    }
    return $path
}

proc plot {out name commands} {
    set script [join [concat [list \
        "set terminal png size 640,400 font ',10' noenhanced" \
        "set output '[file join $out $name.png]'" \
        "set grid" \
        "set key top right"] $commands] \n]
    exec gnuplot << $script
    puts "wrote [file join $out $name.png]"
}

file mkdir $out

# GAIN AGAINST FREQUENCY
set curves {}
foreach corner $corners {
    lappend curves "'[dataFile $run ac $corner gain_code32.dat]' using 1:2 with lines lw 2 title '$corner'"
}
plot $out gain_frequency [list \
    "set logscale x" \
    "set format x '1e%T'" \
    "set xrange \[1e6:5e10\]" \
    "set yrange \[-20:0\]" \
    "set xlabel 'Frequency (Hz)'" \
    "set ylabel 'Gain OUTT - OUTR over TAP (dB)'" \
    "set title 'Differential gain, code 32, TAP driven alone'" \
    "plot [join $curves {, }]"]

# INPUT NOISE DENSITY
set curves {}
foreach corner $corners {
    lappend curves "'[dataFile $run noise $corner input_noise.dat]' using 1:(\$2*1e9) with lines lw 2 title '$corner'"
}
plot $out input_noise [list \
    "set logscale xy" \
    "set xrange \[1e6:2e9\]" \
    "set format x '1e%T'" \
    "set xlabel 'Frequency (Hz)'" \
    "set ylabel 'Input noise (nV/sqrt(Hz))'" \
    "set title 'Input-referred noise density (.noise)'" \
    "plot [join $curves {, }]"]

# COMPRESSION AT 100 MHZ
set curves {}
foreach corner $corners {
    set path [dataFile $run p1db $corner compression.dat]
    lappend curves "'$path' using 1:(20*log10(\$2/\$1)) with linespoints lw 2 title '$corner'"
}
plot $out compression [list \
    "set xlabel 'Input amplitude, peak differential (mV)'" \
    "set ylabel 'Gain at 100 MHz (dB)'" \
    "set key bottom left" \
    "set title 'Compression at 100 MHz'" \
    "plot [join $curves {, }]"]

# TRIM TRANSFER
set curves {}
foreach corner $corners {
    lappend curves "'[dataFile $run trim $corner trim_transfer.dat]' using 1:2 with linespoints pt 7 ps 0.5 lw 1 title '$corner'"
}
plot $out trim_transfer [list \
    "set xrange \[0:63\]" \
    "set xlabel 'Trim code'" \
    "set ylabel 'Output offset referred to the input (mV)'" \
    "set key top left" \
    "set title 'Trim transfer over 64 codes'" \
    "plot [join $curves {, }]"]

# START-UP AND CALIBRATION
# Columns of startup.dat: time and value of VDD, OUTT - OUTR, DONE, the code and the bias current.
set path [dataFile $run startup tt startup.dat]
plot $out startup [list \
    "set multiplot layout 3,1" \
    "set lmargin 10" \
    "set key top left" \
    "set xrange \[0:2.35\]" \
    "unset xlabel" \
    "set ylabel 'V'" \
    "plot '$path' using (\$1*1e6):2 with lines lw 2 title 'VDD', '' using (\$1*1e6):6 with lines lw 2 title 'DONE'" \
    "set ylabel 'mV'" \
    "plot '$path' using (\$1*1e6):(\$4*1e3) with lines lw 1 title 'OUTT - OUTR'" \
    "set xlabel 'Time (us)'" \
    "set ylabel 'Code, uA'" \
    "set key bottom right" \
    "plot '$path' using (\$1*1e6):8 with lines lw 2 title 'trim code', '' using (\$1*1e6):10 with lines lw 2 title 'bias current (uA)'" \
    "unset multiplot"]

# TRANSFER AND DC SHIFT, TAP ALONE
# Record files carry a header line of column names.
foreach name {transfer.dat dc_shift.dat} {
    if {![file exists [file join $records $name]]} {
        error "missing record [file join $records $name]; run make model-records first"
    }
}
set path [file join $records transfer.dat]
plot $out transfer [list \
    "set key top left" \
    "set xlabel 'TAP - REF (mV)'" \
    "set ylabel 'OUTT - OUTR (mV)'" \
    "set title 'DC transfer with TAP alone, tt'" \
    "plot '$path' skip 1 using (\$1*1e3):(\$2*1e3) with lines lw 3 title 'transistors', '' skip 1 using (\$1*1e3):(\$3*1e3) with lines lw 1 dt 2 title 'model'"]
set path [file join $records dc_shift.dat]
plot $out dc_shift [list \
    "set key top left" \
    "set xlabel 'Tone amplitude at TAP, 100 MHz, peak (mV)'" \
    "set ylabel 'DC shift of OUTT - OUTR (mV)'" \
    "set title 'Rectified DC shift, tt'" \
    "plot '$path' skip 1 using (\$1*1e3):(\$2*1e3) with linespoints lw 2 title 'transistors', '' skip 1 using (\$1*1e3):(\$3*1e3) with linespoints lw 1 dt 2 title 'model'"]
