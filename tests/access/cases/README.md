# Test cases of tools/access.tcl

Inputs of `tests/access/run.tcl`: wave files in the layout of ngspice's `wrdata` for
v(xcore.wl5) v(dout0) .. v(dout15), 34 numbers a line, each as `% .8e `, a time column before
each value column. Each vector is piecewise linear; a line holds every vector at each corner of
any of them, so the tool's linear interpolation between lines gives the waves below exactly.
Times are in ns, levels in volts, vdd = 1.8 V: the word line's edge is at 0.9 V, a 1 is settled
at >= 1.62 V, a 0 at <= 0.18 V.

## known.txt

The word line: 0 V to 129n, 1.8 V from 131n (through 0.9 V at 130.0n), back to 0 V over
189n..190n; the file ends at 200n. Each column c settles x_c after 130n:

- an even column (reads 1) is 0 V up to 130 + x - 1.8, 1.8 V from 130 + x + 0.2: a 2 ns ramp
  that reaches 1.62 V at 130 + x;
- an odd column (reads 0) rises from 0 V to 1.8 V over 59n..61n (the earlier read), and falls
  to 0 V over 130 + x - 1.8 .. 130 + x + 0.2: it reaches 0.18 V at 130 + x.

| column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| x (ns) | 31.8 | 30.7 | 30.9 | 29.9 | 32.6 | 31.45 | 33.25 | 30.25 | 30.15 | 32.85 | 31.35 | 31.05 | 32.05 | 30.55 | 31.55 | 31.15 |

Worst 1: column 6, 33.25 ns; worst 0: column 9, 32.85 ns. The best are columns 8 and 3; the
first and last of each list (0, 14; 1, 15) are neither best nor worst.

## The others

| file | change from known.txt | answer (-after 100n, even columns ones, odd zeros) |
|---|---|---|
| names.txt | the names line of `set wr_vecnames` first | as known.txt |
| namesvalid.txt | a names line with v(valid) in place of v(xcore.wl5) | refused |
| order_up.txt | x = 30.2 32.95 30.5 32.5 30.9 32.15 31.4 31.6 31.75 31.3 32.3 30.85 32.8 30.4 33.45 30.05 (columns 0..15): ones later with the column, zeros earlier | 33.45 (column 14), 32.95 (column 1) |
| order_down.txt | x = 33.45 30.05 32.8 30.4 32.3 30.85 31.75 31.3 31.4 31.6 30.9 32.15 30.5 32.5 30.2 32.95: the reverse | 33.45 (column 0), 32.95 (column 15) |
| glitch.txt | column 2: 1.8 V at 170n, 1.5 V at 171n, 1.8 V at 172n (out of its band 170.6n..171.4n); column 5: 0 V at 175n, 0.3 V at 175.5n, 0 V at 176.5n (out 175.3n..175.9n); column 8: a dip to 1.65 V at 185.5n, column 13 a bump to 0.15 V at 185.5n (185n..186n), both inside their bands | 41.4 (column 2), 45.9 (column 5) |
| early.txt | the word line also rises over 29n..31n (0.9 V at 30.0n) and falls over 79n..80n | as known.txt; with -after 20n, 100 + x: 133.25 and 132.85 |
| falling.txt | the word line at 1.8 V from 0 to 129n, falling to 0 V at 131n; no rise | refused: no rising edge |
| noend.txt | column 4 falls to 1.2 V over 195n..196n, column 7 rises to 0.5 V over 195n..196n | refused: both end outside their bands |
| stuck.txt | column 2 at 1.8 V throughout; column 3 falls to 0 V over 99n..101n, before the word line | refused for either; columns 0, 4 and 1, 5 alone: 32.6, 31.45 |
| cutline.txt | the last line (line 40) cut to 20 columns | refused |
| text.txt | a line of text after line 5 | refused |
| singlescale.txt | one time column (`set wr_singlescale`), 18 columns | refused |
| nan.txt | dout3 of line 5 is `-nan` | refused |
| timesdisagree.txt | dout3's time in line 5 is 131.1n (131n elsewhere) | refused |
| backwards.txt | line 1 again after the last | refused: time goes back |
| empty.txt | no line | refused |
