# doc/model_access.png from records/model_sweep.csv (make model-sweep): the real-number model's
# access and decision time against the cell's resistance at the five corners, both ranges, and
# the transistors' reads at tt. gnuplot -e "csv='...'; out='...'; run='...'" tools/model_access.gp
set terminal pngcairo size 860,640 font "sans,9"
set output out
set datafile separator ","
set datafile missing "nan"
set logscale x
set format x "%.0s%c"
set xrange [4e3:1.5e9]
set key outside right top
set grid
set multiplot layout 2,1 title "Otptrim: real-number model against the transistors\n".run font "sans,9"
set ylabel "access, WL 50 % to DOUT settled (ns)"
set yrange [30:33]
sel(src, c, rg, col) = (strcol(1) eq src && strcol(2) eq c && strcol(3) eq rg) ? column(col) : NaN
plot for [c in "tt ss ff sf fs"] csv skip 6 using 4:(sel("model", c, "normal", 5)) with lines lw 1.5 title "model ".c." normal", \
     for [c in "tt ss ff sf fs"] csv skip 6 using 4:(sel("model", c, "verify", 5)) with lines dt 2 lw 1.5 title "model ".c." verify", \
     csv skip 6 using 4:(sel("transistors", "tt", "normal", 5)) with points pt 7 ps 1.2 lc rgb "black" title "transistors tt normal", \
     csv skip 6 using 4:(sel("transistors", "tt", "verify", 5)) with points pt 6 ps 1.4 lc rgb "black" title "transistors tt verify"
set xlabel "cell resistance (ohm)"
set ylabel "decision, SAE 50 % to |B - A| = VDD/2 (ns)"
set yrange [0:*]
set autoscale ymax
plot for [c in "tt ss ff sf fs"] csv skip 6 using 4:(sel("model", c, "normal", 6)) with lines lw 1.5 title "model ".c." normal", \
     for [c in "tt ss ff sf fs"] csv skip 6 using 4:(sel("model", c, "verify", 6)) with lines dt 2 lw 1.5 title "model ".c." verify", \
     csv skip 6 using 4:(sel("transistors", "tt", "normal", 6)) with points pt 7 ps 1.2 lc rgb "black" title "transistors tt normal", \
     csv skip 6 using 4:(sel("transistors", "tt", "verify", 6)) with points pt 6 ps 1.4 lc rgb "black" title "transistors tt verify"
unset multiplot
