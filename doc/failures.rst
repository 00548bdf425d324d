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
