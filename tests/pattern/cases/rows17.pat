# The checkerboard with a 17th row: must be refused.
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
   5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G    5k    1G   # word 0
