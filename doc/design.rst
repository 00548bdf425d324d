Channel design
==============

figgmclowpass is a fully differential second-order gm-C low-pass channel on
IHP SG13G2. Four body-degenerated OTAs and two cap_cmim integrators form a
two-integrator biquad with a Butterworth response near 290 Hz at its default
code. Each integrator
node has its own common-mode feedback, a beta-multiplier bias feeds every tail
and load, and the enable input powers the channel down with every integrator
node grounded. Every device is sg13_hv and every passive is the kit's.

The netlists are in ``cells/``. ``ota.spice`` and ``ota_in.spice`` are typed
out by ``cells/gen_ota.py`` (``make cells``), and every other cell is
hand-written. Every leaf block is drawn by its own script in ``layout/``
(``make layout``) from the sizes of its generator or netlist, and every
channel bench simulates the extracted netlists of all of them under the
hand-written top level.

Transfer function
-----------------

With G delivering G v_id / 2 into each side, the node equations of the biquad
give

.. math::

   H(s) = \frac{G_1 G_2}{4 C_1 C_2 s^2 + 2 (C_2 G_{Q1} + C_1 G_{L2}) s
          + G_2 G_3 + G_{Q1} G_{L2}}

where C1 and C2 are the differential node capacitances, G_Q1 is OTA Q plus the
CMFB 1 sense resistors and G_L2 is the CMFB 2 sense resistors plus the output
conductances and the ADC's switched load (8 nS a side at 4 kS/s). A sense
resistor Rs counts as 1/Rs.

.. list-table:: Values as built
   :header-rows: 1

   * - quantity
     - value
     - how it is made
   * - C1
     - 41.3 pF at code 32
     - 59 floating units of 0.643 pF (20.705 um square) at code 32, 27 of
       them fixed, 7.67 pF a side grounded (Integrator arrays)
   * - C2
     - 57.2 pF at code 32
     - 63 floating units of 0.873 pF (24.125 um) at code 32, 31 of them
       fixed, 1.91 pF a side grounded, the ADC's 2 pF a side
   * - Rs
     - 33 Mohm, 1/Rs = 30 nS
     - rhigh, 10190 um at w = 0.5 um
   * - G (ota)
     - 162 nS at tt
     - OTA 2, OTA 3 and OTA Q
   * - G1 (ota_in)
     - 200 nS at tt
     - the same OTA with a shorter degeneration and 15% more current
   * - f0
     - 298 Hz
     - sqrt(G2 G3 + G_Q1 G_L2) / (4 pi sqrt(C1 C2))

The cutoff at the default code 32 is centred on the geometric centre of its
spread over the corners and crossings, with the ADC's switched load of
125 Mohm to vcm a side in channel_ac: 290.5 Hz at tt, 211.1 Hz at slow and
424.6 Hz at fast on the extracted channel (signoff run), so each end keeps
1.5% beyond the 4% that the project holds inside 200 to 450 Hz
(cutoff_centred, 208 to 432 Hz). The ADC's conductance alone raises the
cutoff about 1.6% at fast. The fixed parts of both arrays set the centre;
ratios of like units set the shape and the gain, so neither moved.

The sense resistors load both nodes by about 0.19 G, so C2/C1 is 1.4 for a flat
response, and G1 is made 1.22 G so that the DC gain G1 G2 / (G2 G3 + G_Q1 G_L2)
is unity. Both are ratios of like resistors and like capacitors.

The OTA
-------

The OTA is the bulk-degenerated stage of Gak, Miguez and Arnaud ("Nanopower
OTAs with improved linearity and low input offset using bulk degeneration",
IEEE Transactions on Circuits and Systems I, 2014), as analysed for variability
in "Study and optimization of variability and its effects on a body-degenerated
OTA" (Molina Robles, Costa Rica Institute of Technology, 2016, sections 3.1 and
3.4). A PMOS
pair M1a and M1b sits in two wells, each well tied to the source of the other
device. Each source has its own tail M3 of 100 nA, and the degeneration R a side
lies between the two sources, so no DC current flows in it. Each drain is loaded
by an NMOS stack M2 of 80 nA on vbn and a trim stack of 20 nA on the node's
vcmfb line. ota_in runs 15% more current in the tail and both loads (115, 92
and 23 nA), so that the product of tail current and degeneration, which sets
its linear range, holds at 0 C with bcs passives.

From the ACM small-signal relations (thesis, section 3.4, equations 3.28 to
3.33) the transconductance is

.. math::

   \frac{1}{G} = (2n - 1) R + \frac{1}{g_{m1}}

so the degeneration sets G through n and R, and 1/gm1 adds a smaller part that
follows the inversion level of M1. The table gives the kit's figures from
``make gmid`` (sg13_hv_pmos, w = 8 um, l = 5 um, 100 nA, VSB = 0).

.. list-table:: Transconductance at typical
   :header-rows: 1

   * - quantity
     - ota
     - ota_in
   * - R a side (rhigh + rppd)
     - 2.16 + 0.65 Mohm
     - 1.74 + 0.52 Mohm
   * - n of the hv PMOS
     - 1.525
     - 1.525
   * - gm1 (gm/ID 17.9)
     - 1.79 uS at 100 nA
     - 2.06 uS at 115 nA
   * - G from the equation
     - 158 nS
     - 195 nS
   * - G measured by ota_dc
     - 162 nS
     - 200 nS

The equation lands 2.5% under the simulated G, which is within the spread of n
between the single units and the stacks of the tables. The gm1 of ota_in
takes the gm/ID of 100 nA at 115 nA, which slightly overstates it.

The rppd section carries a quarter of R. rhigh moves by -2300 ppm/K and spreads
from 1020 to 1700 ohm a square, while rppd moves by +170 ppm/K and spreads by
10%, so the mix narrows the corner spread of G enough for the 200 to 450 Hz
cutoff window.

Inversion levels
~~~~~~~~~~~~~~~~

The inversion coefficient follows from the ACM source transconductance
(thesis, section 3.2, equations 3.14, 3.24 and 3.25), which in saturation gives
gm/ID = 2 / (n UT (1 + sqrt(1 + if))).

.. list-table:: Inversion levels at typical
   :header-rows: 1

   * - device
     - size
     - current
     - gm/ID (1/V)
     - n
     - if
   * - M1 pair
     - 8/5 um
     - 100 nA
     - 17.9
     - 1.52
     - 2.4, moderate
   * - M3 tail stack
     - 7 x 4/10 um
     - 100 nA
     - 5.4
     - 1.52
     - 71, upper moderate
   * - M2 fixed load stack
     - 12 x 2/10 um
     - 80 nA
     - 5.9
     - 1.35
     - 74, upper moderate
   * - M2 trim stack
     - 12 x 0.5/10 um
     - 20 nA
     - 5.8
     - 1.34
     - 78, upper moderate

The stacks are series units of 10 um, the longest the kit's hv models are
fitted on. One 10 um device of the same area would sit in weak inversion and
give several times the offset.

Source-gate window of M1
~~~~~~~~~~~~~~~~~~~~~~~~

M1 must stay saturated with OTA 2's drain at 1.75 V and its gate near 1.47 V,
so its source-gate voltage must be at least 0.45 V at the fast corner. At the
slow corner the tail needs its saturation voltage below a source near
1.75 V + VSG, so VSG of M1 and the saturation voltage of M3 must fit in 1.15 V.
The kit's tables put VSG of M1 at 100 nA at 0.669 V (tt), 0.753 V (ss, 0 C) and
0.562 V (ff, 70 C), so the window holds at both ends. The stacks bench prints the
same voltage in the channel.

Stacks at every corner
~~~~~~~~~~~~~~~~~~~~~~

``make stacks`` runs the stacks bench at tt, slow and fast. Replicas of one tail
and one load stack sit on the channel's own bias lines with their drains held at
the channel's own drain voltages, and a 1 mV gate step gives gm/ID.

.. list-table:: Stacks in the channel (stacks bench by make stacks, extracted OTAs, the other blocks from their schematics, before the OTA wiring was mirrored)
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - tail current, ota (nA)
     - 99.6
     - 82.4
     - 127.3
   * - tail current, ota_in (nA)
     - 114.2
     - 94.5
     - 146.0
   * - fixed load current, ota (nA)
     - 79.8
     - 66.0
     - 102.1
   * - trim load current, node 1 (nA)
     - 19.3
     - 15.9
     - 24.7
   * - trim load current, node 2 (nA)
     - 19.6
     - 16.3
     - 24.8
   * - gm/ID of the tail, ota (1/V)
     - 5.38
     - 6.07
     - 4.50
   * - gm/ID of the tail, ota_in (1/V)
     - 5.38
     - 6.07
     - 4.50
   * - gm/ID of the fixed load (1/V)
     - 5.93
     - 6.55
     - 5.05
   * - gm/ID of the trim load, node 1 (1/V)
     - 5.86
     - 6.49
     - 5.00
   * - gm/ID of the trim load, node 2 (1/V)
     - 5.82
     - 6.43
     - 4.98
   * - VSG of M1 in ota 2 (V)
     - 0.669
     - 0.743
     - 0.577
   * - VSG of M1 in ota 1 (V)
     - 0.676
     - 0.750
     - 0.586

The load and trim replicas are units of ota. The trim stacks run under their
20 nA because each CMFB sets its own node's trim.

Offset budget
-------------

The channel's input offset is the sum of the four OTA offsets with weights near
1, 0.82, 0.97 and 0.82, so the channel sigma is 1.81 times an OTA's. Mismatch of
a tail or a load changes its current by gm ΔVT, which reaches the input divided
by G, that is (gm/ID) ΔVT times I/(2G), about 0.62 V (thesis, section 3.4,
equations 3.39, 3.44 and 3.46 without the β terms, summed as in equation 3.47). The kit's Pelgrom coefficients are 4.5 mV um for sg13_hv_pmos and
7 mV um for sg13_hv_nmos, per device, and a stack mismatches as one device of
its whole area.

.. list-table:: Offset budget of one OTA
   :header-rows: 1

   * - pair
     - area a side
     - sigma VT a side
     - gm/ID
     - input sigma of the pair
   * - M1
     - 40 um2
     - 0.71 mV
     -
     - 1.01 mV
   * - M3 tails
     - 280 um2
     - 0.27 mV
     - 5.4
     - 1.26 mV
   * - M2 loads, fixed and trim
     - 300 um2
     - 0.40 mV
     - 5.9
     - 2.08 mV
   * - one OTA
     -
     -
     -
     - 2.63 mV

The channel then has 1.81 x 2.63 = 4.8 mV, against the specification's 10 mV.
The load area is 300 um2 rather than the 350 um2 of the first plan, which
costs 0.2 mV. The channel_offset bench gives 4.43 mV over 30 samples on the
schematic (signoff sim, tt) and 3.46 mV on the extracted channel (signoff run,
tt). The extracted netlist names and orders its devices differently, so the
same seeds give other draws, and a sigma from 30 samples is uncertain by about
13%. Over 200 samples the sigma is 4.94 mV (below).

Common-mode feedback
--------------------

Each CMFB senses its node with two 33 Mohm rhigh resistors into a sense node,
each bypassed by 1 pF of cmim to cancel the pole of its own body capacitance. A
PMOS pair of 40 nA, degenerated by 8.7 Mohm a side, compares the sense node
with vcm and drives a diode of one trim stack, whose gate is the node's vcmfb
line. vcmfb carries only the trim fifth of each load, so its line capacitance is
small, and the grounded capacitance of node 1 (8 pF a side) is the dominant
pole of loop 1.

cmfb_loop measures both loops in the real top level. ``tools/open_loops.py``
(``make loops``) writes ``cells/channel.spice`` again as channel_open, with
each vcmfb line cut between its cmfb and the OTAs it trims and both ends made
ports, and the bench closes each loop through a 0 V probe and a current
probe and combines the voltage and current injections by Middlebrook's
method. Every wire load, the clamp and both arrays are in the loop as the
channel has them.

Bias and enable
---------------

A beta multiplier of one PMOS unit against eight, each well on its own source,
sets 80 nA with 1.08 Mohm of rppd (n UT ln 8 across the resistor). An NMOS
mirror gives vbn as the replica of one fixed load stack, and a widened copy
drives 100 nA into a replica of one tail stack for vbp. The start-up pushes
current into vbn while the core's copy on its sense node is low, and is off once
the core runs and in power-down. Its series device is four 0.5/10 um units (w/l
of 1/80), so vbn overshoots to 1.20 V at fast rather than the 1.78 V of a
single 1/10 um device (bias_start, vbn_peak_v). In power-down vbp is taken to vdd, vbn to vss,
and each CMFB grounds its node and its vcmfb line. The enable cell is two long
inverters.

Wire loads
----------

The schematic carries estimated wire loads in ``channel.spice`` at 0.1 fF/um of
Metal2 over a routed length taken from the floorplan of the cell rows: 150 fF on
vbp, vbn, outp and outn, 100 fF on vcmfb1, v1p and v1n, 50 fF on vcmfb2. The long
resistor runs (the sense resistors, the degeneration and the bias rppd) are
serpentines whose distributed capacitance is in the kit's rhigh and rppd models
through their body terminal, so they take no further load. These loads stand
for the wiring between the blocks, which is not drawn yet; the wiring inside
each block comes from its extraction.

ADC load and overload
---------------------

The SAR ADC samples outp and outn at up to 4 kS/s onto 2 pF a side, tracks
for half of each period and returns its capacitors to vcm between
conversions. Seen from node 2 that is a switched conductance of about 8 nS a
side, which draws no common-mode charge and lowers the DC gain by about
0.4 dB. benches/adc_load.sp switches the 2 pF with sg13_hv transmission gates
driven by a 4 kS/s clock with 20 ns edges, and takes the gain of a 0.4 Vpp
50 Hz tone from the held samples. The gain is -0.41, -0.47, -0.48 and
-0.39 dB at tt, slow, fast and ss_bcs, and the output common mode ends at
1.484, 1.484, 1.486 and 1.485 V (signoff run, extracted).

In overload, benches/overload.sp drives inp to vdd and inn to ground through
10 kohm a side for 20 ms after wake-up, which forward biases a source-to-well
junction of M1, then releases both inputs to 0.1 V differential. The
differential output is back within 1 mV of its final value 5.75, 8.09, 3.74
and 4.17 ms after the release at tt, slow, fast and ss_bcs, under the 10 ms
allowed for a wake-up, with the common mode at 1.481, 1.479, 1.484 and
1.482 V (signoff run, extracted).

Output clamp
------------

Each output has the kit's ESD diode diodevdd_2kv to vadc, the ADC's own
supply, and diodevss_2kv to vss, the only diodes whose forward conduction the
kit models. While vadc is up the diodes are reverse biased: with vadc at vdd at
fast and 70 C each output sees 6.4 fA of leakage and 68.7 fF, of which the
diodes give 42.7 fF and the clamp's wiring the rest (signoff sim
signoff/clamp.toml clamp_dc --corner fast, extracted). That leakage moves the
offset by nanovolts through the 10 kohm sensor resistance and the loop gain.
The clamp alone drops 0.602, 0.657 and 0.513 V at 100 nA at tt, slow and fast
(signoff run signoff/clamp.toml, at most 0.7 V).

The chip must hold en low whenever vadc or vcm is absent, since vcm comes from
the ADC's reference. The clamp covers the fault in which both fail while the
channel runs. benches/clamp.sp enables the channel, drives the inputs to the
rails from 3 ms, ramps vadc and vcm together from their levels to 0 V over
50 us at 8 ms, holds them there for 3 ms and ramps them back, each from its own
source through 100 ohm; a second run does the same with channel_wake's
0.4 V differential input. While they are down the OTA 2 side that the
overload drives high pushes its current through diodevdd_2kv into vadc. The
rows judge the window from 0.2 ms after vadc reaches 0 V to its return, once
the charge of the output nodes has left through the clamp. That discharge is
printed as edge_current_ua and judged by no row: 1.41, 1.45, 1.38 and
1.02 uA at its peak at tt, slow, fast and ss_bcs. Over the whole time that
vadc is at 0 V, from the end of its fall, the highest output would be 0.675,
0.724, 0.596 and 0.715 V above vadc, so with the window opened at 0 V the
0.7 V limit would be missed at slow and ss_bcs, and the 0.3 uA limit at every
corner (records of the same run). The discharge is the output nodes'
capacitance times the slope of vadc, so a slower fall would shrink it in
proportion; no slower fall was run.

.. list-table:: Clamp bench (signoff run signoff/channel.toml, every block extracted)
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - ss_bcs
   * - highest output above vadc while down (V)
     - at most 0.7
     - 0.583
     - 0.639
     - 0.497
     - 0.630
   * - current into vadc while down (uA)
     - at most 0.3
     - 0.053
     - 0.052
     - 0.061
     - 0.036
   * - recovery after vadc and vcm return (ms)
     - at most 10
     - 2.77
     - 3.91
     - 1.96
     - 1.93
   * - final output common mode (V)
     - 1.45 to 1.55
     - 1.481
     - 1.479
     - 1.484
     - 1.482

Layout of the OTA core
----------------------

``layout/ota.py`` draws ota and ota_in with the kit's PCells into
``build/layout/`` (``make layout``), taking every size from
``cells/gen_ota.py``, so one edit of the generator moves both views. Every
row is centred on one vertical axis, and the rows, from the bottom, are:

- the trim load row and the fixed load row, sg13_hv_nmos units of 10 um, the
  units of sides a and b in the order a b b a b a a b repeated, so that a
  mirror of the row about the axis exchanges a and b and both stacks share
  one centroid, every second unit turned over so the series chain runs
  without crossings, and a dummy at each end with its own poly and its gate
  on vss;
- the rppd row of the degeneration, its four serpentine units in the order
  b a a b, and the rhigh row in the order a b b a, so that both sides of R
  are interleaved;
- the pair row: six n-wells, a dummy, then a b b a, then a dummy, each of the
  four inner wells holding one half of M1a or M1b with its well tied to the
  other device's source, and each dummy wholly on vdd;
- the tail row, sg13_hv_pmos units in one n-well in the order a b b a repeated
  (a b b a ... a b for seven units a side), with dummies on vdd and n-well
  ties at both ends and above every second gap.

A p+ substrate tie strip runs under every row, and two strips up the sides
close each strip into a guard ring. Each row has a written-out list of Metal2
tracks (``TRACKS`` in the script) with no allocator: sa and sb run side by
side, away from vdd and the tail's inner nodes, and each pair of a and b nets
changes tracks at the axis, one on Metal1 and the other on Metal3, so that
each runs half its length on either track. The a side's Metal3 lines lie left
of the rows and the b side's mirror them on the right; the shared lines are
on the left, and their tracks run on to the mirror position. The ports are
labelled on their Metal3 lines in the top cell. Each degeneration resistor is
two serpentine units in series (rhigh 15 bends, rppd 31), whose segment
lengths take in the 0.68 um (rhigh) and 0.73 um (rppd) that the kit's model
adds a bend, so the drawn R is the schematic's.

tests/test_coupling.py reads the extracted netlists that ``signoff extract
signoff/ota.toml ota ota_in`` writes (``make unit`` makes them first) and
holds every coupling of an a-side node within 1 fF of its mirror on the b
side.

.. list-table:: Mirrored couplings of the drawn cores (signoff extract signoff/ota.toml, fF)
   :header-rows: 1

   * - coupling, a side / b side
     - ota
     - ota_in
   * - sa to vdd / sb to vdd
     - 0.56 / 0.55
     - 0.58 / 0.58
   * - sa to vss / sb to vss
     - 11.77 / 11.87
     - 11.87 / 12.00
   * - sa to outn / sb to outp
     - 1.35 / 1.35
     - 1.23 / 1.23
   * - inp to outn / inn to outp
     - 0.52 / 0.52
     - 0.52 / 0.52
   * - outn to vss / outp to vss
     - 15.74 / 15.91
     - 15.85 / 16.01

Before the tracks were mirrored, sa to vdd was 6.24 fF against 0.38 fF for
sb and inp to outn 0.65 fF against 3.28 fF for inn to outp.

.. list-table:: Drawn cores (``make layout`` and signoff run signoff/ota.toml)
   :header-rows: 1

   * - cell
     - size
     - area
     - extracted wiring capacitance
   * - ota
     - 113.4 x 146.5 um
     - 16610 um2
     - 734 fF
   * - ota_in
     - 116.9 x 138.5 um
     - 16183 um2
     - 709 fF

.. image:: ota_layout.png
   :width: 45%

.. image:: ota_in_layout.png
   :width: 45%

The two pictures are generated by ``layout/ota.py`` from the GDS it writes;
the left is ota, the right ota_in.

``signoff run signoff/ota.toml`` runs the kit's DRC (zero errors on both
cells), LVS against ``cells/ota.spice`` and ``cells/ota_in.spice`` (match),
and a capacitance-only extraction, and judges the linear range of the
extracted cells at 0 and 70 C at every corner. The channel configuration
names the same layouts, so every channel bench simulates the extracted OTAs.

The script also measures two rules of the kit itself with
``layout/rule_check.py``: LU.b, every part of an N+ area outside a well within
20 um of a substrate tie, and the wide-line spacing of Metal1, Metal2 to
Metal5 and TopMetal2. ``make layout`` prints the count of each and fails on
any finding; both cores give zero on every rule. On small drawn cases the kit's
DRC deck misses the wide-line spacing where both lines are wide, which the own
check finds (doc/failures.rst).

Integrator arrays
-----------------

Each integrator node is an array of cmim units with six binary banks, the
cells ``cap_array1`` and ``cap_array2``, typed out by ``cells/gen_caps.py``.
Bank k switches 2^k units (bank 0 two half units) and every bank has half of
its units with the bottom plate on plus and half on minus. A bank unit's
bottom plate is wired for good to its own side, and its top plate is switched
by an sg13_hv NMOS (gate s\ *k*) to the other side, where the unit adds its
capacitance, or by a second NMOS (gate sb\ *k*) to its own side, where the
unit is shorted. No plate floats at any code, no common-mode charge moves at a
code change, and the bottom plate's substrate capacitance never changes side.
Node 1's grounded 7.67 pF a side stays fixed, as the common-mode loop needs.

.. list-table:: Array sizes (``cells/gen_caps.py``)
   :header-rows: 1

   * - cell
     - bank unit
     - fixed floating part
     - grounded a side
     - differential at code 0 / 32 / 63, tt, extracted
   * - cap_array1
     - 0.643 pF (20.705 um)
     - 26 units
     - 7.67 pF in two halves
     - 21.10 / 41.92 / 62.03 pF
   * - cap_array2
     - 0.873 pF (24.125 um)
     - 30 units and two half units
     - 1.91 pF in two halves
     - 28.82 / 56.99 / 84.19 pF

The unit is about 2.9% of its node's whole fixed capacitance, the array's
fixed part with the cmfb sense, the OTA gates and drains, the ADC's 2 pF a
side on node 2, the wiring and the plate fringe of the extraction. Then
f(32) / f(63) keeps 1.45 and a code step stays under 3%, and because both
nodes scale in the same ratio, C2/C1 and with it Q and the gain hold at every
code. The switches are 1 um / 0.45 um: at 1.75 V on the node, ss, 0 C and
3.0 V on the gate one conducts 9.8 kohm, so the largest half bank (14 pF)
puts its pole above 1 MHz.

``layout/caps.py`` draws both arrays from the kit's cmim and nmosHV PCells. A
band across the middle holds the 24 switches, with a p+ tie strip, and three
rows of units lie above it and three below, split by a vertical axis. Each
group is placed in quads of four units: the plus side of a group at
(-column, +row) and (+column, -row), the minus side at (+column, +row) and
(-column, -row), so every group and every side of it has its centroid at the
centre, and the array is its own mirror image about the axis with plus and
minus exchanged. The banks fill the inner columns, smallest first, then the
fixed part; the groups with one unit left a side (banks 0 and 1, the odd
fixed units and the half units) sit in the band as mirrored pairs beside the
switches. The grounded units, two halves a side, form one quad in the outer
columns. Each row has a channel of Metal4 tracks, one a net, written out in
the script and running to that net's spine beside the axis; plus and minus,
and the two halves of each bank, cross once at a twist on the axis. The
script checks that every wire more than 3.2 um from the axis has its mirror.

.. list-table:: Drawn arrays (``make layout`` and signoff run signoff/caps.toml)
   :header-rows: 1

   * - cell
     - size
     - MIM area
   * - cap_array1
     - 472.2 x 216.8 um
     - 48,381 um2
   * - cap_array2
     - 469.4 x 241.5 um
     - 57,256 um2

.. image:: cap_array1_layout.png
   :width: 90%

.. image:: cap_array2_layout.png
   :width: 90%

The pictures are generated by ``layout/caps.py`` from the GDS it writes.
``signoff run signoff/caps.toml`` runs the kit's DRC (zero errors), LVS
against the netlists (match) and a capacitance-only extraction, and
``benches/cap_ac.sp`` measures each array's differential capacitance at codes
0, 32 and 63 at tt, slow and fast. Each is held to the schematic's value at tt
within the kit's 10% cmim tolerance, with 1 pF more on the upper bound for
each unit's plate fringe and the wiring, which the extraction adds and no
corner scales (0.4 to 0.8 pF at tt). The channel configuration names both
arrays' layouts, so every channel bench simulates their extraction.

Code lines and level shifters
-----------------------------

The code comes from the chip's 1.2 V logic, so each bit passes through a
level shifter of the project's own, ``level_up``, of sg13_hv devices only. Its
input inverter runs on vddd, and two 4 um / 1 um pull-downs, each in series
with a 2 um / 1 um device on the buffered enable, flip a latch of two
cross-coupled inverters on vdd whose pull-ups are 0.3 um / 10 um. The input
devices win by about sixteen to one at 1.08 V, ss, 0 C, so the latch still
flips with vddd down to 0.80 V at 3.0 and 3.6 V. The latch draws no current
in either state; a cell leaks at most 4.8 pA at fast and 70 C
(``signoff run signoff/level_up.toml``, extracted).

While en is low a 0.3 um / 2 um device on enb forces the latch to the default
code, o low for bits 0 to 4 and o high for bit 5, and the input path is off.
Once en rises with vddd absent, both input pull-downs stay off and the latch
keeps that state, so a channel enabled without its logic supply runs at
code 32. The kit's own level shifter would leak on vddd through its
short-channel input inverter and, with vddd absent, keep whatever state the
vdd ramp left.

``enable`` gained a third inverter for this. Its first inverter keeps the
long channels that set the threshold and hold the crowbar current of a slow
en edge; the second drives enbuf and the third enb, both 1 um long, since each
line now reaches the bias and six level shifters. With enb taken from the
first inverter's long devices, the level shifters' resets and the bias
start-up fought through the operating point at ss_bcs (doc/failures.rst).

``layout/level_up.py`` draws the cell (34.0 x 26.6 um) as two mirrored halves
about the input inverter, and ``layout/enable.py`` the three inverters in a
row (20.0 x 29.9 um).

Trim search and code steps
--------------------------

The trim bench (``tools/trim.py``, a command bench of the channel
configuration) runs the channel's AC as channel_ac does, with the ADC's load,
through the netlist of its corner. It tries codes 0 and 63, halves the bracket
down to two neighbouring codes and keeps the one whose cutoff lies nearer
300 Hz, eight AC runs in all. It then sweeps every code in one ngspice run for
the largest step between neighbouring codes and the cutoff-against-code plot,
and checks the default state: a transient with vddd and every code pin at
0 V from the enable edge, the code decoded from the level shifters' lines,
and the AC from an operating point that starts at the transient's last point.
Every AC run starts from the default code's operating point with the code
pins, the level shifters' inner nodes and their lines set to the code's own
levels, so that only that first operating point needs gmin stepping.

bias_start, which simulates two whole channels with their banks and level
shifters at a 1 us step, runs 1 ms rather than 3 ms, since every start-up
ends within 0.2 ms. ``make long-runs`` runs it over 3 ms at tt, slow, fast and
ss_bcs; the 3 ms runs of signoff run signoff/channel.toml before the change
and the 1 ms runs of the clean-clone sign-off of c910a79 agree in every
start-up time and final current at every corner and at 0 and 70 C to the
four digits printed (for example 154.58 us to 82.62 nA at slow, 167.64 us to
129.52 nA at ss_bcs and 70 C), and ``make long-runs`` at tt gave the same
136.72 and 149.36 us to 90.51 and 114.91 nA at 0 and 70 C as the 1 ms run. That cut the channel's sign-off by about 18
CPU-minutes.

``benches/code_step.sp`` holds a 0.4 V differential input and steps the code
32 to 0 to 63 to 32 with 1 us edges through 1 kohm, 15 ms apart, after the
channel has woken. The step to code 63 settles slowest, because the units
that switch on take their charge from the nodes. Its maximum time step is
50 us: at 5 us the slowest settling reads 1.2% shorter.

Layout of cmfb and enable
-------------------------

``layout/cmfb.py`` and ``layout/enable.py`` draw the two leaf blocks with the
kit's PCells into ``build/layout/`` (``make layout``). Each reads its sizes,
units and chains from its netlist in ``cells/`` through ``read_netlist`` of
``layout/draw.py``, which stops on a line it cannot read, and each wires with
a written-out place for every net: Metal1 stubs from the terminals to one
Metal2 track a net, with no router.

In cmfb each 33 Mohm sense resistor is eight serpentine units in series and
each degeneration resistor two, written in the netlist as the PCell draws
them (16 segments of 78.97 um and of 83.74 um, 15 bends); at tt the chains
give 32.999 and 8.744 Mohm against 32.998 and 8.743 Mohm for the one-piece
resistors they replace. Each half of the error pair is two units of 2 um in
parallel. The rows, from the bottom:

- a p+ tie strip, and on it the load-gate diode and the matching diode, each
  a row of 12 separate units with a dummy at each end on vss, mirrored about
  the middle, and the three power-down switches;
- the tail, 7 separate units in one n-well with a dummy and a tap at each
  end, and the error pair a b b a between two dummies, in three wells (the
  dummy and a1 on sa, b1 and b2 on sb, a2 and the dummy on sa), its own
  mirror image; the two bypass cmims stand at the ends of this band;
- one row of rhigh serpentines: the units of xrsp and xrsn in turn, xrsp from
  outp at the left end and xrsn from outn at the right, with xrda xrdb xrdb
  xrda in the middle, so the row is its own mirror image with plus and minus
  exchanged; a p+ tie strip above it closes the ring with the two strips up
  the sides.

The switches of outp and outn, the cmims and the Metal3 lines of outp and outn
mirror each other at the two edges; the hops of xrsp and xrsn run on
neighbouring Metal2 tracks. enable is its two inverters side by side, nmos on
a p+ tie strip and pmos under an n+ tie strip, each output a straight Metal1
line and enb one Metal2 track.

.. list-table:: Drawn leaf blocks (``make layout``, signoff run signoff/cmfb.toml and signoff/enable.toml)
   :header-rows: 1

   * - cell
     - size
     - area
     - extracted wiring capacitance
   * - cmfb
     - 252.5 x 128.5 um
     - 32431 um2
     - 238 fF on its nets (sense 40 fF, outp 16 fF, outn 15 fF), and 1.70 pF
       more on the 20 serpentine bodies, which float
   * - enable
     - 12.5 x 29.9 um
     - 375 um2
     - 11 fF

.. image:: cmfb_layout.png
   :width: 90%

.. image:: enable_layout.png
   :width: 12%

Both configurations run the kit's DRC (zero errors), LVS (match) and a
capacitance-only extraction, with the channel's corners. cmfb_dc holds outp and
outn together through 10 kohm a side and sweeps their common mode about vcm;
where the matching diode's voltage equals the load-gate diode's the pair's
currents are equal, and that common mode less vcm is the offset: under
0.01 mV at tt, slow and fast, held to 5 mV, a tenth of the 50 mV that the
channel's final-common-mode rows allow. 30 mismatch samples of the same bench
at tt, outside sign-off, spread from -4.3 to +4.2 mV (sigma 2.3 mV), more than
the pair's own 1 mV; the rest has not been traced to its devices. The bench
keeps 1000 Tohm from each node to ground rather than the 1 Tohm of the
channel benches, since 1 Tohm on each inner node of the two sense chains pulls
the sense node 0.3 to 0.9 mV below the outputs, the whole figure. enable_dc sweeps en through the supply: enbuf
crosses vdd/2 at 0.482 to 0.486 of vdd at 3.0 and 3.6 V at every corner, held
to 0.3 to 0.7.

Spreading each sense resistor's body capacitance along its chain of units,
where the one-piece model put half at each end, costs loop 1 about
0.4 degrees of margin at tt. The 1 Tohm that the channel benches hang on
every node also loads the inner nodes of the sense chains and takes 0.4 and
1.3 dB from the two loops' gain at 0.1 Hz; with 1000 Tohm both netlists give
the same gain and operating point (cmfb_loop, tt, a copy of the bench).

Layout of bias and clamp
------------------------

``layout/bias.py`` draws the bias from ``cells/bias.spice``. The one-to-eight
pair of the beta multiplier is one row with xm1 in its own well in the
middle and a dummy at each end; the three NMOS mirror stacks (the vbn diode,
the copy into pg and the copy into the vbp replica) are one row of separate
units with dummies, each dummy with its own gate contact on vss; the vbp
replica stack, the gating switches and the start-up PMOS share one well, and
the start-up group sits apart from the matched rows. The core resistor is two
rppd serpentines of 31 bends and 32.64 um segments, which the kit's model
counts as 1067.02 um each, beside the top row.

``layout/clamp.py`` places the kit's ESD cells, diodevdd_2kv and
diodevss_2kv, for outp on the left and their mirror for outn on the right.
Magic extracts no ESD device, so ``layout/extract_clamp.py`` (run by ``make
layout``) writes the clamp's extraction itself from the drawn GDS: the
devices from the kit's KLayout LVS deck and the wiring capacitance from
Magic, 104 fF in all. It stops on a line it cannot read, a device count other
than four or a device on an unlabelled net, and the channel configuration
names it as the clamp's extracted netlist.

.. list-table:: Drawn bias and clamp (signoff run signoff/bias.toml and signoff/clamp.toml)
   :header-rows: 1

   * - cell
     - size
     - area
     - extracted wiring capacitance
   * - bias
     - 146.3 x 86.3 um
     - 12632 um2
     - 599 fF
   * - clamp
     - 49.4 x 42.9 um
     - 2117 um2
     - 104 fF

.. image:: bias_layout.png
   :width: 60%

.. image:: clamp_layout.png
   :width: 30%

bias_dc holds the bias alone with its enable from power-down to its working
state and prints the final current of its tail copy, 99.79, 82.62 and
127.40 nA at tt, slow and fast (bias_final_current, 50 to 150 nA), the same
on the schematic and the extraction. clamp_dc forces 100 nA into an output
with vadc at vdd and prints the forward drop.

Behavioural model
-----------------

``model/ota.va`` describes one OTA cell by the equations its first lines
state. The differential output current is

.. math::

   i_d = (1 + c_1 \Delta v_{ic} + c_2 \Delta v_{ic}^2)\, I_{sat}\,
         \frac{u}{(1 + |u|^m)^{1/m}}, \qquad
   u = \frac{a_1 v_d + a_3 v_d^3 + a_5 v_d^5}{I_{sat}}

half of it into each output, where the knee sharpness m sets how abruptly
the tail current runs out and the factor in the shift of the input common
mode from 1.5 V scales the whole curve. Each side's half is scaled again by
1 + c_o1 dv + c_o2 dv^2, where dv is that output less 1.5 V. Each output has an
output conductance, the common-mode output current is linear in vcmfb about
the level where it is zero, and the inputs and outputs have their
capacitance to vss. The model holds v_d at the 0.8 V edge of the fitted
range.

``model/fit.py`` fits it at each corner to block runs of the extracted ota
and ota_in, made in the same run with the corner's bias and enable cells:
vcmfb is swept with the inputs and outputs at vcm to find the level where the
common-mode current is zero and its slope there; at that level the
differential input is swept over 0.8 V either way at input common modes of
1.3, 1.5 and 1.7 V with the outputs held at vcm, and with the outputs held at
1.25, 1.5 and 1.75 V, the levels of ota_dc; the differential output is swept
0.8 V either way, 0.4 V a side, which is OTA 2's whole swing, for the output
conductance; and an AC run at 1 kHz gives the input and output capacitance
and the small-signal gm, the differential output current over the input. The
curve at 1.5 V is fitted by SciPy's least_squares from nine starts, with rows
that keep the polynomial rising over the range. The other curves give c1, c2,
c_o1 and c_o2 as the factors that best scale the fitted curve onto them.

The fit stops the bench where no start converges, where a current residual
passes 0.5% of the peak current on any of the six curves, where the output
current leaves a straight line by more than 0.5% of the peak current over the
output sweep, where a1 misses the small-signal gm by more than 1%, or where
the fitted current falls anywhere in the range. The small-signal gm comes from
a run of its own, so the last check can fail; a fit of the sweep held to the
sweep's own slope could not. The healthy cells fit within 0.005% of their
peak current at every corner, and ota_in with its rhigh sections left out
(the planted fault) within 0.3%. A tanh of an odd polynomial, the first form
tried, could not follow that faulty cell (doc/failures.rst). What the output
level and the input common mode do to the shape of the curve, rather than
its scale, is bounded by the residual and left out of the model, and the
transistors' THD is judged at every corner beside the model's (thd and
thd_corners).

``model/channel.py`` builds the modelled channel from ``cells/channel.spice``
with its four OTAs on the model, keeping the cmfb cells with their rhigh
sense resistors and bypass cmims, both arrays, and the bias, enable and clamp
cells, and runs it with the sources, nodesets and ADC load of
``benches/channel_ac.sp``: a DC sweep for the gain, an AC run for the cutoff
and a 50 Hz transient of 1 Vpp for the THD over its last ten periods. The
model bench of ``signoff/channel.toml`` runs the fit, the modelled channel
and the transistor channel's AC at each corner.

.. list-table:: Model bench (signoff run signoff/channel.toml, every block extracted)
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - ss_bcs
   * - ota gm at zero, a1 / small-signal gm (nS)
     - 161.83 / 161.83
     - 128.24 / 128.24
     - 215.24 / 215.24
     - 194.57 / 194.57
   * - ota_in gm at zero, a1 / small-signal gm (nS)
     - 199.27 / 199.27
     - 158.13 / 158.13
     - 264.44 / 264.43
     - 239.18 / 239.18
   * - knee sharpness m, ota / ota_in
     - 4.12 / 4.13
     - 4.11 / 4.12
     - 8.00 / 4.16
     - 4.11 / 9.97
   * - largest current residual, ota / ota_in (%)
     - 0.0012 / 0.0016
     - 0.0008 / 0.0011
     - 0.0015 / 0.0019
     - 0.0023 / 0.0035
   * - output conductance, ota / ota_in (nS)
     - 0.164 / 0.188
     - 0.135 / 0.153
     - 0.223 / 0.257
     - 0.175 / 0.199
   * - output current off a straight line over 0.4 V a side, ota / ota_in (%)
     - 0.0027 / 0.0026
     - 0.0021 / 0.0020
     - 0.0074 / 0.0066
     - 0.0019 / 0.0019
   * - input / output capacitance, ota (fF)
     - 117 / 61
     - 115 / 61
     - 120 / 61
     - 115 / 61
   * - modelled channel DC gain, ADC load (dB)
     - -0.361
     - -0.362
     - -0.476
     - -0.384
   * - modelled cutoff, code 32 (Hz)
     - 290.97
     - 211.42
     - 425.37
     - 385.99
   * - transistor cutoff, code 32 (Hz)
     - 290.50
     - 211.10
     - 424.63
     - 385.30
   * - cutoff_error_pct (%), at most 5
     - 0.161
     - 0.150
     - 0.174
     - 0.177
   * - cutoff error at code 0 / 63 (%), at most 5
     - 0.318 / 0.116
     - 0.297 / 0.109
     - 0.348 / 0.114
     - 0.346 / 0.118
   * - thd_dbc of the model (dBc), at most -36
     - -55.70
     - -55.95
     - -55.29
     - -54.97

The transistor channel gives -55.39, -55.48, -55.47 and -55.03 dBc at tt,
slow, fast and ss_bcs (channel_thd, rows thd and thd_corners of the same
run), within 0.5 dB of the model. The modelled channel keeps the banks, their
switches and the level shifters, so it runs every code.

Corners and crossings
---------------------

Sign-off judges tt, slow (ss, wcs passives, 3.0 V, 0 C) and fast (ff, bcs
passives, 3.6 V, 70 C). ``make crossings`` runs each block's shortest bench
once at the slow corner and at the crossings the specification's ranges
allow, from ``crossings/channel.toml``, which outside sign-off adds the other
crossings to the channel configuration; ss_bcs is itself a sign-off corner,
where every row is judged:

- fast_3v0: ff, bcs passives, 70 C, 3.0 V;
- ff_wcs: ff transistors with wcs passives, 70 C, 3.6 V;
- ss_bcs: ss transistors with bcs passives, 0 C, 3.0 V (sign-off corner);
- tt_wcs_cold: tt transistors with wcs passives, 0 C, 3.0 V;
- ff_bcs_cold: ff transistors with bcs passives, 0 C, 3.6 V.

The trim search runs there too, and level_up from ``crossings/level_up.toml``,
which adds the same crossings to its own configuration. The table between the
markers below is generated by ``tools/crossings.py`` from the figures signoff
sim printed (and, where signoff shortens its line, from the bench's logs); a
row that misses its limit is named in its cell, and a run that gives no
figures is written in as such. Every leaf block is extracted, and every
figure is at code 32 with the ADC's load. Every run gave its figures and no
row missed: the cutoff keeps 1.5% beyond the 4% that cutoff_centred holds at
its floor (211.1 Hz at slow) and 1.8% at its ceiling (424.4 Hz at
fast_3v0), the trim search lands within 0.95% of 300 Hz (ff_wcs), the
largest code step is 2.81% and the lowest linear range is 1.059 V at
ff_bcs_cold.

.. crossings table start

.. list-table::
   :header-rows: 1

   * - bench
     - slow
     - fast_3v0
     - ff_wcs
     - ss_bcs
     - tt_wcs_cold
     - ff_bcs_cold
   * - ota_dc
     - linear_range_v 1.335
     - linear_range_v 1.12
     - linear_range_v 1.275
     - linear_range_v 1.112
     - linear_range_v 1.301
     - linear_range_v 1.059
   * - channel_ac
     - cutoff_hz 211.1, peaking_db 0.0007774, range_low 1.921, range_high 1.462
     - cutoff_hz 424.4, peaking_db 0, range_low 1.915, range_high 1.461
     - cutoff_hz 235, peaking_db 7.861e-06, range_low 1.921, range_high 1.463
     - cutoff_hz 385.3, peaking_db 0, range_low 1.915, range_high 1.461
     - cutoff_hz 214, peaking_db 0.001248, range_low 1.921, range_high 1.463
     - cutoff_hz 396.3, peaking_db 1.571e-06, range_low 1.916, range_high 1.462
   * - cmfb_loop
     - pm1_deg 70.8, pm2_deg 81.57
     - pm1_deg 63.16, pm2_deg 79.45
     - pm1_deg 69.85, pm2_deg 81.4
     - pm1_deg 64.48, pm2_deg 79.69
     - pm1_deg 70.74, pm2_deg 81.56
     - pm1_deg 64.38, pm2_deg 79.66
   * - bias_start
     - start_us 154.6, final_na 82.62 to 82.62
     - start_us 157, final_na 126.8
     - start_us 132.6, final_na 103.3
     - start_us 157.3, final_na 102
     - start_us 147.9, final_na 81.78 to 81.78
     - start_us 125.5, final_na 100.4
   * - channel_wake
     - wake_ms 5.62, final_cm_v 1.477, final_vdiff_v 0.4065
     - wake_ms 2.867, final_cm_v 1.48, final_vdiff_v 0.3913
     - wake_ms 5.053, final_cm_v 1.48, final_vdiff_v 0.4021
     - wake_ms 3.132, final_cm_v 1.481, final_vdiff_v 0.3971
     - wake_ms 5.585, final_cm_v 1.478, final_vdiff_v 0.4076
     - wake_ms 3.078, final_cm_v 1.486, final_vdiff_v 0.3995
   * - trim
     - code 12, trimmed_error_pct 0.468, max_step_pct 2.812, default_code 32
     - code 60, trimmed_error_pct -0.051, max_step_pct 2.798, default_code 32
     - code 17, trimmed_error_pct 0.948, max_step_pct 2.803, default_code 32
     - code 51, trimmed_error_pct 0.155, max_step_pct 2.797, default_code 32
     - code 13, trimmed_error_pct -0.297, max_step_pct 2.802, default_code 32
     - code 54, trimmed_error_pct -0.487, max_step_pct 2.798, default_code 32
   * - level_up
     - rise_delay_ns 80.44, fall_delay_ns 23.82, held_high_frac 1, held_low_frac 7.093e-07
     - rise_delay_ns 76.36, fall_delay_ns 14.32, held_high_frac 1, held_low_frac -4.879e-07
     - rise_delay_ns 68.49, fall_delay_ns 9.438, held_high_frac 1, held_low_frac 6.179e-07
     - rise_delay_ns 71.6, fall_delay_ns 23.01, held_high_frac 1, held_low_frac 1.08e-06
     - rise_delay_ns 73.39, fall_delay_ns 18.07, held_high_frac 1, held_low_frac 5.192e-07
     - rise_delay_ns 49.41, fall_delay_ns 8.156, held_high_frac 1, held_low_frac 1.059e-06

.. crossings table end

Mismatch over 200 samples
-------------------------

The offset row of sign-off takes 30 mismatch samples at tt. ``make mismatch``
runs the same bench, channel_offset, with 200 fixed-seed samples at tt
(signoff sim, every block extracted) and ``tools/mismatch.py`` writes the table
below from the figures of each sample: the output offset referred to the
input, the cutoff and the output common mode. The 95% interval of the sigma
is from the chi-squared distribution with 199 degrees of freedom.

.. mismatch table start

.. list-table::
   :header-rows: 1

   * - figure
     - samples
     - mean
     - sigma
     - sigma, 95% interval
     - lowest
     - highest
   * - offset (mV)
     - 200
     - 0.1992
     - 4.936
     - 4.495 to 5.474
     - -13.19
     - 12.36
   * - cutoff (Hz)
     - 200
     - 283.8
     - 0.6335
     - 0.5769 to 0.7025
     - 282.1
     - 285.5
   * - output common mode (V)
     - 200
     - 1.48
     - 0.00883
     - 0.008041 to 0.009792
     - 1.455
     - 1.5
   * - offset at code 0 (mV)
     - 30
     - 1.396
     - 3.46
     - 2.756 to 4.654
     - -6.284
     - 11.13
   * - offset at code 63 (mV)
     - 30
     - 1.396
     - 3.461
     - 2.756 to 4.654
     - -6.284
     - 11.13

.. mismatch table end

Over the 200 samples the offset sigma is 4.94 mV, with its 95% interval of
4.50 to 5.47 mV under the 10 mV row and inside the plan's budget of about
6 mV, and the largest offset of a sample is 13.2 mV. The same run on the
channel before its banks and level shifters gave 5.57 mV (5.07 to 6.18 mV);
the OTAs did not change, and the added devices move the fixed seeds onto
other draws. At codes 0 and 63 the 30 samples give the offset of the 30 of
sign-off at code 32, 3.46 mV, to the microvolt: the banks switch only
capacitance, so no code moves a DC figure. Mismatch moves the cutoff by a
sigma of only 0.63 Hz, since G and C are set by like devices on each side,
and the output common mode by a sigma of 8.8 mV, with every sample between
1.455 and 1.500 V. channel_offset carries no ADC load, so its cutoff sits
near 284 Hz.

Simulation settings
-------------------

Every bench runs with ``method=gear maxord=1``, since from power-down the
higher orders ring on the vcm node. The operating-point benches (ota_dc,
channel_ac, channel_offset, cmfb_loop, stacks) set nodesets at the working
state and 1 Tohm from each node to ground (``rshunt=1e12``, at most 3.6 pA a
node), without which the slow corner at 0 C has no operating point.

The benches that start from power-down (channel_wake, channel_tran,
channel_thd, channel_supply, bias_start, adc_load, overload) start the inner nodes of the PMOS
tail stacks at vdd with ``.ic``, where the junction leakage into their wells
holds them on silicon, and put 100 fF from each node to ground
(``cshunt=1e-13``). Without both, those nodes snap up from ground at the enable
edge and the step control fails. The added capacitance costs cmfb_loop 2.3
degrees of margin at tt, so the small-signal benches run without it.

ota_dc, channel_offset and cmfb_loop set ``reltol=1e-4``, and channel_thd sets
``reltol=3e-4``, since 1e-4 stalls its enable edge at fast and 3e-4 gives the
same distortion at tt and slow.

channel_supply's first operating point, in power-down, converges only through
ngspice's transient operating point, after gmin and source stepping fail; its
figure is the mean from 15 to 20 ms, long after the enable edge at 0.1 ms and
the wake-up of at most 5.2 ms, so the start does not reach it.

channel_pd sets ``gmin=1e-15``, because the default 1 pS across every junction
draws 1.8 nA from the supply at tt, far above the devices' own leakage.

bias_start holds the time step to at most 1 us. With a free step it stopped
with "timestep too small" at ff, bcs, 0 C and 3.6 V, and crawled for tens of
minutes at ss, bcs, 0 C and 3.0 V, while the same cells finish at both with
the step held (doc/failures.rst).

adc_load starts the ADC clock 0.9 ms after the enable edge. With the clock
running from power-down, its first edges held the step control at fast for
minutes within the first 20 us, while from 1 ms on each period costs a few
seconds.
