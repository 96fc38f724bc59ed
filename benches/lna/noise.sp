LNA input-referred noise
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

* The rows read only the spots at 1 and 10 MHz, so the analysis runs at those two frequencies.
* ngspice refuses .noise under KLU, so this deck keeps the default solver.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(out) vant dec 1 1meg 10meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
