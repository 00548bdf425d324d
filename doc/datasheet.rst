figgmclowpass datasheet
=======================

figgmclowpass is a fully differential second-order low-pass channel for
slow sensors on IHP SG13G2. It band-limits a bridge or electrochemical sensor
ahead of a SAR ADC with a Butterworth response near 290 Hz, draws 1.17 uA
from a 3.0 to 3.6 V supply, and takes a differential input of 1 Vpp at a
common mode of 1.5 V. Its four OTAs are PMOS stages degenerated at their
sources by megohm rhigh and rppd resistors and at their wells by the other
source, so their transconductance stays within 5% of its peak over more than
1 V of differential input. A six-bit code from the chip's 1.2 V logic trims
the cutoff to 300 Hz within 2% at every corner. It powers down to under 1 nA
and wakes to a defined state in under 6 ms.

Every figure below names the run that made it and says whether it comes from
the schematic, from the extracted channel (ext: every leaf block as extracted
from its layout, capacitance only, under the hand-written top level with its
estimated wire loads) or from the Verilog-A model fitted to the extracted
cores.

Block diagram
-------------

::

               +-------+  node 1 (v1p/v1n)       +-------+  node 2 (outp/outn)
   inp/inn --->| OTA 1 |--+---------+----------->| OTA 2 |--+---------+---> clamp ---> ADC
               +-------+  |  C1     |            +-------+  |  C2     |     (to vadc, vss)
               (ota_in)   |  40 pF  +-- OTA Q     (ota)     |  56 pF  |
                          |  CMFB 1 |   (ota)               |  CMFB 2 |
                          +---------+<------ OTA 3 <--------+---------+
                                            (ota)
   bias (beta multiplier, start-up, mirror) ---> vbp, vbn of every OTA and CMFB
   enable (en) ---> bias gating, CMFB gating, node 1 and node 2 grounded in power-down

OTA 1 turns the input into a current on node 1, whose capacitance C1 and the
damping OTA Q make the first integrator. OTA 2 integrates node 1 onto node 2,
and OTA 3 feeds node 2 back onto node 1. Each node has its own common-mode
loop, which senses the node through two 33 Mohm rhigh resistors and trims
the OTAs' loads so that the node sits at vcm.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - inp, inn
     - input
     - differential input, common mode at vcm, 1 Vpp differential full scale
   * - vcm
     - input
     - 1.5 V common-mode reference from the ADC's reference, drawing only
       gate current
   * - vadc
     - input
     - the ADC's supply, 3.0 V up to vdd, to which the output clamp conducts
   * - en
     - input
     - high enables, CMOS levels of vdd; must be low whenever vadc or vcm is
       absent
   * - code0 to code5
     - input
     - cutoff code, CMOS levels of vddd, code5 the most significant bit;
       code 32 is the default and the untrimmed response, and the channel
       runs at code 32 while en is low and whenever vddd is absent
   * - outp, outn
     - output
     - differential output at the vcm common mode, for the ADC's 2 pF a side
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V, 0 V
   * - vddd
     - supply
     - the chip's logic supply, 1.08 to 1.32 V, for the code inputs only

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply
     - 3.0 to 3.6 V
   * - logic supply
     - 1.08 to 1.32 V, or absent
   * - temperature
     - 0 to 70 C
   * - input common mode
     - 1.5 V; cutoff, THD and wake-up hold at 1.3 and 1.7 V (Input
       common mode)
   * - sensor source resistance
     - 10 kohm a side, as in every bench
   * - load
     - the ADC's sampling capacitors, 2 pF a side, switched at up to 4 kS/s

The corners are tt (typical, 3.3 V, 27 C, vddd 1.2 V), slow (ss transistors,
wcs passives, 3.0 V, 0 C, vddd 1.08 V) and fast (ff transistors, bcs
passives, 3.6 V, 70 C, vddd 1.32 V). Sign-off also judges ss_bcs (ss
transistors, bcs passives, 3.0 V, 0 C, vddd 1.08 V). Every figure is at
code 32 unless it names another code.

Characteristics
---------------

.. list-table:: Every row at tt, slow and fast (signoff run signoff/channel.toml; ext = every block extracted)
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
     - from
     - bench
   * - OTA linear range (V)
     - at least 0.8 (1.0 stretch)
     - 1.238
     - 1.335
     - 1.124
     - ext
     - ota_dc
   * - cutoff, code 32, ADC load (Hz)
     - 200 to 450 (208 to 432 centred)
     - 290.5
     - 211.1
     - 424.6
     - ext
     - channel_ac
   * - peaking (dB)
     - at most 1
     - 0.0000
     - 0.0008
     - 0.0000
     - ext
     - channel_ac
   * - passband gain at 50 Hz (dB)
     - -1 to 1 at tt
     - 0.024
     - 
     - 
     - ext
     - channel_tran
   * - alias rejection at 4 kHz (dB)
     - at least 30
     - 47.0
     - 52.6
     - 40.2
     - ext
     - channel_tran
   * - THD, 1 Vpp at 50 Hz (dBc)
     - at most -36
     - -55.39
     - -55.48
     - -55.47
     - ext
     - channel_thd
   * - THD, 1 Vpp at 50 Hz, model (dBc)
     - at most -36
     - -55.70
     - -55.95
     - -55.29
     - model
     - model
   * - model cutoff against the transistors' (%)
     - at most 5
     - 0.161
     - 0.150
     - 0.174
     - model and ext
     - model
   * - offset sigma, 30 samples (mV)
     - at most 10
     - 3.46
     - 
     - 
     - ext
     - channel_offset
   * - supply current, vdd and vddd (uA)
     - at most 2 at tt
     - 1.170
     - 
     - 
     - ext
     - channel_supply
   * - power-down current, vdd and vddd (nA)
     - at most 20 at fast
     - 
     - 
     - 0.148
     - ext
     - channel_pd
   * - wake-up (ms)
     - at most 10
     - 4.12
     - 5.62
     - 2.84
     - ext
     - channel_wake
   * - output common mode after wake-up (V)
     - 1.45 to 1.55
     - 1.480
     - 1.477
     - 1.483
     - ext
     - channel_wake
   * - differential output after wake-up, 0.4 V in (V)
     - 0.36 to 0.44
     - 0.402
     - 0.407
     - 0.391
     - ext
     - channel_wake
   * - common-mode loop 1 phase margin (deg)
     - at least 45
     - 67.8
     - 70.8
     - 63.2
     - ext
     - cmfb_loop
   * - common-mode loop 2 phase margin (deg)
     - at least 45
     - 80.7
     - 81.6
     - 79.5
     - ext
     - cmfb_loop
   * - bias start-up (us)
     - at most 1000
     - 142.0
     - 154.6
     - 137.5
     - ext
     - bias_start
   * - bias current after start-up (nA)
     - 50 to 150
     - 99.8
     - 82.6
     - 127.4
     - ext
     - bias_start
   * - bias start-up at 0 / 70 C (us)
     - at most 1000
     - 136.7 / 149.4
     - 154.6 / 168.0
     - 125.5 / 137.5
     - ext
     - bias_start
   * - bias current at 0 / 70 C (nA)
     - 50 to 150
     - 90.5 / 114.9
     - 82.6 / 104.9
     - 100.4 / 127.4
     - ext
     - bias_start
   * - gain into the switched ADC load (dB)
     - -1 to 1
     - -0.406
     - -0.471
     - -0.482
     - ext
     - adc_load
   * - output common mode, switched load (V)
     - 1.45 to 1.55
     - 1.483
     - 1.482
     - 1.485
     - ext
     - adc_load
   * - overload recovery (ms)
     - at most 10
     - 6.23
     - 8.71
     - 4.12
     - ext
     - overload
   * - output common mode after overload (V)
     - 1.45 to 1.55
     - 1.480
     - 1.477
     - 1.483
     - ext
     - overload
   * - output above vadc, vadc and vcm lost (V)
     - at most 0.7
     - 0.584
     - 0.641
     - 0.497
     - ext
     - clamp
   * - current into vadc, vadc and vcm lost (uA)
     - at most 0.3
     - 0.055
     - 0.055
     - 0.062
     - ext
     - clamp
   * - recovery after vadc and vcm return (ms)
     - at most 10
     - 3.02
     - 4.23
     - 2.15
     - ext
     - clamp
   * - output common mode after their return (V)
     - 1.45 to 1.55
     - 1.480
     - 1.477
     - 1.483
     - ext
     - clamp

Rows with one corner are specified at that corner only; the THD at slow and
fast is a row of the project's (thd_corners) beside the specification's at tt.
Every row also holds at ss_bcs, the fourth sign-off corner: 1.112 V of linear
range, 385.3 Hz, alias rejection 42.0 dB, THD -55.03 dBc on the transistors
and -54.97 dBc from the model with 0.177% of cutoff error, wake-up 3.13 ms,
phase margins 64.5 and 79.7 degrees, bias start-up 157.3 us to 102.0 nA,
ADC-load gain -0.385 dB, overload recovery 4.58 ms, and the outputs 0.631 V
above vadc with 0.038 uA into it and a recovery of 2.16 ms when vadc and vcm
are lost. The offset figure is judged on the extracted channel; on the
schematic the same 30 samples give 4.43 mV (signoff sim with ``--schematic``).
Over 200 samples of the extracted channel the sigma is given in
doc/design.rst (``make mismatch``).

The clamp rows judge the time from 0.2 ms after vadc reaches 0 V to its
return. The charge of the output nodes leaves through the clamp while vadc
falls, 1.0 to 1.45 uA at its peak for the 50 us fall of the bench, and over
the whole time at 0 V the outputs would reach 0.724 V above vadc at slow
(doc/design.rst).

Frequency response
------------------

.. image:: response.png
   :width: 80%

The differential response at tt, slow and fast at the default code 32, drawn
by ``doc/plot.py`` from the channel_ac records of signoff run
signoff/channel.toml (extracted), with the ADC's 2 pF and its switched load
of 125 Mohm to vcm a side. The cutoff moves with the rhigh sheet resistance
and the cmim capacitance, 211.1 Hz at slow and 424.6 Hz at fast, with no
peaking at any corner. The modelled channel's response lies within 0.2% of
it in cutoff.

Cutoff code
-----------

.. image:: code.png
   :width: 80%

The six code pins switch binary banks of cmim units in both integrators, in
the ratio of the two nodes' fixed capacitance, so the response keeps its
shape and gain at every code. Code 32 is the default: the channel powers up
and runs at code 32 while en is low, and keeps it when en rises with vddd
absent. The cutoff falls as the code rises, drawn above against the code at
tt, slow and fast from the trim bench's sweep of every code (signoff run
signoff/channel.toml, extracted).

.. list-table:: The code at every corner (signoff run signoff/channel.toml, extracted)
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
     - ss_bcs
   * - cutoff at code 0 over code 32
     - at least 1.45
     - 1.918
     - 1.921
     - 1.915
     - 1.915
   * - cutoff at code 32 over code 63
     - at least 1.45
     - 1.462
     - 1.463
     - 1.461
     - 1.461
   * - largest step between neighbouring codes (%)
     - at most 3
     - 2.800
     - 2.812
     - 2.797
     - 2.797
   * - peaking at code 0 / 63 (dB)
     - at most 0.1
     - 0.000 / 0.000
     - 0.000 / 0.001
     - 0.000 / 0.000
     - 0.000 / 0.000
   * - gain at code 0 / 63 less that at code 32 (dB)
     - -0.1 to 0.1
     - 0.000 / 0.000
     - 0.000 / 0.000
     - 0.000 / 0.000
     - 0.000 / 0.000
   * - common-mode loop 1 / 2 phase margin at code 0 and 63 (deg)
     - at least 45
     - 67.8 / 80.7
     - 70.8 / 81.6
     - 63.2 / 79.5
     - 64.5 / 79.7
   * - model cutoff against the transistors' at code 0 / 63 (%)
     - at most 5
     - 0.318 / 0.116
     - 0.297 / 0.109
     - 0.348 / 0.114
     - 0.346 / 0.118
   * - code found by the trim search
     -
     - 30
     - 12
     - 60
     - 51
   * - trimmed cutoff against 300 Hz (%)
     - -2 to 2
     - -0.244
     - +0.468
     - -0.009
     - +0.155
   * - code latched with vddd absent
     - 32
     - 32
     - 32
     - 32
     - 32
   * - its cutoff against code 32 driven (%)
     - -0.5 to 0.5
     - 0.0000
     - 0.0001
     - 0.0000
     - 0.0000
   * - settling after a code step, slowest of three (ms)
     - at most 10
     - 5.33
     - 7.32
     - 3.63
     - 4.03
   * - output common mode during the code steps (V)
     - 1.45 to 1.55
     - 1.480 to 1.489
     - 1.479 to 1.489
     - 1.482 to 1.489
     - 1.481 to 1.492

The common-mode loops see only the grounded capacitance of each node, which
no code changes, so their margins are the same at every code. The largest
step is the one from code 0 to code 1, where the fixed capacitance is least.
code_step holds a 0.4 V differential input and steps the code 32 to 0 to 63
to 32 during a run, 15 ms apart; the step into code 63 settles slowest, as
the units switched on take their charge from the nodes.

A chip is trimmed by the bisection of the trim bench (``tools/trim.py``):
codes 0 and 63 first, then the bracket halved down to two neighbouring codes,
of which the one nearer 300 Hz is kept.

.. list-table:: Code pin timing
   :header-rows: 1

   * - quantity
     - value
   * - level shifter delay, code pin to bank line
     - 62 to 80 ns rising, 9 to 24 ns falling (signoff run
       signoff/level_up.toml, extracted, tt, slow and fast)
   * - settling of the output after a code change
     - at most 7.32 ms at slow (code_step)
   * - default code
     - 32, while en is low and whenever vddd is absent

OTA transconductance
--------------------

.. image:: gm.png
   :width: 80%

gm against differential input of ota and ota_in with their outputs held at
1.5 V, drawn from the ota_dc records of the same run (extracted). ota_in is
ota with a shorter degeneration and 15% more current, so G1 is 1.22 times G
and the passband gain is near 0 dB.

Linearity
---------

.. image:: thd.png
   :width: 80%

THD of the differential output against the input amplitude and against the
input common mode, and the harmonics of a long run at 1 Vpp, from the model
(``make linearity``: the model_linearity bench of ``records/channel.toml``
at each corner, refitted there to the extracted OTAs). This picture and its figures are from the channel before its banks and
level shifters, and were not drawn again. gm/gm0 is the
describing-function gm of ota_in at the amplitude it sees, against its
small-signal gm. The tables are written by ``tools/linearity.py``. They were
made before the OTA wiring was mirrored and the other blocks were drawn. A
later ``make linearity`` on the present cells gave the amplitude and
common-mode sweeps within 0.2 dB of them at every corner, and then stopped
at the 20-minute limit of its 50-period spectrum on a machine loaded with
other runs, so the tables were not rewritten from it.

.. linearity table start

.. list-table::
   :header-rows: 1

   * - input (Vpp)
     - THD (dBc) tt
     - gm/gm0 tt
     - THD (dBc) slow
     - gm/gm0 slow
     - THD (dBc) fast
     - gm/gm0 fast
   * - 0.1
     - -96.6
     - 0.9999
     - -96.3
     - 0.9999
     - -97.0
     - 0.9999
   * - 0.2
     - -84.5
     - 0.9997
     - -84.3
     - 0.9998
     - -84.8
     - 0.9997
   * - 0.4
     - -72.4
     - 0.9989
     - -72.1
     - 0.9990
     - -72.6
     - 0.9986
   * - 0.6
     - -65.2
     - 0.9975
     - -65.0
     - 0.9978
     - -65.4
     - 0.9969
   * - 0.8
     - -60.0
     - 0.9954
     - -59.8
     - 0.9961
     - -60.1
     - 0.9943
   * - 1
     - -55.8
     - 0.9927
     - -55.7
     - 0.9938
     - -55.9
     - 0.9910
   * - 1.2
     - -52.3
     - 0.9893
     - -52.2
     - 0.9909
     - -52.3
     - 0.9867
   * - 1.4
     - -49.2
     - 0.9850
     - -49.2
     - 0.9873
     - -49.1
     - 0.9813

.. list-table::
   :header-rows: 1

   * - input common mode (V)
     - THD (dBc) tt
     - gain (dB) tt
     - THD (dBc) slow
     - gain (dB) slow
     - THD (dBc) fast
     - gain (dB) fast
   * - 1.30
     - -55.8
     - 0.020
     - -55.7
     - 0.124
     - -55.9
     - -0.209
   * - 1.40
     - -55.8
     - 0.020
     - -55.7
     - 0.124
     - -55.9
     - -0.208
   * - 1.50
     - -55.8
     - 0.020
     - -55.7
     - 0.125
     - -55.9
     - -0.208
   * - 1.60
     - -55.8
     - 0.021
     - -55.7
     - 0.125
     - -55.9
     - -0.207
   * - 1.70
     - -55.8
     - 0.021
     - -55.7
     - 0.125
     - -55.9
     - -0.207

.. list-table::
   :header-rows: 1

   * - harmonic
     - frequency (Hz)
     - level tt (dBc)
     - level slow (dBc)
     - level fast (dBc)
   * - 2
     - 100
     - -169.6
     - -165.5
     - -164.4
   * - 3
     - 150
     - -55.8
     - -55.7
     - -55.9
   * - 4
     - 200
     - -176.8
     - -176.3
     - -181.2
   * - 5
     - 250
     - -89.5
     - -93.2
     - -87.5
   * - 6
     - 300
     - -185.8
     - -190.1
     - -183.6
   * - 7
     - 350
     - -129.5
     - -136.2
     - -122.8
   * - 8
     - 400
     - -186.6
     - -194.0
     - -183.1
   * - 9
     - 450
     - -145.5
     - -159.0
     - -140.2

.. linearity table end

THD rises by about 12 dB for each doubling of the amplitude, as a third
harmonic does, from -97 dBc at 0.1 Vpp to -49 dBc at 1.4 Vpp, and the
corners differ by less than 0.5 dB. At 1 Vpp the model gives -55.83 dBc at
tt where the transistor channel gives -55.8 dBc (channel_thd). The model
makes no even harmonic, since it carries no mismatch, so the even orders in
the spectrum are the numerical floor of the run. Over 0.2 V of input common
mode either way the model's THD and gain stay put, since the block runs of
the fit scale ota_in's current by less than 0.01% over that span; the
transistor figures at a shifted common mode are under Input common mode.

Input common mode
-----------------

The sensor's common mode, vicm, is a parameter of channel_ac, channel_thd and
channel_wake apart from vcm. ``make common-mode`` runs the three on the
extracted channel at 1.3 and 1.7 V at slow and fast (``tools/common_mode.py``
writes the table, with every row's verdict that is not met).

.. common mode table start

.. list-table::
   :header-rows: 1

   * - bench
     - slow, 1.3 V
     - slow, 1.7 V
     - fast, 1.3 V
     - fast, 1.7 V
   * - channel_ac
     - cutoff_hz 211.1, peaking_db 0.0007655
     - cutoff_hz 211.1, peaking_db 0.000784
     - cutoff_hz 424.6, peaking_db 0
     - cutoff_hz 424.6, peaking_db 0
   * - channel_thd
     - thd_dbc -55.48
     - thd_dbc -55.48
     - thd_dbc -55.41
     - thd_dbc -55.47
   * - channel_wake
     - wake_ms 5.619, final_cm_v 1.477, final_vdiff_v 0.4065
     - wake_ms 5.619, final_cm_v 1.477, final_vdiff_v 0.4066
     - wake_ms 2.841, final_cm_v 1.483, final_vdiff_v 0.3913
     - wake_ms 2.841, final_cm_v 1.483, final_vdiff_v 0.3914

.. common mode table end

With the input common mode at 1.3 or 1.7 V the cutoff moves by under 0.1 Hz,
the THD by under 0.1 dB and the wake-up by under 0.03 ms from their values
at 1.5 V, and every row holds. Other figures were not run at a shifted
common mode.

Cutoff after trimming
---------------------

A channel is trimmed once, at its test temperature, and keeps the drift of
its cutoff over temperature and supply. The trim bench finds the code that
puts the cutoff nearest 300 Hz at 27 C and 3.3 V for each process and
passive corner, and channel_ac then runs with that code over 0 to 70 C and
3.0 to 3.6 V (``make drift``, whose ``tools/drift.py`` writes the table).
Each entry gives the cutoff and its error against 300 Hz.

.. drift table start

.. list-table:: Cutoff with the code trimmed at 27 C and 3.3 V, and its error against 300 Hz (extracted)
   :header-rows: 1

   * - corner
     - temperature
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - tt, code 30
     - 0 C
     - 290.2 Hz (-3.3%)
     - 290.3 Hz (-3.2%)
     - 290.3 Hz (-3.2%)
   * - tt, code 30
     - 27 C
     - 299.2 Hz (-0.3%)
     - 299.2 Hz (-0.3%)
     - 299.3 Hz (-0.2%)
   * - tt, code 30
     - 70 C
     - 313.1 Hz (+4.4%)
     - 313.1 Hz (+4.4%)
     - 313.2 Hz (+4.4%)
   * - ss_wcs, code 14
     - 0 C
     - 289.0 Hz (-3.7%)
     - 289.0 Hz (-3.7%)
     - 289.1 Hz (-3.6%)
   * - ss_wcs, code 14
     - 27 C
     - 298.3 Hz (-0.6%)
     - 298.3 Hz (-0.6%)
     - 298.4 Hz (-0.5%)
   * - ss_wcs, code 14
     - 70 C
     - 313.1 Hz (+4.4%)
     - 313.1 Hz (+4.4%)
     - 313.2 Hz (+4.4%)
   * - ff_bcs, code 56
     - 0 C
     - 291.9 Hz (-2.7%)
     - 292.0 Hz (-2.7%)
     - 292.1 Hz (-2.6%)
   * - ff_bcs, code 56
     - 27 C
     - 300.3 Hz (+0.1%)
     - 300.3 Hz (+0.1%)
     - 300.4 Hz (+0.1%)
   * - ff_bcs, code 56
     - 70 C
     - 312.9 Hz (+4.3%)
     - 313.0 Hz (+4.3%)
     - 313.0 Hz (+4.3%)

.. drift table end

The codes found put the cutoff within 0.6% of 300 Hz at 27 C and 3.3 V at
the three corners, against a step of at most 2.81% between neighbouring
codes. Over 0 to 70 C the trimmed cutoff then moves from 2.6 to 3.7% below
300 Hz to 4.3 to 4.4% above it, since the rhigh degeneration raises the
OTAs' gm with temperature, while the supply moves it by under 0.2 Hz. The
table is from the extracted channel (``make drift``).

Noise
-----

.. image:: noise.png
   :width: 80%

The noise is an estimate from a .noise analysis of the transistor channel at
tt on the extracted channel (the channel_noise bench of
``records/channel.toml``, ``make records``), with the 10 kohm sensor
resistors a side and the ADC's 2 pF a side, solved without KLU. This picture and its figures are from the channel before its banks and
level shifters, and were not drawn again. It is
referred to the differential input through the channel's own response, and
every integral starts at 0.1 Hz. The kit's rhigh and rppd resistors make
their full thermal noise in ngspice's .noise: a 1.08 Mohm rhigh and a
0.324 Mohm rppd each give 1.000 times sqrt(4kTR) (the resistor_noise bench
of the same configuration). Sign-off judges none of these figures.

.. list-table:: Noise at tt, extracted (estimate from .noise)
   :header-rows: 1

   * - figure
     - value
   * - input-referred density at 10 Hz
     - 6.5 uV/rtHz
   * - input-referred density at 100 Hz
     - 2.8 uV/rtHz
   * - input-referred noise, 0.1 Hz to 300 Hz
     - 70 uVrms
   * - input-referred noise, 0.1 Hz to 2 kHz
     - 207 uVrms
   * - differential output noise, 0.1 Hz to 2 kHz
     - 72 uVrms

Most of the input-referred noise to 2 kHz lies above the cutoff, where the
gain falls, so the output figure is the one the ADC sees. Flicker noise of
the long current-source stacks gives about two thirds of the output noise:
the tail stacks of the four OTAs give 44% and the fixed load stacks 30%, the
input pairs 10%, the degeneration resistors 8% and the trim loads 7%. By
block, OTA 2 gives 35%, OTA 1 24%, and OTA Q and OTA 3 20% each. The sensor
resistors, the common-mode loops and the bias give less than 1% together.
Starting the integral to 300 Hz at 1 Hz gives 60 uVrms.

Wake-up and power-down
----------------------

.. image:: wakeup.png
   :width: 80%

The picture below is from the channel before its banks and level shifters
(its power-down record was not run again); the wake-up figures of the banked
channel are in the characteristics table. The wake-up with a 0.4 V differential input from the enable edge at 100 us
(channel_wake of signoff run signoff/channel.toml, tt, extracted), and a
power-down after the channel has settled, with the supply current (the
channel_sleep bench of ``records/channel.toml`` at tt, extracted,
``make records``). In power-down the bias and the common-mode loops are
gated off and both integrator nodes are grounded, so the channel wakes from
the same state every time.

Offset
------

.. image:: offset.png
   :width: 60%

The input-referred offset of the 30 fixed-seed mismatch samples at tt that
sign-off judges (channel_offset of signoff run signoff/channel.toml,
extracted). Over 200 samples (``make mismatch``) the sigma is 5.57 mV, with
a 95% interval of 5.07 to 6.18 mV.

Layout
------

Every leaf block is drawn by its own script in ``layout/`` from the kit's
PCells (``make layout``) and passes the kit's DRC with zero errors, LVS and a
capacitance-only extraction in its own configuration (signoff run
signoff/ota.toml, caps.toml, cmfb.toml, bias.toml, enable.toml,
level_up.toml and clamp.toml). The clamp's extraction is the project's own, the kit's KLayout
LVS deck for the ESD diodes and Magic for the wiring, since Magic has no ESD
device. The top level is not drawn yet, so the channel's area is that of its
blocks before their wiring.

.. list-table:: Drawn blocks (signoff run of each block's configuration)
   :header-rows: 1

   * - block
     - in the channel
     - size (um)
     - area (um2)
     - MIM (um2)
   * - ota
     - 3
     - 113.4 x 146.5
     - 16,610
     - 0
   * - ota_in
     - 1
     - 116.9 x 138.5
     - 16,183
     - 0
   * - cmfb
     - 2
     - 252.5 x 128.5
     - 32,431
     - 1,331
   * - bias
     - 1
     - 146.3 x 86.3
     - 12,632
     - 0
   * - enable
     - 1
     - 20.0 x 29.9
     - 598
     - 0
   * - level_up
     - 6
     - 34.0 x 26.6
     - 904
     - 0
   * - clamp
     - 1
     - 49.4 x 42.9
     - 2,117
     - 0
   * - cap_array1
     - 1
     - 472.2 x 216.8
     - 102,373
     - 48,381
   * - cap_array2
     - 1
     - 469.4 x 241.5
     - 113,360
     - 57,256
   * - channel, blocks only
     -
     -
     - 367,379
     - 108,299

The banks that make the cutoff programmable raised the channel's MIM from
76,156 um2 to 108,299 um2. The kit recommends at most 174,800 um2 of MIM on a
chip (rule MIM.gR), so a chip holds one channel within it. The density rules of the metals, MIM and
active belong to the chip's fill and are not checked on the blocks.

.. image:: ota_layout.png
   :width: 45%

.. image:: ota_in_layout.png
   :width: 45%

.. image:: cmfb_layout.png
   :width: 90%

.. image:: bias_layout.png
   :width: 60%

.. image:: clamp_layout.png
   :width: 30%

.. image:: enable_layout.png
   :width: 15%

.. image:: level_up_layout.png
   :width: 25%

.. image:: cap_array1_layout.png
   :width: 90%

.. image:: cap_array2_layout.png
   :width: 90%

Overload
--------

.. image:: overload.png
   :width: 80%

inp driven to vdd and inn to ground through the sensor resistance for 20 ms
after wake-up, then released to a 0.1 V differential input (overload of
signoff run signoff/channel.toml, tt, extracted). The OTAs hold both
outputs inside the rails, so the clamp does not conduct, and the channel
recovers within 5.75 ms at tt and 8.09 ms at slow, the slowest corner.

ADC switched load
-----------------

.. image:: adc_load.png
   :width: 80%

The channel into the ADC's 2 pF a side, switched by sg13_hv transmission
gates at 4 kS/s, tracking for half of each period and reset to vcm for the
other half, with a 0.4 Vpp 50 Hz input (adc_load of signoff run
signoff/channel.toml, tt, extracted). The held samples carry the tone with a
gain of -0.41 dB at tt, and of -0.48 dB at fast.

Corner crossings
----------------

Outside sign-off, ``make crossings`` runs each block's shortest bench at the
crossings of process, passives, supply and temperature that the operating
conditions allow, on the extracted channel (doc/design.rst). Every row holds
there. The cutoff keeps 4.9% to its floor and 5.1% to its ceiling, and the
lowest OTA linear range is 1.059 V, with ff transistors and bcs passives at
0 C and 3.6 V.

Behavioural model
-----------------

``model/ota.va`` models one OTA cell for OpenVAF, fitted per corner by
``model/fit.py`` to block runs of the extracted cores. It leaves out noise,
mismatch, power-down, the current beyond 0.8 V of differential input, and any
change of the curve's shape with the input common mode or the output level,
which act only as scales, so wake-up, power-down, overload and the clamp
must be run on the transistors. The README shows how to use it in
a deck of one's own.
