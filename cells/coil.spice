* Centre-tapped tank coil, pi model, 1.0 nH differential, Q 10 at 3.7 GHz
* The kit has no inductor model, so this model uses ideal L, R and C and stays outside every drawn cell.

.subckt coil tankp tankn ct

** windings
Lp tankp windp 0.5n
Rp windp ct 1.11
Ln tankn windn 0.5n
Rn windn ct 1.11

** oxide and substrate
Coxp tankp subp 40f
Rsubp subp 0 300
Coxn tankn subn 40f
Rsubn subn 0 300

.ends coil
