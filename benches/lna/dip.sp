LNA recovery from a supply dip
xdut vdd vss in out fb vtune ibias lna

* supplies and reference
* From the settled operating point the supply falls to half its value in 1 us, stays there for
* 20 us and is back at 32 us. The reference and vtune come from outside the block and stay on.
vvdd vdd 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 11u {vdd*0.5} 31u {vdd*0.5} 32u {vdd})
vvss vss 0 dc 0
.include $ROOT/benches/lna/vtune.spice
vtune vtune 0 dc {vtune}
.include $ROOT/benches/lna/reference.spice
* A B source, since a plain source can't read temper.
bref vdd ibias i=iref_scale*10u*(temper+273.15)/300.15

* antenna and load
* The antenna steps by 10 mV in the middle of the dip and stays there.
vant ant 0 dc 0 pwl(0 0 21u 0 21.1u 10m)
rant ant ant_r {rant} noisy=0
lant ant_r ant_l {lant}
cant ant_l in {cant}
cload out 0 {cload}
vfb out fb dc 0

* operating-point guesses
.include $ROOT/benches/lna/nodeset.spice

* The operating point that the figures are held to comes from the default solver, as in the
* startup bench. The transient starts from its own operating point under KLU, which at sf and
* -40 C puts vcm 8.5 mV below the default solver's, so there only a bypass that closes again
* brings vcm back into its band.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdd) v(out) v(xdut.vcm) v(xdut.gb1) v(xdut.gb2) v(xdut.por) v(xdut.pc)
op
wrdata dip_op.txt v(vdd) v(out) v(xdut.vcm) v(xdut.gb1) v(xdut.gb2)
option klu
tran 0.1u 1.232m 0 1u
wrdata dip_tran.txt v(vdd) v(out) v(xdut.vcm) v(xdut.gb1) v(xdut.gb2) v(xdut.por) v(xdut.pc)
.endc
.end
