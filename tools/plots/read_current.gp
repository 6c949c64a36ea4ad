# VDD current of bench supply, averaged over each 10 ns clock cycle of its 8 reads at 10 MHz.
# Called by mk/datasheet.mk: gnuplot -e "csv='...'; out='...'; run='...'; mean=N" tools/plots/read_current.gp
# csv: cycle,t_ns,mean (tools/datasheet.tcl cycles, in uA); mean: the bench's i_read_ua.
set terminal pngcairo size 640,360 font ",9"
set output out
set datafile separator ","
set title sprintf("VDD current a clock cycle, reads at 10 MHz, tt\n%s\n", run)
set xlabel "time from the first read (ns)"
set ylabel "I(VDD), mean over the cycle (uA)"
set xrange [0:800]
set yrange [0:*]
set xtics 100
set grid ytics
set key below
set label 1 "w15 N" at 50, graph 1.04 center
set label 2 "w0 N" at 150, graph 1.04 center
set label 3 "w15 V" at 250, graph 1.04 center
set label 4 "w0 V" at 350, graph 1.04 center
set label 5 "w15 N" at 450, graph 1.04 center
set label 6 "w0 N" at 550, graph 1.04 center
set label 7 "w15 V" at 650, graph 1.04 center
set label 8 "w0 V" at 750, graph 1.04 center
plot csv every ::1 using ($2 - 1490):3 with steps lw 1.5 lc rgb "#1f77b4" title "a cycle", \
     mean with lines dt 2 lw 1.5 lc rgb "#d62728" title sprintf("mean of the 8 reads, %.1f uA", mean)
