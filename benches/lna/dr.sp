LNA compression at 3 MHz and dynamic range
xdut vdd vss in out fb vtune ibias lna

* supplies and reference
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
.include $ROOT/benches/lna/vtune.spice
vtune vtune 0 dc {vtune}
.include $ROOT/benches/lna/reference.spice
* A B source, since a plain source can't read temper.
bref vdd ibias i=iref_scale*10u*(temper+273.15)/300.15

* antenna, driven by the noise bench's source and the stepped 3 MHz drive in series
* Each amplitude lasts 6 cycles (2 us) and changes at a zero crossing. crasize.measure
* discards the first 3 cycles of each step and reads the gain from the other 3.
vant ant_s 0 dc 0 ac 1
bstep ant ant_s v=(time<2u ? 1m : time<4u ? 20m : time<6u ? 24m : time<8u ? 28m :
+ time<10u ? 32m : time<12u ? 36m : time<14u ? 40m : time<16u ? 48m :
+ time<18u ? 56m : time<20u ? 64m : time<22u ? 80m : 100m)*sin(6.283185307179586*3e6*time)
rant ant ant_r {rant} noisy=0
lant ant_r ant_l {lant}
cant ant_l in {cant}
cload out 0 {cload}
vfb out fb dc 0

* operating-point guesses
.include $ROOT/benches/lna/nodeset.spice

* The transient starts from the operating point. The small-signal reference is the gain of
* the first step, 1 mV peak, and p1db_mv is where the gain has fallen 1 dB below it.
* KLU solves the extracted netlist three to four times faster than the default solver.
* ngspice refuses .noise under KLU, so the noise run goes back to the default.
.control
set num_threads=1
option klu
set wr_vecnames
set wr_singlescale
tran 8n 24u 0 8n
wrdata dr_tran.txt v(ant) v(out)
option sparse
noise v(out) vant dec 10 300k 30meg
setplot noise1
wrdata dr_noise.txt inoise_spectrum
.endc
.end
