* Schematic lines of the LNA for the mapping tests
.subckt lna vdd vss in out fb vtune ibias
xm1 x in tp vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=120
xm2 y vcm tp vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=120
xrv_1 vcmr rv_1 vss sky130_fd_pr__res_high_po_0p35 l=9.09
xrv_2 rv_1 vss vss sky130_fd_pr__res_high_po_0p35 l=9.09
xrt_1 tr rt_1 vss sky130_fd_pr__res_high_po_0p35 l=9.08
xrt_2 rt_1 vss vss sky130_fd_pr__res_high_po_0p35 l=9.08
xcb1 gb1 in sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=4
.ends lna
