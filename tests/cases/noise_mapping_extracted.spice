* Extracted lines of the LNA for the mapping tests, named as Magic names them
.subckt lna vdd vss in out fb vtune ibias
X0 x__label10xt76 in__label2xt52 tp__a_14722_11580t136 vdd__label0xt119 sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X1 tp__a_14722_11580t241 vcm__label7xt88 y__label11xt140 vdd__label0xt111 sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29
+ as=0.725 ps=5.29 w=5 l=0.5
X2 tp__a_14722_11580t13 tp__a_14722_11580t14 tp vdd__label0xt1 sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.5
X3 vcmr__a_3_1t0 net_65_405_144_32 vss__label1xt23 sky130_fd_pr__res_high_po_0p35 l=9.09
X4 net_65_405_144_32__a_13081_28864t0 vss__label1xt24 vss__label1xt25 sky130_fd_pr__res_high_po_0p35 l=9.09
X5 tr net_74_725_144_32 vss__label1xt17 sky130_fd_pr__res_high_po_0p35 l=9.08
X6 vss__label1xt16 net_74_725_144_32__a_14779_26648t0 vss__label1xt17 sky130_fd_pr__res_high_po_0p35 l=9.08
X7 gb1__label8xt1 in__label2xt5 sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X8 gb1__label8xt2 in__label2xt6 sky130_fd_pr__cap_mim_m3_1 l=22 w=22
Rw0 in in__label2xt52 15.9957
Rw1 in__label2xt52 in__label2xt5 3.2
Rw2 net_74_725_144_32 net_74_725_144_32__a_14779_26648t0 2.5
Cw0 in__label2xt5 net_65_405_144_32 1e-17
.ends lna
