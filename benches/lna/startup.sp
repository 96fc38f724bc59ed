LNA start-up from rest
xdut vdd vss in out fb vtune ibias lna

* supplies and reference
* The supply ramps from 0 to vdd in 10 us. Its corners every 0.5 us hold the step fine during
* the ramp, since ngspice steps onto each corner, and the step may grow to 1 us after it.
vvdd vdd 0 dc {vdd} pwl(0 0 0.5u {vdd*0.05} 1u {vdd*0.1} 1.5u {vdd*0.15} 2u {vdd*0.2} 2.5u {vdd*0.25}
+ 3u {vdd*0.3} 3.5u {vdd*0.35} 4u {vdd*0.4} 4.5u {vdd*0.45} 5u {vdd*0.5}
+ 5.5u {vdd*0.55} 6u {vdd*0.6} 6.5u {vdd*0.65} 7u {vdd*0.7} 7.5u {vdd*0.75}
+ 8u {vdd*0.8} 8.5u {vdd*0.85} 9u {vdd*0.9} 9.5u {vdd*0.95} 10u {vdd*1})
vvss vss 0 dc 0
.include $ROOT/benches/lna/vtune.spice
vtune vtune 0 dc {vtune} pwl(0 0 10u {vtune})
* The reference current stays at zero for the 100 us that the chip's reference generator may
* take to start, then rises in 1 us. A reference present at t = 0 would hide a power-on bypass
* that opens before the bias exists. The operating point takes the dc values.
vrefon refon 0 dc 1 pwl(0 0 100u 0 101u 1)
.include $ROOT/benches/lna/reference.spice
* A B source, since a plain source can't read temper.
bref vdd ibias i=iref_scale*10u*(temper+273.15)/300.15*v(refon)

* antenna and load
vant ant 0 dc 0
rant ant ant_r {rant} noisy=0
lant ant_r ant_l {lant}
cant ant_l in {cant}
cload out 0 {cload}
vfb out fb dc 0

* operating-point guesses, and the block at rest
* Under uic ngspice starts the transient from the guesses, so each guessed net also gets an
* .ic of 0. An .ic only counts in the transient's own operating point, which uic skips.
.include $ROOT/benches/lna/nodeset.spice
.ic v(in)=0 v(out)=0 v(ibias)=0
.ic v(xdut.vcm)=0 v(xdut.vcmr)=0 v(xdut.gvr)=0 v(xdut.nrz)=0 v(xdut.ncc)=0
.ic v(xdut.x)=0 v(xdut.y)=0 v(xdut.z)=0 v(xdut.tp)=0 v(xdut.tn)=0
.ic v(xdut.gb1)=0 v(xdut.gb2)=0 v(xdut.vbn)=0 v(xdut.gbr)=0 v(xdut.tr)=0
.ic v(xdut.pc)=0 v(xdut.por)=0 v(xdut.porb)=0

* KLU solves the extracted netlist three to four times faster than the default solver, so the
* transient runs under it. The operating point does not: at sf and -40 C, where vcm hangs on
* hundreds of Gohm, KLU's op put vcm 8.6 mV from the default solver's, and the transient settled
* where the default solver's op lies.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdd) v(out) v(xdut.vcm) v(xdut.gb1) v(xdut.gb2) v(xdut.por)
op
wrdata startup_op.txt v(vdd) v(out) v(xdut.vcm) v(xdut.gb1) v(xdut.gb2)
option klu
tran 0.1u 1.2m 0 1u uic
wrdata startup_tran.txt v(vdd) v(out) v(xdut.vcm) v(xdut.gb1) v(xdut.gb2) v(xdut.por)
.endc
.end
