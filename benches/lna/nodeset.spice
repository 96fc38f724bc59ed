* Starting guesses for the operating point
* Without them the default solver's Newton iteration fails from zero on the extracted netlist,
* and gmin stepping takes 500 to 3000 iterations. The values lie between the -40 C operating
* points, where convergence is hardest. pb is left free, since no one value of it converges at
* both sf and fs. A guess only starts the iteration, so the operating point found is the same.
.nodeset v(in)=0.3 v(out)=0.3 v(ibias)=0.55
.nodeset v(xdut.vcm)=0.3 v(xdut.vcmr)=0.3 v(xdut.gvr)=0 v(xdut.nrz)=0.3 v(xdut.ncc)=0.3
.nodeset v(xdut.x)=0.57 v(xdut.y)=0.57 v(xdut.z)=0.38 v(xdut.tp)=0.95 v(xdut.tn)=0.12
.nodeset v(xdut.gb1)=0.66 v(xdut.gb2)=0.66 v(xdut.vbn)=0.66 v(xdut.gbr)=0.24 v(xdut.tr)=0.12
.nodeset v(xdut.pc)=1.2 v(xdut.por)=0 v(xdut.porb)=1.2
