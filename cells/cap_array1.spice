* cap_array1: hand-written, drawn by layout/caps.py
.subckt cap_array1 plus minus vss

* node 1, 36 pF floating in six 6.1 pF units, half each way round
xc1a plus minus cap_cmim w=63.6u l=63.6u
xc1b plus minus cap_cmim w=63.6u l=63.6u
xc1c plus minus cap_cmim w=63.6u l=63.6u
xc1d minus plus cap_cmim w=63.6u l=63.6u
xc1e minus plus cap_cmim w=63.6u l=63.6u
xc1f minus plus cap_cmim w=63.6u l=63.6u

* node 1, grounded 7.7 pF a side for the common-mode pole
xc1gp plus vss cap_cmim w=71.5u l=71.5u
xc1gn minus vss cap_cmim w=71.5u l=71.5u
.ends cap_array1
