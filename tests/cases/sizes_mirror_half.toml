# The design's sizes with M8 at half its width, so that the M7-M8 mirror is 1:2 in place of 1:4.
# The tests put this entry in place of the design's own.

[m8]
w = 10.0
l = 1.0
nf = 2
