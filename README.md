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

The corners are tt (typical, 3.3 V, 27 C), slow (ss, wcs passives, 3.0 V,
0 C) and fast (ff, bcs passives, 3.6 V, 70 C). Sign-off also judges every
row at ss_bcs (ss transistors, bcs passives, 3.0 V, 0 C), a crossing where
bias_start once stalled; its figures follow the table. Every leaf block is
drawn. The extracted columns (ext) are from `signoff run signoff/channel.toml`,
which simulates every leaf block as extracted from its layout (capacitance
only) under the hand-written top level with its estimated wire loads;
signoff's own table marks these figures "on the schematic", since the top
level is a schematic. The schematic columns (sch) are from `signoff sim
signoff/channel.toml BENCH --schematic` with the same benches. Every schematic
is simulated with the kit's junction areas and the estimated wire loads of
`cells/channel.spice`.

| row | limit | tt sch | tt ext | slow sch | slow ext | fast sch | fast ext | bench |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ota_linear_range (V) | at least 0.8 | 1.238 | 1.238 | 1.336 | 1.335 | 1.124 | 1.124 | ota_dc |
| ota_linear_range_stretch (V) | at least 1.0, stretch | 1.238 | 1.238 | 1.336 | 1.335 | 1.124 | 1.124 | ota_dc |
| ota_linear_range_temp_ends (V), 0 / 70 C | at least 1.0 |  | 1.212 / 1.259 (c) |  | 1.336 / 1.366 (c) |  | 1.059 / 1.124 (c) | ota_dc |
| cutoff (Hz) | 200 to 450 | 292.0 | 290.5 | 210.8 | 209.9 | 429.6 | 427.1 | channel_ac |
| peaking (dB) | at most 1 | 0.0000 | 0.0000 | 0.0003 | 0.0004 | 0.0000 | 0.0000 | channel_ac |
| offset_sigma (mV), 30 samples at tt | at most 10 | 4.47 | 5.18 |  |  |  |  | channel_offset |
| offset mean (mV), 30 samples at tt |  | -0.03 | 0.53 |  |  |  |  | channel_offset |
| thd (dBc) | at most -36 at tt | -55.80 | -55.77 |  |  |  |  | channel_thd |
| thd_corners (dBc) | at most -36 |  |  | -55.70 | -55.68 | -55.86 | -55.83 | channel_thd |
| supply_current (uA) | at most 2 at tt | 1.169 | 1.170 |  |  |  |  | channel_supply |
| powerdown_current (nA) | at most 20 at fast |  |  |  |  | 0.274 | 0.128 | channel_pd |
| wakeup (ms) | at most 10 | 3.76 | 3.78 | 5.17 | 5.20 | 2.55 | 2.57 | channel_wake |
| wake_final_cm (V) | 1.45 to 1.55 | 1.481 | 1.481 | 1.479 | 1.479 | 1.484 | 1.484 | channel_wake |
| wake_final_vdiff (V) | 0.36 to 0.44 | 0.402 | 0.402 | 0.407 | 0.407 | 0.391 | 0.391 | channel_wake |
| passband_gain (dB) | -1 to 1 at tt | 0.022 | 0.022 |  |  |  |  | channel_tran |
| alias_rejection (dB) | at least 30 | 45.6 | 45.7 | 51.3 | 51.4 | 38.7 | 38.8 | channel_tran |
| cmfb1_phase_margin (deg) | at least 45 | 67.8 | 67.3 | 70.9 | 70.4 | 63.2 | 62.6 | cmfb_loop |
| cmfb2_phase_margin (deg) | at least 45 | 80.1 | 80.2 | 81.1 | 81.1 | 78.8 | 78.9 | cmfb_loop |
| bias_startup (us) | at most 1000 | 148.7 | 141.2 | 159.1 | 153.9 | 142.7 | 136.0 | bias_start |
| bias_final_current (nA) | 50 to 150 | 99.8 | 99.8 | 82.6 | 82.6 | 127.4 | 127.4 | bias_start |
| bias_startup_temp_ends (us), 0 / 70 C | at most 1000 | 145.1 / 154.1 | 136.1 / 148.0 | 159.1 / 169.3 | 153.9 / 166.5 | 133.8 / 142.7 | 124.8 / 136.0 | bias_start |
| bias_final_current_temp_ends (nA), 0 / 70 C | 50 to 150 | 90.5 / 114.9 | 90.5 / 114.9 | 82.6 / 104.9 | 82.6 / 104.9 | 100.4 / 127.4 | 100.4 / 127.4 | bias_start |
| adc_load_gain (dB) | -1 to 1 | -0.407 | -0.407 | -0.474 | -0.474 | -0.482 | -0.482 | adc_load |
| adc_load_final_cm (V) | 1.45 to 1.55 | 1.484 | 1.484 | 1.483 | 1.484 | 1.486 | 1.486 | adc_load |
| overload_recovery (ms) | at most 10 | 5.72 | 5.75 | 8.05 | 8.09 | 3.71 | 3.74 | overload |
| overload_final_cm (V) | 1.45 to 1.55 | 1.481 | 1.481 | 1.479 | 1.479 | 1.484 | 1.484 | overload |
| clamp_above_vadc (V) | at most 0.7 | 0.583 | 0.583 | 0.639 | 0.639 | 0.497 | 0.497 | clamp |
| clamp_adc_current (uA) | at most 0.3 | 0.053 | 0.053 | 0.051 | 0.052 | 0.061 | 0.061 | clamp |
| clamp_recovery (ms) | at most 10 | 2.75 | 2.77 | 3.88 | 3.91 | 1.95 | 1.96 | clamp |
| clamp_final_cm (V) | 1.45 to 1.55 | 1.481 | 1.481 | 1.479 | 1.479 | 1.484 | 1.484 | clamp |
| thd_model (dBc) | at most -36 | -55.83 (m) | -55.80 (m) | -55.68 (m) | -55.66 (m) | -55.86 (m) | -55.82 (m) | model |
| model_cutoff_agreement (%) | at most 5 | 0.126 (m) | 0.165 (m) | 0.117 (m) | 0.153 (m) | 0.138 (m) | 0.181 (m) | model |

(c) From `signoff run signoff/ota.toml`, the OTAs alone, extracted. (m) The
Verilog-A model fitted at that corner to the OTAs of that column, by the
model bench, which also runs the transistor channel's AC for the cutoff it
is compared with.

At ss_bcs, extracted (`signoff run signoff/channel.toml`): linear range
1.112 V, cutoff 387.0 Hz, peaking 0.000 dB, THD -55.41 dBc on the transistors,
wake-up 2.85 ms with final common mode 1.482 V and differential output
0.397 V, alias rejection 40.6 dB, phase margins 63.9 and 79.1 degrees, bias
start-up 156.1 us to 102.0 nA (166.0 us to 129.5 nA at 70 C), ADC-load gain
-0.386 dB with final common mode 1.485 V, overload recovery 4.17 ms with final
common mode 1.482 V, the outputs 0.630 V above vadc with 0.036 uA into it and
a recovery of 1.93 ms when vadc and vcm are lost, and from the model
-55.45 dBc of THD with a cutoff 0.184% from the transistors'. The linear
range there is the lowest of the four sign-off corners.

The clamp rows judge the time from 0.2 ms after vadc reaches 0 V to its
return, once the output nodes have discharged through the clamp; over the
whole time at 0 V the outputs reach 0.724 V above vadc at slow and the
discharge peaks at 1.0 to 1.45 uA (doc/design.rst).

The 30-sample offset is one draw of a spread: over 200 samples at tt
(`make mismatch`, every block extracted) the sigma is 5.57 mV with a 95%
interval of 5.07 to 6.18 mV and the mean is -0.68 mV. `make crossings` runs
the shortest benches at the corner crossings on the extracted channel, and
every row holds there (doc/design.rst). `make common-mode` runs the cutoff,
THD and wake-up with the input common mode at 1.3 and 1.7 V at slow and fast,
and every row holds there too (doc/datasheet.rst).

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
runs the seven configurations side by side. On a clean clone of commit
8f45f84, with an empty HOME on 8 cores, it took 16 min 27 s and ended
`SIGNOFF PASS` for all seven: bias, caps, channel (four corners, the model
bench and both circuit faults), clamp, cmfb, enable and ota. `make main` on a
clean clone of commit d4518cd took 4 min 33 s, the time of channel_tran with
the extracted OTAs.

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
