rc low-pass, 1 kohm and 1 uF, for the measure tests
vin in 0 pulse(0 1 1m 1u 1u 1 2) ac 1
r1 in out 1k
c1 out 0 1u
.control
set wr_singlescale
set wr_vecnames
tran 20u 20m 0 20u
wrdata rc_step.dat v(out) v(in)
ac dec 20 1 100k
wrdata rc_ac.dat vdb(out) v(out)
.endc
.end
