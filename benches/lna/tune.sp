LNA lower band edge at the nominal vtune and at both ends of its range
xdut vdd vss in out fb vtune ibias lna

* supplies and reference
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
.include $ROOT/benches/lna/vtune.spice
vtune vtune 0 dc {vtune}
.include $ROOT/benches/lna/reference.spice
* A B source, since a plain source can't read temper.
bref vdd ibias i=iref_scale*10u*(temper+273.15)/300.15

* The range's ends as node voltages, which the control script can read
vlowend lowend 0 dc {vtune_low}
vhighend highend 0 dc {vtune_high}

* antenna and load
vant ant 0 dc 0 ac 1
rant ant ant_r {rant} noisy=0
lant ant_r ant_l {lant}
cant ant_l in {cant}
cload out 0 {cload}
vfb out fb dc 0

* operating-point guesses
.include $ROOT/benches/lna/nodeset.spice

* The ends are read into variables, since a vector of the op plot is gone once the ac plot
* is current. Each ac analysis solves its own operating point at the altered vtune. 20 points a decade
* read the lower band edge within 0.3% of the ac bench's 50 at tt and 27 C.
.control
set num_threads=1
option klu
set wr_vecnames
set wr_singlescale
op
let lowend = v(lowend)
let highend = v(highend)
set low = $&lowend
set high = $&highend
ac dec 20 100 1g
wrdata tune_nominal.txt v(out) v(ant)
alter vtune dc = $low
ac dec 20 100 1g
wrdata tune_low.txt v(out) v(ant)
alter vtune dc = $high
ac dec 20 100 1g
wrdata tune_high.txt v(out) v(ant)
.endc
.end
