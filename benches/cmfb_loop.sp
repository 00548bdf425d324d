cmfb_loop: loop gain and enable transient of both common-mode loops
* written out by tools/open_loops.py from cells/channel.spice (make loops)
.include $ROOT/build/loops/channel_open.spice
.include $ROOT/benches/code.inc

* supply and reference
vdd vdd 0 {vdd}
vcmref vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
xcmdec vcm 0 cap_cmim w=73u l=73u

* enable edge at 20 us
ven ensrc 0 dc {vdd} pwl(0 0 20u 0 22u {vdd})
ren ensrc en 10k

* inputs held at vcm
rsp vcmsrc inp 10k
rsn vcmsrc inn 10k

* the channel with both loops cut between each cmfb and its loads
xdut inp inn vcm en code0 code1 code2 code3 code4 code5 outp outn vdd vddd vdd 0 fb1 trim1 fb2 trim2 channel_open

* loop probes in the cuts
vprobe1 trim1 fb1 dc 0 ac 0
iprobe1 0 fb1 dc 0 ac 0
vprobe2 trim2 fb2 dc 0 ac 0
iprobe2 0 fb2 dc 0 ac 0

* adc sampling capacitors
xadcp outp 0 cap_cmim w=36.5u l=36.5u
xadcn outn 0 cap_cmim w=36.5u l=36.5u

* the operating point does not converge from zero on these gigaohm nodes
.nodeset v(outp)={vcm} v(outn)={vcm} v(xdut.v1p)={vcm} v(xdut.v1n)={vcm}
.nodeset v(xdut.vbp)={vdd-1.0} v(xdut.vbn)=0.9 v(fb1)=0.93 v(fb2)=0.93

* at the slow corner (0 C) the gigaohm nodes inside the stacks leave the
* operating point without a solution, so 1 Tohm from each node to ground
* (3 pA at most, against 100 nA a side) lets it solve
.option rshunt=1e12

* at the default reltol the enable-edge transient stops with a too-small
* time step on vcm within 40 us of the edge
.option reltol=1e-4

.control
op
let cm1_op_v = (v(xdut.v1p)+v(xdut.v1n))/2
let cm2_op_v = (v(outp)+v(outn))/2
print cm1_op_v cm2_op_v
let vlogic = v(vddd)
set logic = $&vlogic

* enable edge at code 32
save xdut.v1p xdut.v1n outp outn vcm
tran 0.5u 1.5m
let cm1 = (v(xdut.v1p)+v(xdut.v1n))/2
let cm2 = (v(outp)+v(outn))/2
meas tran cm1_v avg cm1 from=1.4m to=1.5m
meas tran cm2_v avg cm2 from=1.4m to=1.5m
meas tran vcm_v avg v(vcm) from=1.4m to=1.5m
meas tran cm1_peak_v max cm1 from=20u to=1.5m
meas tran cm2_peak_v max cm2 from=20u to=1.5m
let cm1_offset_mv = (cm1_v - vcm_v)*1000
let cm2_offset_mv = (cm2_v - vcm_v)*1000
let overshoot1_mv = (cm1_peak_v - cm1_v)*1000
let overshoot2_mv = (cm2_peak_v - cm2_v)*1000
print cm1_offset_mv cm2_offset_mv overshoot1_mv overshoot2_mv

* both loops at code 32, then with every bank off and every bank on, where
* the node capacitance and with it the dominant pole is least and most
save fb1 trim1 fb2 trim2 vprobe1#branch vprobe2#branch
foreach code 32 0 63
  set tag = ""
  if $code = 0
    set tag = "_code0"
    alter vcode0 dc = 0
    alter vcode1 dc = 0
    alter vcode2 dc = 0
    alter vcode3 dc = 0
    alter vcode4 dc = 0
    alter vcode5 dc = 0
  end
  if $code = 63
    set tag = "_code63"
    alter vcode0 dc = $logic
    alter vcode1 dc = $logic
    alter vcode2 dc = $logic
    alter vcode3 dc = $logic
    alter vcode4 dc = $logic
    alter vcode5 dc = $logic
  end

  * loop 1, voltage then current injection
  * middlebrook's combination t = (tv ti - 1)/(tv + ti + 2)
  alter @vprobe1[acmag] = 1
  ac dec 20 0.1 10meg
  set voltage = $curplot
  let tv1 = -v(fb1)/v(trim1)
  alter @vprobe1[acmag] = 0
  alter @iprobe1[acmag] = 1
  ac dec 20 0.1 10meg
  alter @iprobe1[acmag] = 0
  let il1 = -i(vprobe1)
  let ti1 = (1 - il1)/il1
  let t1 = ({$voltage}.tv1*ti1 - 1)/({$voltage}.tv1 + ti1 + 2)
  let t1db = db(t1)
  let t1ph = cph(t1)*180/pi
  let loop1_dc_db = t1db[0]
  echo "loop1{$tag}_dc_db = $&loop1_dc_db"
  if (t1db[0] gt 0) and (vecmin(t1db) lt 0)
    meas ac ugf1{$tag}_hz when t1db=0 fall=1
    meas ac phase1{$tag}_deg find t1ph when t1db=0 fall=1
    let pm1_deg = 180 + phase1{$tag}_deg
    echo "pm1{$tag}_deg = $&pm1_deg"
  else
    echo "loop 1 has no unity-gain crossing at code $code"
  end

  * loop 2
  alter @vprobe2[acmag] = 1
  ac dec 20 0.1 10meg
  set voltage = $curplot
  let tv2 = -v(fb2)/v(trim2)
  alter @vprobe2[acmag] = 0
  alter @iprobe2[acmag] = 1
  ac dec 20 0.1 10meg
  alter @iprobe2[acmag] = 0
  let il2 = -i(vprobe2)
  let ti2 = (1 - il2)/il2
  let t2 = ({$voltage}.tv2*ti2 - 1)/({$voltage}.tv2 + ti2 + 2)
  let t2db = db(t2)
  let t2ph = cph(t2)*180/pi
  let loop2_dc_db = t2db[0]
  echo "loop2{$tag}_dc_db = $&loop2_dc_db"
  if (t2db[0] gt 0) and (vecmin(t2db) lt 0)
    meas ac ugf2{$tag}_hz when t2db=0 fall=1
    meas ac phase2{$tag}_deg find t2ph when t2db=0 fall=1
    let pm2_deg = 180 + phase2{$tag}_deg
    echo "pm2{$tag}_deg = $&pm2_deg"
  else
    echo "loop 2 has no unity-gain crossing at code $code"
  end
end
.endc
.end
