* one capacitor without a readable value
.subckt pair inp inn vdd vss
Cw0 sa vdd 1.25e-15
Cw1 sb vdd 1.2x5e-15
.ends pair
