LNA recovery from a power cycle
xdut vdd vss in out fb vtune ibias lna

* supplies and reference
* From the settled operating point the supply falls to zero in 1 us, stays off for 1 ms and ramps
* back in 10 us as in the startup bench, with a corner every 0.5 us. vtune follows the supply, and
* the reference goes off with it and comes back 100 us after the ramp starts, as in the startup bench.
vvdd vdd 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 11u 0 1011u 0 1011.5u {vdd*0.05} 1012u {vdd*0.1} 1012.5u {vdd*0.15}
+ 1013u {vdd*0.2} 1013.5u {vdd*0.25} 1014u {vdd*0.3} 1014.5u {vdd*0.35} 1015u {vdd*0.4} 1015.5u {vdd*0.45}
+ 1016u {vdd*0.5} 1016.5u {vdd*0.55} 1017u {vdd*0.6} 1017.5u {vdd*0.65} 1018u {vdd*0.7} 1018.5u {vdd*0.75}
+ 1019u {vdd*0.8} 1019.5u {vdd*0.85} 1020u {vdd*0.9} 1020.5u {vdd*0.95} 1021u {vdd})
vvss vss 0 dc 0
.include $ROOT/benches/lna/vtune.spice
vtune vtune 0 dc {vtune} pwl(0 {vtune} 10u {vtune} 11u 0 1011u 0 1021u {vtune})
vrefon refon 0 dc 1 pwl(0 1 10u 1 11u 0 1111u 0 1112u 1)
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

* operating-point guesses
.include $ROOT/benches/lna/nodeset.spice

* The operating point is solved as in the dip bench. The step stays at 1 us or less through the
* millisecond off, although little moves there. With 2 us the boost gates strayed up to 5 mV apart
* for most of a millisecond after the bypass opened at ff and 27 C, against under 0.5 mV with 1 us.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdd) v(out) v(xdut.vcm) v(xdut.gb1) v(xdut.gb2) v(xdut.por) v(xdut.pc)
op
wrdata cycle_op.txt v(vdd) v(out) v(xdut.vcm) v(xdut.gb1) v(xdut.gb2)
option klu
tran 0.1u 2.221m 0 1u
wrdata cycle_tran.txt v(vdd) v(out) v(xdut.vcm) v(xdut.gb1) v(xdut.gb2) v(xdut.por) v(xdut.pc)
.endc
.end
