cmfb_dc: offset of the sensed common mode against vcm, both outputs held together
* bias and enable are bench devices here; where they are library cells the
* configuration's own copies replace these
.include $ROOT/cells/bias.spice
.include $ROOT/cells/enable.spice

* supply and bias
vdd vdd 0 {vdd}
ven ensrc 0 {vdd}
ren ensrc en 10k
xenable en enb enbuf vdd 0 enable
xbias enbuf enb vbp vbn vdd 0 bias

* vcm from its reference; outp and outn together at vcm + v(vdev) through 10 kohm a side
vcmref vcm 0 {vcm}
vcmo cmo 0 {vcm}
vdev held cmo 0
rop held outp 10k
ron held outn 10k

xdut outp outn vcm vcmfb vbp enb vdd 0 cmfb

* the gigaohm nodes need a path to ground for the operating point, but the
* 1 Tohm of the other benches, from each inner node of the two 33 Mohm chains,
* pulls the sense node 0.3 to 0.9 mV below the outputs, which is the whole
* figure here; 1000 Tohm leaves under 1 uV and still solves at every corner
.option rshunt=1e15
.option reltol=1e-4

.control
* the matching diode on dump equals the load-gate diode on vcmfb, so the pair's
* currents are equal where their voltages are; the sweep value there is the offset
dc vdev -0.2 0.2 0.5m
meas dc offset_v when v(xdut.dump)=v(vcmfb)
let offset_mv = offset_v*1000
print offset_mv
.endc
.end
