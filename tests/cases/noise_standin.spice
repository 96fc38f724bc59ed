* Stand-in for the extracted LNA: a 1 kOhm resistor from in to vss, an ideal stage of gain -2 and a 1 kOhm wire to out
.subckt standin_resistor a b r=1k
r0 a b {r}
.ends standin_resistor

.subckt standin_stage in out vss
e0 out vss in vss -2
.ends standin_stage

.subckt standin_diode ibias vss
v0 ibias vss 0
.ends standin_diode

.subckt lna vdd vss in out fb vtune ibias
X0 in vss standin_resistor r=1k
X1 in out__drive vss standin_stage
X2 ibias vss standin_diode
Rw0 out__drive out 1k
.ends lna
