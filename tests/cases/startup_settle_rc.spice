* Stand-in whose out, vcm, gb1 and gb2 each charge through one RC once the reference current
* appears: out to 0.6 V, vcm to 0.4 V, gb1 and gb2 to 0.5 V, with time constants tau_out,
* tau_vcm, tau_gb1 and tau_gb2. Its power-on timer releases at por_release.
.subckt lna vdd vss in out fb vtune ibias
rin in vss 1g
rref ibias vss 20k

eout_target out_target vss ibias vss 3
rout out_target out_rc 1meg
cout out_rc vss {tau_out/1meg}
eout out vss out_rc vss 1

evcm_target vcm_target vss ibias vss 2
rvcm vcm_target vcm 1meg
cvcm vcm vss {tau_vcm/1meg}

egate_target gate_target vss ibias vss 2.5
rgb1 gate_target gb1 1meg
cgb1 gb1 vss {tau_gb1/1meg}
rgb2 gate_target gb2 1meg
cgb2 gb2 vss {tau_gb2/1meg}

* power-on timer: por follows the supply and falls linearly over 20 us, through half of it at
* por_release
bpor por vss v=v(vdd)*min(1, max(0, (por_release + 10u - time)/20u))
.ends lna
