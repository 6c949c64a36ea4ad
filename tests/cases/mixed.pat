# mixed.pat: the mixed-resistance pattern of bench read_mixed (the specification's patterns).
#
# Format, read by tools/pattern.tcl:
#   - '#' starts a comment that runs to the end of the line; blank lines are skipped.
#   - 16 lines of values, one a word: the first is word (row) 0, the last word 15.
#   - A line holds 16 oxide resistances separated by spaces. The first is column 0, which reads
#     out as DOUT bit 0; the last is column 15, DOUT bit 15. Left to right is bit 0 to bit 15,
#     the reverse of the order in which a hexadecimal word is written.
#   - A resistance is a number of ohms with an optional suffix k, meg or g in any case: 5k,
#     200k, 1G. M and m are refused (SPICE reads them as milli).
#   - The cell of word r, column c sits on node af<16*r + c>, its resistor is ROX<16*r + c>.
#   - No value may lie in a read window, 500k < R < 1G (normal) or 50k < R < 200k (verify):
#     such a cell has no defined read and the file is refused.
#
# Mixed: word 0 all 1 GOhm; word 15 all 5 kOhm; word 14 all 5 kOhm but column 7 at 200 kOhm;
# word 13 all 5 kOhm but column 8 at 1 GOhm (the two aggressor words of review finding R6);
# words 1-12: R = (5k, 10k, 20k, 50k, 200k, 500k, 1G)[(row + column) mod 7].
# Normal reads 1 up to 500k and 0 at 1G; verify reads 1 up to 50k and 0 from 200k.
#
#  c0    c1    c2    c3    c4    c5    c6    c7    c8    c9   c10   c11   c12   c13   c14   c15
   1G    1G    1G    1G    1G    1G    1G    1G    1G    1G    1G    1G    1G    1G    1G    1G   # word 0
  10k   20k   50k  200k  500k    1G    5k   10k   20k   50k  200k  500k    1G    5k   10k   20k   # word 1
  20k   50k  200k  500k    1G    5k   10k   20k   50k  200k  500k    1G    5k   10k   20k   50k   # word 2
  50k  200k  500k    1G    5k   10k   20k   50k  200k  500k    1G    5k   10k   20k   50k  200k   # word 3
 200k  500k    1G    5k   10k   20k   50k  200k  500k    1G    5k   10k   20k   50k  200k  500k   # word 4
 500k    1G    5k   10k   20k   50k  200k  500k    1G    5k   10k   20k   50k  200k  500k    1G   # word 5
   1G    5k   10k   20k   50k  200k  500k    1G    5k   10k   20k   50k  200k  500k    1G    5k   # word 6
   5k   10k   20k   50k  200k  500k    1G    5k   10k   20k   50k  200k  500k    1G    5k   10k   # word 7
  10k   20k   50k  200k  500k    1G    5k   10k   20k   50k  200k  500k    1G    5k   10k   20k   # word 8
  20k   50k  200k  500k    1G    5k   10k   20k   50k  200k  500k    1G    5k   10k   20k   50k   # word 9
  50k  200k  500k    1G    5k   10k   20k   50k  200k  500k    1G    5k   10k   20k   50k  200k   # word 10
 200k  500k    1G    5k   10k   20k   50k  200k  500k    1G    5k   10k   20k   50k  200k  500k   # word 11
 500k    1G    5k   10k   20k   50k  200k  500k    1G    5k   10k   20k   50k  200k  500k    1G   # word 12
   5k    5k    5k    5k    5k    5k    5k    5k    1G    5k    5k    5k    5k    5k    5k    5k   # word 13
   5k    5k    5k    5k    5k    5k    5k  200k    5k    5k    5k    5k    5k    5k    5k    5k   # word 14
   5k    5k    5k    5k    5k    5k    5k    5k    5k    5k    5k    5k    5k    5k    5k    5k   # word 15
