ota_dc: transconductance of ota and ota_in against differential input, outputs held
* bias and enable are bench devices here; where they are library cells the
* configuration's own copies replace these
.include $ROOT/cells/bias.spice
.include $ROOT/cells/enable.spice

* supply, and an enable edge at 10 us: the bias core with its start-up has a
* second dc solution, which an operating point can land on, so each sweep
* starts the bias from power-down as the channel does
vdd vdd 0 {vdd}
ven ensrc 0 pwl(0 0 10u 0 11u {vdd})
ren ensrc en 10k
xenable en enb enbuf vdd 0 enable
xbias enbuf enb vbp vbn vdd 0 bias

* input pair driven about vcm through 10 kohm a side, held at -0.85 V while
* the bias starts, then ramped to +0.85 V at 0.1 V/ms, where the capacitive
* currents of a few pA are a constant that the derivative does not see; gm
* is taken over -0.8 to 0.8 V, clear of the ramp's first 0.5 ms
vid vid 0 pwl(0 -0.85 1m -0.85 18m 0.85)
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

* in power-down the gigaohm nodes inside the stacks float, and 1 Tohm from
* each node to ground (3 pA at most against 100 nA a side) lets the operating
* point solve at the slow corner (0 C). One OTA of each kind keeps it small
* enough to solve.
.option rshunt=1e12

* stack nodes snap at the enable edge, and with 10 fF or less to ground the
* step control fails there
.option cshunt=1e-13

* gm is a difference of two 100 nA currents 5 mV apart
.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save vid vhp#branch vhn#branch vip#branch vin#branch

* outputs held at 1.25, 1.5 and 1.75 V in turn
alter vhp dc = 1.25
alter vhn dc = 1.25
alter vip dc = 1.25
alter vin dc = 1.25
tran 5u 18m 0 5u
let i_ota = i(vhp)-i(vhn)
let i_in = i(vip)-i(vin)
wrdata ota_dc_125.dat v(vid) i_ota i_in

alter vhp dc = 1.5
alter vhn dc = 1.5
alter vip dc = 1.5
alter vin dc = 1.5
tran 5u 18m 0 5u
let i_ota = i(vhp)-i(vhn)
let i_in = i(vip)-i(vin)
wrdata ota_dc_150.dat v(vid) i_ota i_in

alter vhp dc = 1.75
alter vhn dc = 1.75
alter vip dc = 1.75
alter vin dc = 1.75
tran 5u 18m 0 5u
let i_ota = i(vhp)-i(vhn)
let i_in = i(vip)-i(vin)
wrdata ota_dc_175.dat v(vid) i_ota i_in
.endc
.end
