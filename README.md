# figgmclowpass

figgmclowpass is an anti-alias channel for slow-sensor chips on IHP SG13G2. It
is a fully differential second-order gm-C low-pass filter with a Butterworth
response near 290 Hz, drawing about 1.2 uA from a 3.0 to 3.6 V supply over
0 to 70 C. It band-limits a bridge or electrochemical sensor ahead of a SAR
ADC, powers down to under 1 nA, and wakes to a defined state. Its OTAs are
body-degenerated PMOS stages, so their transconductance is set by megohm
resistors and stays linear over more than 1 V differential. A six-bit code
from the chip's 1.2 V logic switches cmim banks in both integrators, so a
chip can be trimmed to 300 Hz at any corner; code 32 is the default.

```
             +-------+  node 1 (v1p/v1n)       +-------+  node 2 (outp/outn)
 inp/inn --->| OTA 1 |--+---------+----------->| OTA 2 |--+---------+---> clamp ---> ADC
             +-------+  | C1(code)|            +-------+  | C2(code)|     (to vadc, vss)
             (ota_in)   |  42 pF  +-- OTA Q     (ota)     |  57 pF  |
                        |  CMFB 1 |   (ota)               |  CMFB 2 |
                        +---------+<------ OTA 3 <--------+---------+
                                          (ota)
 bias (beta multiplier, start-up, mirror) ---> vbp, vbn of every OTA and CMFB
 enable (en) ---> bias gating, CMFB gating, node 1 and node 2 grounded in power-down
 code0..code5 (vddd levels) ---> six level_up ---> bank switches of C1 and C2
```

## Results

The corners are tt (typical, 3.3 V, 27 C, vddd 1.2 V), slow (ss, wcs
passives, 3.0 V, 0 C, vddd 1.08 V), fast (ff, bcs passives, 3.6 V, 70 C,
vddd 1.32 V) and ss_bcs (ss transistors, bcs passives, 3.0 V, 0 C, vddd
1.08 V), a crossing where bias_start once stalled. Every leaf block is
drawn, and every figure below is from `signoff run signoff/channel.toml`,
which simulates every leaf block as extracted from its layout (capacitance
only) under the hand-written top level with its estimated wire loads;
signoff's own table marks these figures "on the schematic", since the top
level is a schematic. Every figure is at the default code 32 unless the row
names another code, and channel_ac and the model's AC carry the ADC's 2 pF
and its switched load of 125 Mohm to vcm a side.

| row | limit | tt | slow | fast | ss_bcs | bench |
| --- | --- | --- | --- | --- | --- | --- |
| ota_linear_range (V) | at least 0.8 | 1.238 | 1.335 | 1.124 | 1.112 | ota_dc |
| ota_linear_range_stretch (V) | at least 1.0, stretch | 1.238 | 1.335 | 1.124 | 1.112 | ota_dc |
| cutoff (Hz), code 32, ADC load | 200 to 450 | 290.5 | 211.1 | 424.6 | 385.3 | channel_ac |
| cutoff_centred (Hz) | 208 to 432 | 290.5 | 211.1 | 424.6 | 385.3 | channel_ac |
| peaking (dB) | at most 1 | 0.0000 | 0.0008 | 0.0000 | 0.0000 | channel_ac |
| offset_sigma (mV), 30 samples at tt | at most 10 | 3.46 |  |  |  | channel_offset |
| thd (dBc) | at most -36 at tt | -55.39 |  |  |  | channel_thd |
| thd_corners (dBc) | at most -36 |  | -55.48 | -55.47 | -55.03 | channel_thd |
| supply_current (uA), vdd and vddd | at most 2 at tt | 1.170 |  |  |  | channel_supply |
| powerdown_current (nA), vdd and vddd | at most 20 at fast |  |  | 0.148 |  | channel_pd |
| wakeup (ms) | at most 10 | 4.12 | 5.62 | 2.84 | 3.13 | channel_wake |
| wake_final_cm (V) | 1.45 to 1.55 | 1.480 | 1.477 | 1.483 | 1.481 | channel_wake |
| wake_final_vdiff (V) | 0.36 to 0.44 | 0.402 | 0.407 | 0.391 | 0.397 | channel_wake |
| passband_gain (dB) | -1 to 1 at tt | 0.024 |  |  |  | channel_tran |
| alias_rejection (dB) | at least 30 | 47.0 | 52.6 | 40.2 | 42.0 | channel_tran |
| cmfb1_phase_margin (deg) | at least 45 | 67.8 | 70.8 | 63.2 | 64.5 | cmfb_loop |
| cmfb2_phase_margin (deg) | at least 45 | 80.7 | 81.6 | 79.5 | 79.7 | cmfb_loop |
| bias_startup (us) | at most 1000 | 142.0 | 154.6 | 137.5 | 157.3 | bias_start |
| bias_final_current (nA) | 50 to 150 | 99.8 | 82.6 | 127.4 | 102.0 | bias_start |
| adc_load_gain (dB) | -1 to 1 | -0.406 | -0.471 | -0.482 | -0.385 | adc_load |
| adc_load_final_cm (V) | 1.45 to 1.55 | 1.483 | 1.482 | 1.485 | 1.483 | adc_load |
| overload_recovery (ms) | at most 10 | 6.23 | 8.71 | 4.12 | 4.58 | overload |
| overload_final_cm (V) | 1.45 to 1.55 | 1.480 | 1.477 | 1.483 | 1.481 | overload |
| clamp_above_vadc (V) | at most 0.7 | 0.584 | 0.641 | 0.497 | 0.631 | clamp |
| clamp_adc_current (uA) | at most 0.3 | 0.055 | 0.055 | 0.062 | 0.038 | clamp |
| clamp_recovery (ms) | at most 10 | 3.02 | 4.23 | 2.15 | 2.16 | clamp |
| clamp_final_cm (V) | 1.45 to 1.55 | 1.480 | 1.477 | 1.483 | 1.481 | clamp |
| thd_model (dBc) | at most -36 | -55.70 (m) | -55.95 (m) | -55.29 (m) | -54.97 (m) | model |
| model_cutoff_agreement (%) | at most 5 | 0.161 (m) | 0.150 (m) | 0.174 (m) | 0.177 (m) | model |
| peaking_code0 (dB) | at most 0.1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | channel_ac |
| peaking_code63 (dB) | at most 0.1 | 0.0002 | 0.0013 | 0.0000 | 0.0000 | channel_ac |
| gain_gap_code0 (dB) | -0.1 to 0.1 | -0.0000 | -0.0000 | 0.0000 | -0.0000 | channel_ac |
| gain_gap_code63 (dB) | -0.1 to 0.1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | channel_ac |
| code_range_low, f(0)/f(32) | at least 1.45 | 1.918 | 1.921 | 1.915 | 1.915 | channel_ac |
| code_range_high, f(32)/f(63) | at least 1.45 | 1.462 | 1.463 | 1.461 | 1.461 | channel_ac |
| cmfb1_phase_margin_code0 (deg) | at least 45 | 67.8 | 70.8 | 63.2 | 64.5 | cmfb_loop |
| cmfb1_phase_margin_code63 (deg) | at least 45 | 67.8 | 70.8 | 63.2 | 64.5 | cmfb_loop |
| cmfb2_phase_margin_code0 (deg) | at least 45 | 80.7 | 81.6 | 79.5 | 79.7 | cmfb_loop |
| cmfb2_phase_margin_code63 (deg) | at least 45 | 80.7 | 81.6 | 79.5 | 79.7 | cmfb_loop |
| model_cutoff_agreement_code0 (%) | at most 5 | 0.318 (m) | 0.297 (m) | 0.348 (m) | 0.346 (m) | model |
| model_cutoff_agreement_code63 (%) | at most 5 | 0.116 (m) | 0.109 (m) | 0.114 (m) | 0.118 (m) | model |
| trimmed_error (%) | -2 to 2 | -0.244 | +0.468 | -0.009 | +0.155 | trim |
| code_step_size (%) | at most 3 | 2.800 | 2.812 | 2.797 | 2.797 | trim |
| default_code | 32 | 32 | 32 | 32 | 32 | trim |
| default_cutoff (%) | -0.5 to 0.5 | 0.00000 | -0.00003 | -0.00005 | 0.00001 | trim |
| code_step_settle (ms) | at most 10 | 5.33 | 7.32 | 3.63 | 4.03 | code_step |
| code_step_cm_low (V) | at least 1.45 | 1.480 | 1.479 | 1.482 | 1.481 | code_step |
| code_step_cm_high (V) | at most 1.55 | 1.489 | 1.489 | 1.489 | 1.492 | code_step |

(m) The Verilog-A model fitted at that corner to the OTAs of that column, by
the model bench, which also runs the transistor channel's AC for the cutoff
it is compared with. The bias start-up at 0 and 70 C (bias_startup_temp_ends
and bias_final_current_temp_ends) lies between 125.5 and 168.0 us, to 82.6 to
129.5 nA, at every corner. The OTAs alone (`signoff run signoff/ota.toml`,
extracted) keep at least 1.059 V of linear range at 0 and 70 C.

The trim search finds code 30 at tt, 12 at slow, 60 at fast and 51 at
ss_bcs. The schematic figures of earlier releases were not rerun for this
one; the offset of the schematic over 30 samples at tt is 4.43 mV (`signoff
sim signoff/channel.toml channel_offset --schematic --samples 30`).

The 30-sample offset is one draw of a spread: over 200 samples at tt
(`make mismatch`, every block extracted) the sigma is 4.94 mV with a 95%
interval of 4.50 to 5.47 mV and the mean is 0.20 mV; 30 samples at codes 0
and 63 give the code-32 figure, since the banks switch only capacitance.
`make crossings` runs the shortest benches, the trim search and level_up at
the corner crossings on the extracted channel (doc/design.rst). `make
common-mode` runs the cutoff, THD and wake-up with the input common mode at
1.3 and 1.7 V at slow and fast (doc/datasheet.rst). `make drift` gives the
cutoff over 0 to 70 C and 3.0 to 3.6 V with the code trimmed at 27 C and
3.3 V: within 4.4% of 300 Hz everywhere (doc/datasheet.rst).

Each leaf block is drawn by its own script in `layout/` and passes the kit's
DRC with zero errors and an LVS match in its own configuration, with one row
on the block alone at tt, slow and fast: `signoff/ota.toml` (ota
113.4 x 146.5 um, ota_in 116.9 x 138.5 um; linear range), `signoff/caps.toml`
(cap_array1 472.2 x 216.8 um, cap_array2 469.4 x 241.5 um, common-centroid
with their banks and switches; capacitance at codes 0, 32 and 63 within the
kit's 10%), `signoff/cmfb.toml` (252.5 x 128.5 um; sensed common mode within
5 mV of vcm), `signoff/bias.toml` (146.3 x 86.3 um; final current),
`signoff/enable.toml` (20.0 x 29.9 um; threshold within 0.3 to 0.7 of vdd at
3.0 and 3.6 V), `signoff/level_up.toml` (34.0 x 26.6 um; flips at 1.08 V in,
static current, held state without vddd) and `signoff/clamp.toml`
(49.4 x 42.9 um; forward drop at 100 nA at most 0.7 V). The blocks of one
channel cover 367,379 um2 before the top-level wiring, with 108,300 um2 of
MIM, so a chip holds one channel within the kit's recommended 174,800 um2 of
MIM (rule MIM.gR); the density rules belong to the chip's fill and are not
checked here. The couplings of the mirrored OTA wiring hold within 1 fF of
their mirrors (tests/test_coupling.py on `signoff extract signoff/ota.toml
ota ota_in`).

Every configuration in `signoff/` ends `SIGNOFF PASS`. `signoff/pending`,
which the test command prints, lists what is not met or not built: the
third-order mode and the register that writes code and mode, which are not
built yet.

## Ports

| port | direction | level |
| --- | --- | --- |
| vdd, vss | supply | 3.0 to 3.6 V, 0 V |
| inp, inn | input | common mode 1.5 V, 1 Vpp differential full scale |
| vcm | input | 1.5 V common-mode reference, from the ADC's reference |
| vadc | input | the ADC's supply, 3.0 V up to vdd, for the output clamp |
| en | input | CMOS levels of vdd, high enables; must be low whenever vadc or vcm is absent |
| code0 to code5 | input | cutoff code, CMOS levels of vddd, code5 the most significant bit; code 32 while en is low or vddd is absent |
| vddd | supply | the chip's logic supply, 1.08 to 1.32 V, for the code inputs only |
| outp, outn | output | common mode at vcm, loaded by the ADC's 2 pF a side |

The chip must hold en low whenever vadc or vcm is absent. The clamp ties each
output to vadc and to vss through the kit's ESD diodes, so it covers the fault
in which vadc and vcm fail together while the channel runs: the outputs stay
within 0.7 V of vadc and recover when both return.

## Use

The required tools are ngspice with the IHP SG13G2 PDK under `$PDK_ROOT`,
OpenVAF, KLayout, Magic and Netgen, Python 3 with NumPy, SciPy (for the
model fit), pytest and matplotlib (for the plots), a Python with the klayout
module named by `$PYTHON_EXE` for the layout scripts, GNU make and patch, and
`signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff
run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending
list, so the channel is not signed off yet.

| command | what it does |
| --- | --- |
| `make main` | the channel at typical: channel_ac, channel_tran and channel_supply side by side, printing their figures |
| `make test` | the layouts and the OTAs' extraction, the measurement and coupling tests, `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `make layout` | draws every leaf block (ota, ota_in, cap_array1, cap_array2, cmfb, enable, level_up, bias, clamp) into `build/layout/`, with the own check of LU.b and the wide-line spacing, and writes the clamp's own extraction |
| `make loops` | writes the channel with both common-mode loops cut, `build/loops/channel_open.spice`, for cmfb_loop |
| `make osdi` | compiles the Verilog-A OTA `model/ota.va` into `build/osdi/ota.osdi` with OpenVAF |
| `make linearity` | THD and gm of the modelled channel against input amplitude and input common mode, and a 50-period spectrum, at tt, slow and fast; tables into `doc/datasheet.rst` |
| `make records` | the noise estimate of the channel at tt, the thermal-noise check of rhigh and rppd, and the power-down waveform, into `build/records/` |
| `make plots` | the datasheet's curves into `doc/*.png`, from the records of the runs above and of `signoff run signoff/channel.toml` |
| `make crossings` | the shortest benches at the corner crossings, with the trim search and level_up, table into `doc/design.rst` |
| `make drift` | the trim search at 27 C and 3.3 V at tt, ss with wcs passives and ff with bcs passives, then the cutoff with that code over 0 to 70 C and 3.0 to 3.6 V, table into `doc/datasheet.rst` |
| `make common-mode` | cutoff, THD and wake-up with the input common mode at 1.3 and 1.7 V, at slow and fast, table into `doc/datasheet.rst` |
| `make mismatch` | 200 mismatch samples of channel_offset at tt, and 30 at each of codes 0 and 63, table into `doc/design.rst` |
| `make stacks` | gm/ID of the tail and load stacks in the channel at tt, slow and fast |
| `make gmid` | gm/ID tables of the kit's sg13_hv devices into `build/gmid` |
| `make cells` | types out `cells/ota.spice` and `cells/ota_in.spice` from `cells/gen_ota.py`, and `cells/cap_array1.spice` and `cells/cap_array2.spice` from `cells/gen_caps.py` |

`bash .ci/run` installs what the tests need and runs `make test`, which
runs the eight configurations side by side. On a clean clone of commit
976db97, with an empty HOME on 8 cores and nothing else running, it took
25 min 29 s of wall time and 162.3 CPU-minutes (9,637 s user and 98 s
system), ran 456 tests and ended `SIGNOFF PASS` for all eight: bias, caps,
channel (four corners, the model and trim benches and its three circuit
faults), clamp, cmfb, enable, level_up and ota. That is over the aims of
25 minutes and 160 CPU-minutes by half a minute and 2 CPU-minutes; the same
run of c910a79 took 24 min 6 s and 157.7 CPU-minutes. The trim bench, which runs
the channel's AC at every code, is about 15 of those CPU-minutes.
`make main` on a clean clone of commit d4518cd took 4 min 33 s, the time of
channel_tran with the extracted OTAs; it was not timed again.

## The model in a designer's own deck

`model/ota.va` is a Verilog-A model of one OTA cell for OpenVAF, with the
pins of ota and ota_in. Its cards are fitted per corner, so a deck must use
cards fitted at its own corner. Its first lines list what it leaves out
(noise, mismatch, power-down, the output current beyond 0.8 V of
differential input, and any change of the curve's shape with the input
common mode or the output level, which act only as scales); wake-up,
power-down, overload and the clamp must be run on the transistors.

1. `make osdi` compiles it into `build/osdi/ota.osdi`.
2. `signoff sim signoff/channel.toml model --corner CORNER --out DIR` fits
   it at that corner and writes the cards and the wrappers `ota_model` and
   `ota_in_model` into `DIR/spec/model/CORNER/ota_model.spice`, beside the
   modelled channel's own runs.
3. In the deck, load the OSDI file before the netlist is read and include
   the cards:

```
.control
pre_osdi /path/to/build/osdi/ota.osdi
.endc
.include /path/to/ota_model.spice
x1 inp inn outp outn vbp vbn vcmfb vdd vss ota_in_model
```

vbp and vbn set nothing in the model; vcmfb sets the output common-mode
current about the level found in the fit, so the cell needs a common-mode
loop as in the channel. `model/channel.py` shows the whole channel built this
way from `cells/channel.spice`.

## Documents

- `doc/datasheet.rst`: the channel as a user sees it, with every row at
  tt, slow and fast, its curves, linearity and noise.
- `doc/design.rst`: sizing, transfer function, offset budget, stacks, bias,
  the ADC load, overload, the layout of the OTA core and of the integrator
  arrays, the behavioural model and its fit, the crossings and the
  200-sample mismatch.
- `doc/design_review.rst`: the findings of the plan reviews and the runs that
  cover them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
