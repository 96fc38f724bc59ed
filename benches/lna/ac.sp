LNA gain and band edges
xdut vdd vss in out fb vtune ibias lna

* supplies and reference
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
.include $ROOT/benches/lna/vtune.spice
vtune vtune 0 dc {vtune}
.include $ROOT/benches/lna/reference.spice
* A B source, since a plain source can't read temper.
bref vdd ibias i=iref_scale*10u*(temper+273.15)/300.15

* antenna and load
vant ant 0 dc 0 ac 1
rant ant ant_r {rant} noisy=0
lant ant_r ant_l {lant}
cant ant_l in {cant}
cload out 0 {cload}
vfb out fb dc 0

* operating-point guesses
.include $ROOT/benches/lna/nodeset.spice

* KLU solves the extracted netlist three to four times faster than the default solver.
.control
set num_threads=1
option klu
set wr_vecnames
set wr_singlescale
ac dec 50 100 1g
wrdata ac.txt v(out) v(ant)
.endc
.end
