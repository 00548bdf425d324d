* cap_array2: hand-written, drawn by layout/caps.py
.subckt cap_array2 plus minus vss

* node 2, 55 pF floating in eight 6.8 pF units, half each way round
xc2a plus minus cap_cmim w=67.5u l=67.5u
xc2b plus minus cap_cmim w=67.5u l=67.5u
xc2c plus minus cap_cmim w=67.5u l=67.5u
xc2d plus minus cap_cmim w=67.5u l=67.5u
xc2e minus plus cap_cmim w=67.5u l=67.5u
xc2f minus plus cap_cmim w=67.5u l=67.5u
xc2g minus plus cap_cmim w=67.5u l=67.5u
xc2h minus plus cap_cmim w=67.5u l=67.5u

* node 2, grounded 1.9 pF a side
xc2gp plus vss cap_cmim w=35.7u l=35.7u
xc2gn minus vss cap_cmim w=35.7u l=35.7u
.ends cap_array2
