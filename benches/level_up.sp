level_up: both flips from a vddd-level input, the static current in each state, and the state held with vddd at 0 V

* supplies; vddd falls to 0 V at 1560 us for the held-state part
vdd vdd 0 {vdd}
vddd vddd 0 pwl(0 {vddd} 1560u {vddd} 1561u 0)

* input from the logic through 1 kohm, 5 ns edges: up at 300 us, down at 800 us
vin isrc 0 pwl(0 0 300u 0 300.005u {vddd} 800u {vddd} 800.005u 0)
rin isrc i 1k

* enable and the two defaults at vdd level through 10 kohm, 100 ns edges:
* rst in power-down, enabled, set in power-down, enabled with vddd at 0 V,
* rst again, enabled again
ven ensrc 0 pwl(0 0 251u 0 251.1u {vdd} 1300u {vdd} 1300.1u 0 1601u 0 1601.1u {vdd}
+ 2600u {vdd} 2600.1u 0 2701u 0 2701.1u {vdd})
vrst rstsrc 0 pwl(0 {vdd} 250u {vdd} 250.1u 0 2601u 0 2601.1u {vdd} 2700u {vdd} 2700.1u 0)
vset setsrc 0 pwl(0 0 1301u 0 1301.1u {vdd} 1600u {vdd} 1600.1u 0)
ren ensrc en 10k
rrst rstsrc rst 10k
rset setsrc set 10k

xdut i en rst set o ob vddd vdd 0 level_up

* load of a code line in the channel: four switch gates and the wire
xlo1 0 o 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xlo2 0 o 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xlo3 0 o 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xlo4 0 o 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xwo o 0 cparasitic c=60f
xlb1 0 ob 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xlb2 0 ob 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xlb3 0 ob 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xlb4 0 ob 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xwb ob 0 cparasitic c=60f

* the default gmin of 1 pS across each junction and the default abstol of
* 1 pA are both as large as the leakage being measured
.option gmin=1e-15 abstol=1e-16

.control
save i o ob vdd vddd vdd#branch vddd#branch
tran 1n 3710u 0 1u
meas tran vdd_v find v(vdd) at=1u
meas tran vddd_v find v(vddd) at=1u

* flips, from the input pin at half of vddd to o at half of vdd
meas tran rise_delay trig v(i) val=vddd_v/2 rise=1 targ v(o) val=vdd_v/2 rise=1
meas tran fall_delay trig v(i) val=vddd_v/2 fall=1 targ v(o) val=vdd_v/2 fall=1
let rise_delay_ns = rise_delay*1e9
let fall_delay_ns = fall_delay*1e9

* levels at the end of each state, as fractions of vdd
meas tran o_high find v(o) at=799u
meas tran ob_low find v(ob) at=799u
meas tran o_low find v(o) at=1299u
meas tran ob_high find v(ob) at=1299u
let o_high_frac = o_high/vdd_v
let ob_low_frac = ob_low/vdd_v
let o_low_frac = o_low/vdd_v
let ob_high_frac = ob_high/vdd_v

* static current of both supplies in each state, enabled and in power-down
let isupply = -(vdd#branch + vddd#branch)
meas tran idle_high avg isupply from=600u to=799u
meas tran idle_low avg isupply from=1100u to=1299u
meas tran reset_low avg isupply from=100u to=249u
meas tran reset_high avg isupply from=1400u to=1559u
let idle_high_pa = idle_high*1e12
let idle_low_pa = idle_low*1e12
let reset_low_pa = reset_low*1e12
let reset_high_pa = reset_high*1e12

* each default held for 1 ms after the enable with vddd at 0 V
meas tran held_high find v(o) at=2600u
meas tran held_low find v(o) at=3700u
let held_high_frac = held_high/vdd_v
let held_low_frac = held_low/vdd_v

print rise_delay_ns fall_delay_ns o_high_frac ob_low_frac o_low_frac ob_high_frac
print idle_high_pa idle_low_pa reset_low_pa reset_high_pa held_high_frac held_low_frac
.endc
.end
