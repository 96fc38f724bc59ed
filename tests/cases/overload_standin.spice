* Ideal stand-in for the overload bench. An inverting amplifier of 20 dB, whose output stops at the
* rails, reads in against 0.3 V. The boost gates are AC-coupled to in and to a quiet vcm, and each is
* biased from vbn through an element of small-signal resistance ut/i0. With rectify = 1 it carries
* i0 (exp(v/ut) - 1) from the gate into vbn, as a subthreshold pfet does, and otherwise it is that
* resistance. The gain falls by a tenth for each 10 mV that the charge of the coupling capacitors
* moves the gates apart.
.subckt lna vdd vss in out fb vtune ibias

* input, held at 0.3 V
vref ref vss dc 0.3
rin in ref 100k

* amplifier
bamp drive vss v=0.6+0.6*tanh(-10*(v(in)-v(ref))*(1-abs(v(gb1,in)-v(gb2,vcm))/0.1)/0.6)
rout drive out 1k

* boost gates
vvcm vcm vss dc 0.3
vvbn vbn vss dc 0.7
cb1 gb1 in 4p
cb2 gb2 vcm 4p
bra gb1 vbn i={rectify} > 0.5 ? {i0}*(exp(v(gb1,vbn)/{ut})-1) : {i0}*v(gb1,vbn)/{ut}
brb gb2 vbn i={rectify} > 0.5 ? {i0}*(exp(v(gb2,vbn)/{ut})-1) : {i0}*v(gb2,vbn)/{ut}

* pins the block does not use here
rfb fb vss 1meg
rtune vtune vss 1meg
rbias ibias vss 10k
rvdd vdd vss 1meg
.ends lna
