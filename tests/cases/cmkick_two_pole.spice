* Two-pole stand-in for the common-mode kick bench, with ideal elements.
* As the one-pole stand-in, with cside on each of x and y and ctail on tn. The loop gain is
* 2 mS/(s cside (1 + s 1 kOhm ctail)), so cside sets the crossover and ctail the margin.
.subckt standin__nfet d g s b
gtail d s g s 1m
.ends standin__nfet

.subckt lna vdd vss in out fb vtune ibias
xmta tn x vss vss standin__nfet
xmtb tn y vss vss standin__nfet
rtn tn vss 1k
ctn tn vss {ctail}
gx vss x tn vss 1m
gy vss y tn vss 1m
cx x vss {cside}
cy y vss {cside}
rxy x y 10k
rin in vss 1k
rout out vss 1k
rfb fb vss 1k
rtune vtune vss 1k
rbias ibias vss 1k
rvdd vdd vss 1k
.ends lna
