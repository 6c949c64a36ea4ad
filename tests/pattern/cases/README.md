# Test cases of tools/pattern.tcl

Inputs of `tests/pattern/run.tcl`, written for the tests (the patterns and schedules of the
benches themselves are in `tests/cases/`).

## Patterns and schedules that must be refused

Each is `tests/cases/checker.pat` with one fault, named in its first line: `rows15.pat` (word 15
left out), `rows17.pat` (a 17th row), `cols15.pat` (word 6 has 15 values), `window_normal.pat`
(700k at word 3, column 9), `window_verify.pat` (100k at word 12, column 0), `nonnumeric.pat`
(`5kx`), `milli.pat` (`1M`). Schedules: `badword.sched` (word 16), `badrange.sched` (range X),
`noread.sched` (no read).

`two.sched` reads word 0 in normal, then word 1 in verify; with `-tfirst 100n -tck 10n` the
VALID windows are (100n, 200n] and (200n, 300n], and on the checkerboard the reads are 0x5555
and 0xAAAA. `stim4.sched` holds four reads for the stimulus test; its comments give the levels.

## Wave files

Each `waves_*.txt` is in the layout of ngspice's `wrdata` for v(valid) v(dout0) .. v(dout15):
34 numbers a line, each as `% .8e `, a time column before each value column. The rows below
give the time, VALID in volts and the DOUT word (bit c = dout c at 1.8 V, else 0 V), with any
bit at another level in braces {bit volts}. Between rows ngspice's waves, and the check, are
linear.

`waves_ok.txt`, both reads right: VALID rises through 0.9 V at 170.5n and at 270.5n; DOUT is
sampled 0.5 ns later, at 171n and 271n.

    0      0    0x0000
    165n   0    0x0000
    166n   0    0x5555
    170n   0    0x5555
    171n   1.8  0x5555
    200.3n 1.8  0x5555
    200.5n 0    0x5555
    265n   0    0x5555
    266n   0    0xAAAA
    270n   0    0xAAAA
    271n   1.8  0xAAAA
    300n   1.8  0xAAAA

The others, as changes to `waves_ok.txt`:

| file | change | answer |
|---|---|---|
| waves_flip.txt | read 1's word 0xAAA2 from 266n | read 1 ERR(1 bits), errors = 1 |
| waves_bit0.txt | read 0's word 0x0001, read 1's 0x8000 | 7 + 7 wrong bits |
| waves_undecided.txt | read 0: {4 1.2 6 1.35}; read 1: {0 0.6 2 0.5} | bit 4 of read 0 and bit 0 of read 1 undecided, errors = 2 |
| waves_window.txt | DOUT right only 0.35n..0.65n after each edge (rows 170.4n, 170.6n, 170.8n, 170.85n, 171.15n, 171.2n and the same 100 ns later) | right only when sampled 0.5 ns after the edge |
| waves_early.txt | a VALID pulse at 50n..51n, before E0_0 | ignored, errors = 0 |
| waves_names.txt | the names line of `set wr_vecnames` first | errors = 0 |
| waves_namesswapped.txt | the names line with dout0 and dout1 swapped | refused |
| waves_novalid.txt | VALID stays high from 171n on | read 1 gave no VALID |
| waves_extra.txt | VALID at 0 V at 280.5n, back at 1.8 V at 281n (a second rise through 0.9 V at 280.75n) | two edges in read 1's window |
| waves_late.txt | runs on to 320n; VALID at 0 V from 301n to 310n, rising through 0.9 V at 310.5n | an edge after the last window |
| waves_truncated.txt | ends at 250n | stops before the last window ends |
| waves_samplecut.txt | read 1's edge at 299.8n, end at 300n | stops before read 1's sample |
| waves_cutline.txt | the last line cut to 20 columns | refused |
| waves_singlescale.txt | one time column (`set wr_singlescale`), 18 columns | refused |
| waves_nan.txt | dout3 of line 5 is `-nan` | refused |
| waves_garbled.txt | a text line after line 5 | refused |
| waves_timesdisagree.txt | dout5's time in line 5 is 170.1n | refused |
| waves_backwards.txt | line 1 again after the last | refused: time goes back |
