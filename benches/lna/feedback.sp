LNA feedback device and first-stage headroom at the operating point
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
vfb out fb dc 0

* operating-point guesses
.include $ROOT/benches/lna/nodeset.spice

* Device quantities need the schematic, since extraction renames the devices.
.control
set num_threads=1
op
let vcm = v(xdut.vcm)
let mf_vgs = v(vtune) - v(in)
let mf_vth = @m.xdut.xmf.msky130_fd_pr__nfet_01v8_lvt[vth]
let mf_overdrive = mf_vgs - mf_vth
let mf_rf_kohm = 1e-3 / @m.xdut.xmf.msky130_fd_pr__nfet_01v8_lvt[gds]
let x = v(xdut.x)
let m1_vsd = v(xdut.tp) - v(xdut.x)
let m1_vdsat = @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let tail_vsd = v(vdd) - v(xdut.tp)
let tail_vdsat = @m.xdut.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print vcm mf_vgs mf_vth mf_overdrive mf_rf_kohm
print x m1_vsd m1_vdsat tail_vsd tail_vdsat
.endc
.end
