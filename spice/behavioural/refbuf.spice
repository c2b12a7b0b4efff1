* refbuf, behavioural: a smooth comparator into a 40 ps output pole
.subckt refbuf ref_in ref_sq VDD VSS
* A current output into a resistor, because a steep voltage-source output
* made ngspice's time step collapse on reference edges.
bcomp VSS sq0 i = 0.5*v(VDD)/18k*(1 + tanh(8*(v(ref_in) - 0.5*v(VDD))))
rload sq0 VSS 18k
rout sq0 ref_sq 2k
cout ref_sq VSS 20f
.ends
