# checker.pat: the checkerboard pattern of bench read_checker (the specification's patterns).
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
# Checkerboard: 5 kOhm where (row + column) is even, else 1 GOhm. 5 kOhm reads 1 and 1 GOhm
# reads 0 in both ranges, so the even words read 0x5555 and the odd words 0xAAAA.
#
#  c0    c1    c2    c3    c4    c5    c6    c7    c8    c9   c10   c11   c12   c13   c14   c15
   5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G   # word 0
   1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k   # word 1
   5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G   # word 2
   1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k   # word 3
   5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G   # word 4
   1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k   # word 5
   5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G   # word 6
   1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k   # word 7
   5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G   # word 8
   1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k   # word 9
   5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G   # word 10
   1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k   # word 11
   5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G   # word 12
   1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k   # word 13
   5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G   # word 14
   1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k   # word 15
