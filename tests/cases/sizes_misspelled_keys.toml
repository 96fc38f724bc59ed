# Entries of the design's sizes with a key misspelled, each put in place of the design's own alone

[m8]
wdith = 20.0
l = 1.0
nf = 4

[rz]
wnme = "0p69"
l = 49.68
segments = 12
