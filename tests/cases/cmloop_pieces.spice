* stand-in for the common-mode loop break on a netlist with wire resistance: terminals on net pieces
.subckt lna vdd vss in out fb vtune ibias
X1 tn__a_1t0 x__label6xt1 vss__label1xt2 vss__label1xt3 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X2 vss__label1xt4 y__label7xt4 tn__a_1t1 vss__label1xt5 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X3 z x__label6xt2 vss__label1xt6 vss__label1xt7 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
Rw0 x x__label6xt1 12.5
Rw1 x x__label6xt2 3.1
Rw2 tn__a_1t0 tn__a_1t1 0.8
.ends lna
