LNA loop stability, Tian's double injection at the out-fb break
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
vant ant 0 dc 0
rant ant ant_r {rant} noisy=0
lant ant_r ant_l {lant}
cant ant_l in {cant}
cload out 0 {cload}
* Top-level wiring on out, which the row wiring_phase_margin sets
.param cwire = 0
cwire out 0 {cwire}

* Tian's probe, in the form given under "Tian's Method" in the page "Loop Gain Simulation",
* after the article "Striving for Small-Signal Stability": vprobe in series from out to fb and
* iprobe into fb. The first run has 1 V in vprobe, the second 1 A in iprobe. crasize.measure
* derives the loop gain from v(fb) and i(vprobe) of both runs, and prints "gm_db: none, ..."
* without a value where the phase never reaches -180 degrees.
vprobe fb out dc 0 ac 1
iprobe 0 fb dc 0 ac 0

* operating-point guesses
.include $ROOT/benches/lna/nodeset.spice

* KLU solves the extracted netlist three to four times faster than the default solver.
.control
set num_threads=1
option klu
set wr_vecnames
set wr_singlescale
ac dec 50 100 10g
wrdata stb_voltage.txt v(fb) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 100 10g
wrdata stb_current.txt v(fb) i(vprobe)
.endc
.end
