ota_dc: transconductance of ota and ota_in against differential input, outputs held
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

* input pair driven about vcm through 10 kohm a side
vid vid 0 0
bip sp 0 v={vcm}+v(vid)/2
bin sn 0 v={vcm}-v(vid)/2
rsp sp inp 10k
rsn sn inn 10k

* outputs held, trim loads on vbn; the control block sets 1.25, 1.5 and 1.75 V in turn
vhp hp 0 1.5
vhn hn 0 1.5
xo inp inn hp hn vbp vbn vbn vdd 0 ota
vip ip 0 1.5
vin in 0 1.5
xi inp inn ip in vbp vbn vbn vdd 0 ota_in

* at the slow corner (0 C) the gigaohm nodes inside the stacks leave the
* operating point without a solution: gmin and source stepping fail and the
* pseudo-transient lands on a false bias state. 100 Tohm from each node to
* ground lets it solve and is a constant that the derivative of the output
* currents does not see. 1 Tohm was too strong: on the extracted bias at
* ss_bcs it held the start-up's sense node at 1.35 V, and the first points of
* a sweep sat on a state with the core at a sixth of its current. One OTA of
* each kind a sweep keeps the operating point small enough to solve.
.option rshunt=1e14

* gm is a difference of two 100 nA currents 5 mV apart
.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
foreach level 1.25 1.5 1.75
  alter vhp dc = $level
  alter vhn dc = $level
  alter vip dc = $level
  alter vin dc = $level
  dc vid -0.8 0.8 5m
  let g_ota = deriv(i(vhp)-i(vhn))
  let g_in = deriv(i(vip)-i(vin))
end
* dc1, dc2 and dc3 hold the sweeps at 1.25, 1.5 and 1.75 V
let g_ota_125 = dc1.g_ota
let g_ota_150 = dc2.g_ota
let g_ota_175 = dc3.g_ota
let g_in_125 = dc1.g_in
let g_in_150 = dc2.g_in
let g_in_175 = dc3.g_in
wrdata ota_dc.dat g_ota_125 g_ota_150 g_ota_175 g_in_125 g_in_150 g_in_175
.endc
.end
