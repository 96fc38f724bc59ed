# The sizes of 4ccc46b, kept for the tests of the refinement's gain knob.
# Transistor w and l in um, w the total over nf fingers. Resistors are high_po of width wname and
# l um in all, drawn as that many equal segments in series.
# Capacitors are MIM units of w by l um, m units in parallel.

[mn0]
w = 10.0
l = 1.0
nf = 2

[mn1]
w = 5.0
l = 1.0
nf = 1

[mp0]
w = 5.0
l = 1.0
nf = 1

[mpv]
w = 5.0
l = 1.0
nf = 1

[rv]
wname = "0p35"
l = 72.72
segments = 8

[mpb]
w = 2.5
l = 1.0
nf = 1

[mbr]
w = 5.0
l = 0.35
nf = 1

[rt]
wname = "0p35"
l = 54.48
segments = 6

[mpt]
w = 225.0
l = 1.0
nf = 45

[m1]
w = 600.0
l = 0.5
nf = 120

[mb]
w = 240.0
l = 0.35
nf = 48

[mnt]
w = 70.0
l = 0.5
nf = 14

[cb]
w = 22.0
l = 22.0
m = 4

[cx]
w = 20.0
l = 20.0
m = 1

[pr]
w = 0.42
l = 5.0

[prq]
w = 10.0
l = 0.5

[prs]
w = 0.42
l = 20.0

[cv]
w = 22.0
l = 22.0
m = 8

[m5]
w = 5.0
l = 0.5
nf = 1

[m6]
w = 20.0
l = 0.5
nf = 4

[m7]
w = 5.0
l = 1.0
nf = 1

[m8]
w = 20.0
l = 1.0
nf = 4

[cc]
w = 15.0
l = 15.0
m = 1

[rc]
wname = "0p69"
l = 15.0
segments = 2

[mf]
w = 0.42
l = 10.0

[cf]
w = 19.4
l = 19.4
m = 4

[rz]
wname = "0p69"
l = 49.68
segments = 12

[cp]
w = 6.42
l = 6.42
m = 1

[mpp]
w = 0.42
l = 20.0

[cpor]
w = 22.0
l = 22.0
m = 7

[swn]
w = 0.42
l = 0.15

[swp]
w = 0.84
l = 0.35

[mdf]
w = 0.42
l = 20.0

[mds]
w = 0.42
l = 20.0

[mdt]
w = 8.0
l = 1.0
nf = 2

[mdx]
w = 1.0
l = 1.0

[mdp]
w = 0.42
l = 10.0

[mda]
w = 0.42
l = 20.0

[mgp]
w = 0.42
l = 4.0

[mgn]
w = 0.42
l = 1.0

[mgk]
w = 0.42
l = 8.0

[mrp]
w = 1.0
l = 1.0

[mrn]
w = 0.42
l = 0.5

[mdd]
w = 2.0
l = 0.5
