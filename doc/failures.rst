Design failures
===============

Each entry gives what failed, its cause and the fix, with the run that showed
it.

Transient stops at the enable edge
----------------------------------

The first transient runs from power-down stopped with "timestep too small" on
the vcm node within a microsecond of the enable edge (channel_wake, tt,
schematic). The edge releases gigaohm nodes held at vss by the power-down
switches, and the default integration order could not follow them. The node
was not traced further. The simulator options now set ``method=gear maxord=1``
for every bench. That carried the typical corner only, and "Enable edge stops
the transient at slow and fast" below gives the cause and the fix.

Operating point of the whole channel on a false state
-----------------------------------------------------

With the real bias block in place, the operating point of channel_ac failed
gmin and source stepping and the transient operating point settled with both
integrator nodes and both vcmfb lines near 0 V (channel_ac, tt, schematic).
The AC response of that state still looked plausible (280 Hz), which hid it.
Nothing in the circuit holds that state, since the tails then outrun the
loads. The operating-point benches (channel_ac, channel_offset, cmfb_loop,
stacks) set nodesets on the integrator nodes, the bias lines and the vcmfb
lines, and channel_ac prints the node voltages with its figures.

Linear range measured on a false state
--------------------------------------

The first ota_dc sweep held four OTAs in one deck and started from the
default operating point. It settled on a state in which one side of the pair
was off, jumped back at a differential input of -0.785 V, and gave a peak of
-12000 nS and a linear range of 0.0056 V (ota_dc, tt, schematic). The sweep now
holds one ota and one ota_in, starts from nodesets at the working state, and
the measurement rejects a sweep whose transconductance turns negative, so a
jump between states fails instead of giving a figure.

No operating point at the slow corner
-------------------------------------

At the slow corner (0 C) the operating points of ota_dc and channel_ac failed
gmin and source stepping, and the pseudo-transient settled on false states
with vbp at 1.59 V or 2.36 V (ota_dc and channel_ac, slow, schematic). The
inner nodes of the series stacks and the wells of the gigaohm stacks carry
only leakage at 0 C, so the matrix is nearly singular there. The
operating-point benches (ota_dc, channel_ac, channel_offset, cmfb_loop,
stacks) set ``rshunt=1e12``, 1 Tohm from each node to ground, which carries at
most 3 pA against 100 nA a side. channel_ac at slow then solves in 24 s with
both outputs at 1.478 V and vbp at 1.953 V. channel_wake, channel_tran and
channel_thd set the same shunts; channel_supply and channel_pd, which read the
supply currents, and bias_start, which starts from zero, have none.

Enable edge stops the transient at slow and fast
------------------------------------------------

The first whole sign-off run (signoff run, schematic) gave no value for the
wake-up, start-up, passband gain and alias rejection rows: channel_tran ran
into its 30 minute limit at all three corners, channel_wake and bias_start
stopped with "timestep too small" at slow and ran out of time at fast. The
device named in each stop was only the last one to fail. The cause is the
inner nodes of the PMOS tail stacks (seven series units in each OTA, each
CMFB and the vbp replica). In power-down they carry no current, the kit's
devices model no junction leakage, and gmin or the 1 Tohm shunts leave them
near ground. At the enable edge vbp falls, the tails turn on, and some sixty
nodes of a few fF each snap from 0 to 3 V one after another. Three attempts
that did not carry all corners: a tighter ``reltol`` (1e-4 ran tt and slow
but stalled at fast at 129 us, 3e-4 ran fast but stopped at tt), nodesets in
place of initial conditions (fast ran, slow's operating point hung), and a
clamp without diodes (no change). The fix has two parts. Each transient deck
starts those inner nodes at vdd with ``.ic``, where the junction leakage into
their wells at vdd would hold them on silicon. The same decks set
``cshunt=1e-13``, 100 fF from each node to ground; 10 fF still stopped
bias_start at the end of its supply ramp, where the nodes rise from zero.
With it cmfb_loop at tt gives 68.0 degrees of margin against 70.3 without, so
the small-signal benches run without it. channel_wake then runs in 14 s and
bias_start in 30 s at each corner, and channel_tran in under 2 minutes at tt
(signoff sim, schematic).

Start-up kick overdrives vbn
----------------------------

The start-up device of the bias block, one PMOS of 1/10 um, pushed vbn to
1.78 V at the fast corner at the enable edge, against 0.91 V in operation at tt
(bias_start, fast, schematic, with the first start-up device), so every load stack turned on hard before the
tails and pulled the integrator nodes to ground. The start-up device is now
four 0.5/10 um units in series (w/l of 1/80), and vbn peaks at 1.20 V at fast
(bias_start, vbn_peak_v, signoff run, schematic).

Power-down current read the simulator's gmin
--------------------------------------------

channel_pd gave 2.19 nA at fast and 1.79 nA at tt (signoff run and signoff
sim, schematic), nearly the same at 27 C and 70 C, which leakage would not
give. The figure was the default gmin of 1 pS across every junction, biased by
the supply. With ``gmin=1e-15`` in the deck the same run gives 0.0073 nA at tt
and 0.224 nA at fast.

THD run stalls at fast
----------------------

channel_thd at fast did not finish in 15 minutes (signoff sim, schematic),
while tt and slow took 45 s. Its ``reltol=1e-4``, set for harmonics near
-53 dBc, stalls the step control after the enable edge at fast, as it did in
channel_wake before the fix above. At ``reltol=3e-4`` the bench gives -53.11 dBc
at tt and -53.77 dBc at slow, the same as at 1e-4, and -52.15 dBc at fast in
30 s.

Common-mode loop transient at the default reltol
------------------------------------------------

When the shared simulator options dropped ``reltol=1e-4`` for the enable-edge
benches, cmfb_loop's enable transient stopped with "timestep too small" on vcm
36.6 us into the run at all three corners, so neither phase-margin row had a
value (signoff run, schematic). The deck now sets ``reltol=1e-4`` itself and
gives 70.3, 73.1 and 66.1 degrees for loop 1 at tt, slow and fast, as before.

Linear range of ota_in at cold with bcs passives
------------------------------------------------

ota_in gave a linear range of 0.919 V with ff transistors, bcs passives, 0 C
and 3.6 V, and 0.995 V at the fast corner, against the 1.0 V stretch goal
(ota_dc, signoff sim, schematic, first cut). The span follows the product of
the tail current and the degeneration. The tail is PTAT from the rppd resistor
of the bias, while the degeneration is three quarters rhigh, so at 0 C with
low-resistance passives the current falls with T while R stays at its bcs
value. ota_in now has 115 nA tails and 92 + 23 nA loads, 15% above ota, with
its degeneration 1% longer (1.74 Mohm of rhigh and 0.52 Mohm of rppd a side)
so that G1 holds. The bias stays rppd, since a bias resistor of the
degeneration's mix moves the loss to the temperature ends and widens the
cutoff spread. ota_dc then gives 1.058 V at that crossing and 1.124 V at fast
on the extracted cells (crossings, signoff run signoff/ota.toml).

Start-up bench stops at fast and cold
-------------------------------------

bias_start with ff transistors, bcs passives, 0 C and 3.6 V stopped with
"timestep too small" 27 us after the enable edge on an inner node of a load
stack of OTA 1 (xdut.xota1.m2af_4), and with ss transistors, bcs passives,
0 C and 3.0 V it ran 25 minutes without a result (signoff sim, schematic,
first cut). The same cells with the time step held to at most 1 us finished
at both crossings, starting in 130.9 us with 100.4 nA and in 156.3 us with
102.0 nA, and with ``reltol=1e-4`` the first crossing finished too (128.4 us),
so the simulator's step control was at fault, not the circuit. The deck now runs ``tran 1u 3m 0 1u``,
which also brings the slow corner from about 30 s to about 60 s on one
thread.

Layout: dummies counted as devices by LVS
-----------------------------------------

The first drawing ran one poly bar across the dummies and the units of each
stack, so the extracted netlist joined the dummies to the stack and LVS
did not match the schematic (signoff run signoff/ota.toml). Each dummy now has its own poly, contacted outside the row
and tied to the rail of the row.

Layout: n-well ties of the tail row
-----------------------------------

The kit's DRC flagged LU.a in the tail row: parts of the P+ active of the
seven-unit stacks lay more than 20 um from an n-well tie (signoff run
signoff/ota.toml). n-well ties now sit above every second gap of the row and
at its end.

Layout: guard-ring corners and small landings
---------------------------------------------

The substrate ring drawn as four overlapping strips broke CntB, Cnt.b and M1.c1
at its corners, and the via landings of the port lines were under the minimum
areas of Metal2 and Metal3 (M2.d, M3.d). The ring is now segmented side strips
with a 0.45 um gap at each corner for pSD.b, and each landing is 0.39 um wide.
On ota_in, whose rows are shorter, via centres fell off the grid (V1.a); the
script snaps each centre to the grid before drawing. The resistor rows first
overlapped because their pitch was taken from the drawn bar rather than the
placed cell's bounding box. All from the kit's DRC through signoff run
signoff/ota.toml.

Kit DRC deck: wide-line spacing between two wide lines
------------------------------------------------------

The small drawn cases of the rule check show that the kit's DRC deck
(run_drc.py, maximal) does not flag the wide-line spacing rules when both
lines are wide: two wide lines at 0.21 um on Metal1 (M1.e), 0.23 um on Metal2
(M2.e), 0.59 um on Metal2 (M2.f) and 4.9 um on TopMetal2 (TM2.bR) pass it,
while the project's own check in ``layout/rule_check.py`` finds each. The deck
is the kit's and is left as it is. The drawn cores show no finding of either
check, and ``layout/ota.py`` fails on any finding of its own check.

Input capacitance of two cells read as one
------------------------------------------

The first model fit drove ota and ota_in from one pair of 10 kohm source
resistors and took each cell's input capacitance from the current through
them, so both cells read 213 fF (model fit, tt, extracted). The current was
the sum of both cells' inputs. Each cell now has its own source resistors,
and each reads 107 fF.

Model fit of the cell without its rhigh sections
------------------------------------------------

With the planted fault ota_in_without_rhigh, the first form of the fitted
curve, isat tanh of a fifth-order odd polynomial, missed the slope at zero of
the faulty ota_in by 1.01% against a bound of 1% (model, tt, extracted), so
the bench stopped before the modelled channel ran. The gm of that cell peaks
at 647 nS and falls to nothing within 0.4 V. A seventh-order term and a
heavily weighted row holding the slope at zero to the measured one carried
tt, but at slow and ss_bcs the residual was still 1.6% of the peak current
against 0.5% (signoff run, faults), and at fast the fitted polynomial turned
over, so the modelled current fell within the range. The tanh's knee is
fixed, and the polynomial had to bend it. The curve is now u / (1 + |u|^m)^(1/m)
of a fifth-order polynomial, whose knee sharpness m is fitted, with rows
that keep the polynomial rising, and the input common mode scales the whole
curve rather than moving each coefficient, since separate fits at three
common modes need not land on the same of several equally good sets of
coefficients. The faulty cell then fits within 0.3% of its peak current at
every corner, and the healthy cells within 0.005%.

Common-mode loop bench with the capacitors of an earlier sizing
----------------------------------------------------------------

benches/cmfb_loop.sp built its own copy of the channel around the broken
loop and still held the cmim units of the sizing before the cutoff was
re-centred (65 and 69 um floating units, 73 and 36.5 um grounded ones), so
its phase margins were those of 4% more capacitance on both nodes and 7% more
grounded capacitance on node 1 than the channel has. The bench now
instantiates the channel's own arrays, cap_array1 and cap_array2. The phase
margin of loop 1 at fast moved from 64.2 to 63.5 degrees and loop 2 from
78.7 to 78.5 degrees (cmfb_loop, fast, extracted OTAs).

Two fault builds at once stop in the kit's PCell library
--------------------------------------------------------

With two planted faults in the channel configuration that both rebuild the
layout, one clean-clone run of CI stopped in the build of
pair_well_to_own_source: importing the kit's PCell library raised "No such
file or directory: '/tmp/via_stack_code_pre.py'" (signoff run
signoff/channel.toml, faults). The library writes each preprocessed PCell
module under one fixed name in the temp folder and deletes it after loading,
so two layout runs that start together delete each other's file; six imports
started at once failed five times. ``layout/kit_pcells.py`` now gives each
layout run a temp folder of its own before the import, and six imports at
once then all load. Three earlier CI runs had passed by the timing alone.

A clamp that could never conduct
--------------------------------

The first output clamp was two antenna diodes from each output to the
channel's own vdd and vss. The OTAs cannot drive an output past either rail
(overload holds the outputs at 0.88 and 2.08 V at tt), and the kit models
those diodes in reverse only, so no bench could ever see the clamp act. Each
output now has the kit's ESD diodes diodevdd_2kv to vadc, the ADC's own
supply, and diodevss_2kv to vss, whose forward conduction the kit models. The
clamp bench loses vadc and vcm together under a running, overloaded channel
and holds the outputs within 0.7 V of vadc.

Loop bench beside the real top level
------------------------------------

cmfb_loop built its own copy of both integrators around the broken loops, so
the wire loads and the clamp of cells/channel.spice were missing from the
phase-margin rows and a later change to the top level would never reach them.
tools/open_loops.py now writes the top level itself with each load-gate line
cut between its cmfb and the OTAs it trims (``make loops``), and the bench
closes both loops through its probes. At tt the margins moved from 68.2 and
79.9 to 68.0 and 80.4 degrees (cmfb_loop, tt, OTAs and arrays extracted).

A gm check that could not fire
------------------------------

The model fit held a1 to the slope at zero of the measured curve with a
heavily weighted row and then checked a1 against that same slope, so every
fit printed a gm error of 0%, and a start of its own Levenberg-Marquardt loop
that stalled was returned as converged. model/fit.py now fits with SciPy's
least_squares, takes a fit from a start only where the solver reports
convergence, and holds a1 within 1% of the gm of the 1 kHz AC run of the same
deck, which the DC curve does not enter. At tt a1 and the AC gm agree within
0.002% (model, tt).

Dummies kept by LVS in the bias mirror row
------------------------------------------

The first drawn bias had the dummies of its mirror row on the row's gate line,
with only their sources and drains on the supply. netgen keeps a device unless
all its pins are on one net, so the layout had 40 NMOS against 39 in the
schematic (signoff run signoff/bias.toml, lvs). Each dummy now has its own
gate contact on its supply net, and LVS matches.

Clamp leakage hidden by gmin
----------------------------

The first run of the clamp's leakage gave -0.3 to -0.6 pA per output, the
current of ngspice's default 1 pS gmin across each junction rather than the
femtoamperes of the diodes (clamp_dc, fast). benches/clamp_dc.sp sets gmin
to 1e-18.

Shared tracks that reached one side only
----------------------------------------

In the first mirrored wiring of the OTA cores, the vdd and vss tracks stopped
at their own Metal3 lines on the left, so they ran beside the a-side tracks
for about 25 um more than beside the b side, and outn to vdd read 7.4 fF
against 6.0 fF for outp (signoff extract signoff/ota.toml). The shared tracks
and the gate lines now run on to the mirror position of their lines.

Mirrored track order that left sa and sb apart
----------------------------------------------

With each channel's track order reversing into itself with a and b swapped,
sb to vss still read 1.1 to 1.2 fF above sa to vss, most of it in the pair's
source channel, where one net lies beside the tie strip, and each load row's
gate line coupled to one output only (signoff extract signoff/ota.toml). Each
pair of a and b nets now changes tracks at the cell's axis, one on Metal1 and
the other on Metal3, so each net runs half its length on either track, and
every mirrored pair of couplings lies within 0.2 fF (tests/test_coupling.py).

A sweep that began on a half-started bias
-----------------------------------------

With the extracted bias in the channel configuration, ota_dc at ss_bcs
stopped on its own check that gm stays positive: the first two points of the
sweep at 1.25 V had the bias core at about a sixth of its current, with the
start-up's sense node y at 1.35 V and the start-up still injecting, and from
the third point on the bias ran at its working state (signoff run
signoff/channel.toml, ota_dc, ss_bcs). The core with its start-up has a
second dc solution of this kind, in which the picoamperes that the core's
copy gives y are matched by the 1 Tohm that the deck hangs on every node.
100 Tohm and nodesets at the working state carried the healthy cells, but
with the planted pair fault the sweep at 1.5 V began on the same state, so
the fault's run gave no figure rather than a failing one. A state reached by
an operating point is not a state the channel reaches, so ota_dc now starts
each sweep from power-down with an enable edge, lets the bias start for 1 ms
as in the channel, and ramps the input from -0.8 to 0.8 V at 0.1 V/ms;
post.py takes gm on a 5 mV grid from the output currents of the ramp. The
linear range is within 0.1% of the dc sweep's where that one held (1.2378
against 1.238 V at tt, 1.124 V at fast), and a run takes 100 s at slow.

A level shifter whose low side floats without vddd
---------------------------------------------------

The first level_up was a pair of cross-coupled PMOS pull-ups over two input
pull-downs. With vddd at 0 V and en high, nothing drove its low output, which
only leakage held. From a state set in power-down it drifted to 0.107 V after
5 s at tt and 24 mV at fast (benches/level_up.sp, schematic). Two weak NMOS
keepers (0.3/4 um) now make the latch two cross-coupled inverters, and the
held low output stays within 1e-6 of vdd.

Narrow pull-ups that lost the ratio at 1.08 V
---------------------------------------------

With the keepers added and pull-ups of 0.3/3 um, level_up flipped at ss,
0 C and 3.6 V only down to a vddd of 1.0 V, 0.08 V short of its lowest 1.08 V
(a scratch sweep of vddd, schematic). A 0.3 um wide hv PMOS carries about 35%
of a 1 um device's current, not 30%. The pull-ups are now 0.3/10 um and the
input pull-downs 4/1 um, and the latch flips down to 0.80 V at ss, 0 C at
3.0 and 3.6 V.

Short devices that leaked in the level shifter
----------------------------------------------

The first sized level_up leaked 55 pA a cell at fast and 70 C, most of it
subthreshold current through the 0.45 um input and reset devices
(benches/level_up.sp, schematic). Those devices are now 1 to 2 um long, and a
cell leaks 4 to 6.5 pA there.

Operating point lost at ss_bcs once the level shifters hung on enb
-----------------------------------------------------------------

With the six level shifters in the channel, every operating point of
channel_ac at ss_bcs failed gmin and source stepping and fell back to a
transient operating point, which left both integrator nodes near 0.1 V and
both vcmfb lines at vss; the response never fell 3 dB (channel_ac, ss_bcs,
extracted). Nodesets on the code lines, the level shifters' inner nodes, enb
and enbuf did not help, while tying the level shifters' enable and reset pins
to the rails did. enb came from enable's first inverter, 0.5 um / 10 um, and
with the resets of six latches and the bias gates on it, the continuation
steps could not carry the latches and the bias start-up together. enable now
has a third inverter: the first keeps its long devices and its threshold, and
enbuf and enb come from 1 um long drivers. Every operating point of the
channel then solves at every sign-off corner and crossing.

Capacitance bound of the banked arrays at slow
----------------------------------------------

The first bound of each banked array's capacitance was the area-only design
value within 10%, with 0.5 pF for the wiring, as for the arrays of six and
eight units. At slow every row failed by up to 0.7 pF (signoff run
signoff/caps.toml): the kit's cmim model adds 40 aF per um of edge, and the
extraction adds each unit's TopMetal1 edge over its Metal5 rim and its bottom
plate over the substrate, 0.45 to 0.81 pF on about a hundred units, none of
which scales with the cmim corner. The design value is now the schematic's at
tt, which carries the model's edge term, and the upper bound allows 1 pF for
fringe and wiring.

Banked arrays off the 5 nm grid
-------------------------------

The first drawing of the banked arrays failed the kit's DRC with off-grid
shapes, thick-oxide slivers (TGO.e) and a narrow TopMetal1 (TM1.a). The switch
row was centred on a half-grid value and the half units' top-plate tabs sat
at a quarter of 14.51 um, 2.5 nm off the grid. The script now snaps the switch
row, every cell placement and every tab to the grid.

Default state solved with both latch lines high
-----------------------------------------------

The trim bench's first check of the default state set nodesets on the twelve
code lines only and took the operating point with vddd and the code pins at
0 V. It went through gmin stepping and ended with every s and sb line at
2.94 V, a DC solution of a latch whose input pull-downs are both off, while
the transient before it had held code 32 (trim, tt, schematic). The operating
point now starts with every node at the transient's last point, and the code
it holds is read back before and after the AC.

Code sweep slowed by operating points
-------------------------------------

The first code sweep of the trim bench ran every code in one ngspice run and
took 9.4 min at slow (signoff run signoff/channel.toml, extracted): from the
bench's few nodesets every operating point went through gmin stepping, and
from a nodeset on every node at code 32 the latches, left free, still took
about 60 Newton iterations at 0.09 s each. The AC itself cost almost
nothing. Each code now runs alone, with every node seeded at code 32's
operating point and the code pins, the level shifters' inner nodes and their
lines at the code's own levels, and the whole trim bench takes 3.6 min at
slow.

Model and trim decks without $ROOT
----------------------------------

With channel_ac.sp including benches/code.inc by $ROOT, the model bench
stopped with "Cannot read environmental variable ROOT": signoff writes $ROOT
out in the decks it runs, but a command bench builds its own decks from
channel_ac.sp (model, tt). The shared deck helper of model/ngspice.py now
writes $ROOT out as the project's root.

Supply-current run without an operating point
---------------------------------------------

With the level shifters in the channel, channel_supply at tt, which starts
in power-down and had no resistance from its nodes to ground, failed gmin
and source stepping and then the transient operating point, and gave no
figure (signoff run signoff/channel.toml). In power-down the node between
each level shifter's input device and its enable device has both devices
off. A .ic on those nodes did not help; 100 Tohm from every node
(``.option rshunt=1e14``) does, and moves the supply current by under 0.1 nA
against 0.45 nA at 1 Tohm.
