Channel design
==============

figgmclowpass is a fully differential second-order gm-C low-pass channel on
IHP SG13G2. Four body-degenerated OTAs and two cap_cmim integrators form a
two-integrator biquad with a Butterworth response near 285 Hz. Each integrator
node has its own common-mode feedback, a beta-multiplier bias feeds every tail
and load, and the enable input powers the channel down with every integrator
node grounded. Every device is sg13_hv and every passive is the kit's.

The netlists are in ``cells/``. ``ota.spice`` and ``ota_in.spice`` are typed
out by ``cells/gen_ota.py`` (``make cells``), and every other cell is
hand-written.

Transfer function
-----------------

With G delivering G v_id / 2 into each side, the node equations of the biquad
give

.. math::

   H(s) = \frac{G_1 G_2}{4 C_1 C_2 s^2 + 2 (C_2 G_{Q1} + C_1 G_{L2}) s
          + G_2 G_3 + G_{Q1} G_{L2}}

where C1 and C2 are the differential node capacitances, G_Q1 is OTA Q plus the
CMFB 1 sense resistors and G_L2 is the CMFB 2 sense resistors plus the output
conductances. A sense resistor Rs counts as 1/Rs.

.. list-table:: First-cut values
   :header-rows: 1

   * - quantity
     - value
     - how it is made
   * - C1
     - 42.1 pF
     - six 6.3 pF cmim units floating, 8 pF a side grounded
   * - C2
     - 59.2 pF
     - eight 7.1 pF units floating, 2 pF a side grounded, the ADC's 2 pF a side
   * - Rs
     - 33 Mohm, 1/Rs = 30 nS
     - rhigh, 10190 um at w = 0.5 um
   * - G (ota)
     - 162 nS at tt
     - OTA 2, OTA 3 and OTA Q
   * - G1 (ota_in)
     - 199 nS at tt
     - the same OTA with a shorter degeneration
   * - f0
     - 285 Hz
     - sqrt(G2 G3 + G_Q1 G_L2) / (4 pi sqrt(C1 C2))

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
vcmfb line.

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
     - 2.16 + 0.70 Mohm
     - 1.72 + 0.56 Mohm
   * - n of the hv PMOS
     - 1.525
     - 1.525
   * - gm1 (gm/ID 17.9 at 100 nA)
     - 1.79 uS
     - 1.79 uS
   * - G from the equation
     - 156 nS
     - 191 nS
   * - G measured by ota_dc
     - 162 nS
     - 199 nS

The equation lands 4% under the simulated G, which is within the spread of n
between the single units and the stacks of the tables.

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

.. list-table:: Stacks in the channel (stacks bench by signoff sim, schematic)
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - tail current, ota (nA)
     - 99.6
     - 82.4
     - 127.2
   * - tail current, ota_in (nA)
     - 99.6
     - 82.4
     - 127.2
   * - fixed load current (nA)
     - 79.8
     - 66.0
     - 102.0
   * - trim load current, node 1 (nA)
     - 19.8
     - 16.4
     - 25.2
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
     - 5.80
     - 6.42
     - 4.96
   * - gm/ID of the trim load, node 2 (1/V)
     - 5.82
     - 6.43
     - 4.98
   * - VSG of M1 in ota 2 (V)
     - 0.669
     - 0.744
     - 0.577
   * - VSG of M1 in ota 1 (V)
     - 0.669
     - 0.744
     - 0.577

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
costs 0.2 mV. The channel_offset bench gives 5.72 mV over 30 samples (signoff
run, tt, schematic). Before the start-up device of the bias block became four
units, the same bench drew 4.42 mV. The start-up is off at the operating point,
and the added devices shift the mismatch draw of every device after them, so
the two figures are two draws of one spread, and a sigma from 30 samples is
uncertain by about 13%.

Common-mode feedback
--------------------

Each CMFB senses its node with two 33 Mohm rhigh resistors into a sense node,
each bypassed by 1 pF of cmim to cancel the pole of its own body capacitance. A
PMOS pair of 40 nA, degenerated by 8.7 Mohm a side, compares the sense node
with vcm and drives a diode of one trim stack, whose gate is the node's vcmfb
line. vcmfb carries only the trim fifth of each load, so its line capacitance is
small, and the grounded capacitance of node 1 (8 pF a side) is the dominant
pole of loop 1.

Bias and enable
---------------

A beta multiplier of one PMOS unit against eight, each well on its own source,
sets 80 nA with 2.1 Mohm of rppd (n UT ln 8 across the resistor). An NMOS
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
through their body terminal, so they take no further load.

Simulation settings
-------------------

Every bench runs with ``method=gear maxord=1``, since from power-down the
higher orders ring on the vcm node. The operating-point benches (ota_dc,
channel_ac, channel_offset, cmfb_loop, stacks) set nodesets at the working
state and 1 Tohm from each node to ground (``rshunt=1e12``, at most 3.6 pA a
node), without which the slow corner at 0 C has no operating point.

The benches that start from power-down (channel_wake, channel_tran,
channel_thd, channel_supply, bias_start) start the inner nodes of the PMOS
tail stacks at vdd with ``.ic``, where the junction leakage into their wells
holds them on silicon, and put 100 fF from each node to ground
(``cshunt=1e-13``). Without both, those nodes snap up from ground at the enable
edge and the step control fails. The added capacitance costs cmfb_loop 2.3
degrees of margin at tt, so the small-signal benches run without it.

ota_dc, channel_offset and cmfb_loop set ``reltol=1e-4``, and channel_thd sets
``reltol=3e-4``, since 1e-4 stalls its enable edge at fast and 3e-4 gives the
same distortion at tt and slow.

channel_pd sets ``gmin=1e-15``, because the default 1 pS across every junction
draws 1.8 nA from the supply at tt, far above the devices' own leakage.
