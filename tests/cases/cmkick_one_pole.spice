* One-pole stand-in for the common-mode kick bench, with ideal elements.
* Each tail device is a 1 mS transconductor from its gate on x or y into tn, which has 1 kOhm and
* no capacitance. tn drives 1 mS into x and into y, each 2 pF to vss, so the common mode returns
* with a time constant of 2 pF/(2 x 1 mS x 1 kOhm x 1 mS) = 1 ns. rxy holds the differential mode.
.subckt standin__nfet d g s b
gtail d s g s 1m
.ends standin__nfet

.subckt lna vdd vss in out fb vtune ibias
xmta tn x vss vss standin__nfet
xmtb tn y vss vss standin__nfet
rtn tn vss 1k
gx vss x tn vss 1m
gy vss y tn vss 1m
cx x vss 2p
cy y vss 2p
rxy x y 10k
rin in vss 1k
rout out vss 1k
rfb fb vss 1k
rtune vtune vss 1k
rbias ibias vss 1k
rvdd vdd vss 1k
.ends lna
