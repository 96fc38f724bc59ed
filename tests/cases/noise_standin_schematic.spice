* Schematic of the noise stand-in
.subckt lna vdd vss in out fb vtune ibias
xrz in vss standin_resistor r=1k
xm6 in out vss standin_stage
xmn0 ibias vss standin_diode
.ends lna
