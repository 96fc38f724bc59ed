* Stand-in for the LNA in the dip and cycle decks. out follows vdd/2 and vcm twice the
* reference's voltage, each through one RC. The timer node charges at 1 mV/us up to 1 V while
* vdd is above 1.1 V and the reference is on, and is discharged in 1 us otherwise. por is the
* supply while the timer node is below 0.29 V and falls to zero as it goes on to 0.31 V.
.subckt lna vdd vss in out fb vtune ibias
rin in vss 1g
rref ibias vss 20k

eout_target out_target vss vdd vss 0.5
rout out_target out_rc 1meg
cout out_rc vss 50p
eout out vss out_rc vss 1

evcm_target vcm_target vss ibias vss 2
rvcm vcm_target vcm 1meg
cvcm vcm vss 20p

egate_target gate_target vss ibias vss 2.5
rgb1 gate_target gb1 1meg
cgb1 gb1 vss 1p
rgb2 gate_target gb2 1meg
cgb2 gb2 vss 1p

bpc vss pc i=(v(vdd) > 1.1 && v(ibias) > 0.1) ? 1n*min(1, max(0, (1 - v(pc))/0.01)) : -1u*v(pc)
cpc pc vss 1p
rpc pc vss 1e15
bpor por vss v=v(vdd)*min(1, max(0, (0.31 - v(pc))/0.02))
.ends lna
