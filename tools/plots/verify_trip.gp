# Verify trip resistance over the five corners and 30 mismatch samples, both histories.
# Called by mk/datasheet.mk: gnuplot -e "csv='...'; out='...'; run='...'" tools/plots/verify_trip.gp
# csv: corner,sample,r_trip_kohm,r_trip_after0_kohm (tools/datasheet.tcl samples).
set terminal pngcairo size 640,400 font ",9"
set output out
set datafile separator ","
set title sprintf("Verify trip, 5 corners x 30 mismatch samples, extracted slice\n%s", run)
set ylabel "trip resistance (kOhm)"
set xrange [0.5:5.5]
set yrange [40:180]
set xtics ("tt" 1, "ss" 2, "ff" 3, "sf" 4, "fs" 5)
set grid ytics
set key below
x(c) = (c eq "tt") ? 1 : (c eq "ss") ? 2 : (c eq "ff") ? 3 : (c eq "sf") ? 4 : (c eq "fs") ? 5 : NaN
plot csv every ::1 using (x(strcol(1)) - 0.12):3 with points pt 6 ps 0.7 lc rgb "#1f77b4" \
         title "after a 1 (5 kOhm)", \
     csv every ::1 using (x(strcol(1)) + 0.12):4 with points pt 2 ps 0.7 lc rgb "#d62728" \
         title "after a 0 (1 GOhm)", \
     60 with lines dt 1 lw 2 lc rgb "black" title "limits 60, 160", \
     160 with lines dt 1 lw 2 lc rgb "black" notitle, \
     80 with lines dt 2 lc rgb "gray40" title "stretch 80, 125", \
     125 with lines dt 2 lc rgb "gray40" notitle
