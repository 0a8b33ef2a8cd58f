* lumped coil, Q = 15 at 29.5 GHz, 2 fF per 100 pH to ground split over the ends
.subckt coil a b l=100p
rseries a mid {2*3.14159265*29.5e9*l/15}
lseries mid b {l}
cenda a 0 {l*1e-5}
cendb b 0 {l*1e-5}
.ends coil
