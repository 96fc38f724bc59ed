* Ideal stand-in for the LNA: a two-pole amplifier with the architecture's feedback network, and a
* power-on timer that releases at por_release
.subckt lna vdd vss in out fb vtune ibias

* supply and reference
rsupply vdd vss 4k
rref ibias vss 20k

* common mode, filtered
bcm cm_drive vss v=2*v(ibias)
rcm cm_drive vcm 1meg
ccm vcm vss 10p

* boost gates, AC-coupled and biased through large resistors
bgate gate_bias vss v=2.5*v(ibias)
rgb1 gate_bias gb1 200meg
cgb1 in gb1 0.3p
rgb2 gate_bias gb2 200meg
cgb2 vcm gb2 0.3p

* amplifier: input noise of 600 Ohm, 550 MHz gain-bandwidth, output clipped at 0.3 V
rnoise noise vss 600
bstage1 x vss i=1m*(v(in)+v(noise)-v(vcm))
bstage1_ref x_ref vss v=v(vcm)
rstage1 x x_ref 1meg
cstage1 x vss 0.289p
bstage2 y vss v=v(vcm)+0.3*tanh((v(x)-v(vcm))/0.3)
rout y out 500

* feedback network and input capacitance
rf fb in 340k
cf fb z 3.1p
rz z in 29.7k
cp z in 60f
cin in vss 1p

* power-on timer: por follows the supply and falls linearly over 20 us, through half of it at
* por_release
bpor por vss v=v(vdd)*min(1, max(0, (por_release + 10u - time)/20u))
.ends lna
