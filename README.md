# figgmclowpass

figgmclowpass is an anti-alias channel for slow-sensor chips on IHP SG13G2. It
is a fully differential second-order gm-C low-pass filter with a Butterworth
response near 292 Hz, drawing about 1.2 uA from a 3.0 to 3.6 V supply over
0 to 70 C. It band-limits a bridge or electrochemical sensor ahead of a SAR
ADC, powers down to under 1 nA, and wakes to a defined state. Its OTAs are
body-degenerated PMOS stages, so their transconductance is set by megohm
resistors and stays linear over more than 1 V differential.

```
             +-------+  node 1 (v1p/v1n)       +-------+  node 2 (outp/outn)
 inp/inn --->| OTA 1 |--+---------+----------->| OTA 2 |--+---------+---> clamp ---> ADC
             +-------+  |  C1     |            +-------+  |  C2     |     (to vadc, vss)
             (ota_in)   |  40 pF  +-- OTA Q     (ota)     |  57 pF  |
                        |  CMFB 1 |   (ota)               |  CMFB 2 |
                        +---------+<------ OTA 3 <--------+---------+
                                          (ota)
 bias (beta multiplier, start-up, mirror) ---> vbp, vbn of every OTA and CMFB
 enable (en) ---> bias gating, CMFB gating, node 1 and node 2 grounded in power-down
```

## Results

The corners are tt (typical, 3.3 V, 27 C), slow (ss, wcs passives, 3.0 V,
0 C) and fast (ff, bcs passives, 3.6 V, 70 C). Sign-off also judges every
row at ss_bcs (ss transistors, bcs passives, 3.0 V, 0 C), a crossing where
bias_start once stalled; its figures follow the table. The extracted columns (ext)
are from `signoff run signoff/channel.toml`, which simulates ota and ota_in as
extracted from their layouts (capacitance only) and every other cell from its
schematic; signoff's own table marks these figures "on the schematic". The
schematic columns (sch) are from `signoff sim signoff/channel.toml BENCH
--corner CORNER --schematic` with the same benches. Every schematic is
simulated with the kit's junction areas and the estimated wire loads of
`cells/channel.spice`.

| row | limit | tt sch | tt ext | slow sch | slow ext | fast sch | fast ext | bench |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ota_linear_range (V) | at least 0.8 | 1.238 | 1.238 | 1.336 | 1.336 | 1.124 | 1.124 | ota_dc |
| ota_linear_range_stretch (V) | at least 1.0, stretch | 1.238 | 1.238 | 1.336 | 1.336 | 1.124 | 1.124 | ota_dc |
| ota_linear_range_temp_ends (V), 0 / 70 C | at least 1.0 | | 1.212 / 1.259 (c) | | 1.336 / 1.366 (c) | | 1.059 / 1.124 (c) | ota_dc |
| cutoff (Hz) | 200 to 450 | 291.7 | 291.5 | 210.7 | 210.5 | 429.3 | 428.9 | channel_ac |
| peaking (dB) | at most 1 | 0.000 | 0.000 | 0.0004 | 0.0004 | 0.000 | 0.000 | channel_ac |
| offset_sigma (mV), 30 samples at tt | at most 10 | 4.47 | 4.88 | | | | | channel_offset |
| offset mean (mV), 30 samples at tt | | -0.03 | 0.29 | | | | | channel_offset |
| thd (dBc) | at most -36 at tt | -55.8 | -55.8 | | | | | channel_thd |
| supply_current (uA) | at most 2 at tt | 1.169 | 1.169 | | | | | channel_supply |
| powerdown_current (nA) | at most 20 at fast | | | | | 0.225 | 0.117 | channel_pd |
| wakeup (ms) | at most 10 | 3.73 | 3.74 | 5.14 | 5.15 | 2.54 | 2.54 | channel_wake |
| wake_final_cm (V) | 1.45 to 1.55 | 1.479 | 1.479 | 1.477 | 1.477 | 1.479 | 1.479 | channel_wake |
| wake_final_vdiff (V) | 0.36 to 0.44 | 0.401 | 0.401 | 0.407 | 0.407 | 0.391 | 0.391 | channel_wake |
| passband_gain (dB) | -1 to 1 at tt | 0.017 | 0.017 | 0.122 (a) | | -0.210 (a) | | channel_tran |
| alias_rejection (dB) | at least 30 | 45.6 | 45.6 | 51.3 | 51.3 | 38.6 | 38.7 | channel_tran |
| cmfb1_phase_margin (deg) | at least 45 | 68.7 | 68.2 | 71.7 | 71.3 | 64.1 | 63.5 | cmfb_loop |
| cmfb2_phase_margin (deg) | at least 45 | 80.0 | 79.9 | 81.0 | 80.9 | 78.7 | 78.5 | cmfb_loop |
| bias_startup (us) | at most 1000 | 148.6 | 150.0 | 159.0 | 161.0 | 142.6 | 144.2 | bias_start |
| bias_final_current (nA) | 50 to 150 | 99.8 | 99.8 | 82.6 | 82.6 | 127.4 | 127.4 | bias_start |
| bias_startup_temp_ends (us), 0 / 70 C | at most 1000 | 145.0 / 154.0 | 146.4 / 155.7 | 159.0 / 169.3 | 161.0 / 171.7 | 133.7 / 142.6 | 135.0 / 144.2 | bias_start |
| bias_final_current_temp_ends (nA), 0 / 70 C | 50 to 150 | 90.5 / 114.9 | 90.5 / 114.9 | 82.6 / 104.9 | 82.6 / 104.9 | 100.4 / 127.4 | 100.4 / 127.4 | bias_start |
| adc_load_gain (dB) | -1 to 1 | -0.412 | -0.412 | -0.476 | -0.476 | -0.490 | -0.490 | adc_load |
| adc_load_final_cm (V) | 1.45 to 1.55 | 1.482 | 1.482 | 1.482 | 1.482 | 1.481 | 1.481 | adc_load |
| overload_recovery (ms) | at most 10 | 5.71 | 5.72 | 8.05 | 8.05 | 3.71 | 3.72 | overload |
| overload_final_cm (V) | 1.45 to 1.55 | 1.479 | 1.479 | 1.477 | 1.477 | 1.479 | 1.479 | overload |
| thd_model (dBc) | at most -36 | | -55.83 (m) | | -55.68 (m) | | -55.91 (m) | model |
| model_cutoff_agreement (%) | at most 5 | | 0.163 (m) | | 0.151 (m) | | 0.182 (m) | model |

(a) Printed by `signoff sim`, at a corner the row does not judge. (c) From
`signoff run signoff/ota.toml`, the OTAs alone, extracted. (m) The
Verilog-A model fitted at that corner to the extracted OTAs, by the model
bench of `signoff run signoff/channel.toml`, which also runs the transistor
channel's AC for the cutoff it is compared with.

At ss_bcs, extracted (`signoff run signoff/channel.toml`): linear range
1.112 V, cutoff 388.4 Hz, peaking 0.000 dB, wake-up 2.82 ms with final common
mode 1.481 V and differential output 0.397 V, alias rejection 40.5 dB, phase
margins 64.9 and 78.8 degrees, bias start-up 161.7 us to 102.0 nA (170.0 us to
129.5 nA at 70 C), ADC-load gain -0.387 dB with final common mode 1.483 V,
overload recovery 4.15 ms with final common mode 1.481 V, and from the model
-55.47 dBc of THD with a cutoff 0.181% from the transistors'. The linear
range there is the lowest of the four sign-off corners.

The 30-sample offset is one draw of a spread: over 200 samples at tt
(`make mismatch`, extracted OTAs) the sigma is 4.87 mV with a 95% interval of
4.44 to 5.41 mV and the mean is -0.48 mV. `make crossings` runs the shortest
benches at the corner crossings, and every row holds there (doc/design.rst).
The drawn ota is 108.7 x 158.9 um and ota_in 108.7 x 150.9 um, with zero DRC
errors and an LVS match (signoff run signoff/ota.toml). The integrator arrays
cap_array1 (569.2 x 104.7 um, 40.46 pF differential at tt, extracted) and
cap_array2 (664.4 x 100.7 um, 55.93 pF) pass the same checks in
`signoff run signoff/caps.toml`, which holds each array's capacitance to its
design value within the kit's 10% at every corner.
The drawn cmfb (252.5 x 128.5 um) and enable (12.5 x 29.9 um) pass the same
checks in `signoff run signoff/cmfb.toml` and `signoff/enable.toml`, which hold
cmfb's sensed common mode to vcm within 5 mV and enable's threshold to 0.3 to
0.7 of vdd (doc/design.rst).

Every configuration in `signoff/` ends `SIGNOFF PASS`. `signoff/pending`,
which the test command prints, lists what is not met or not built; it holds
no row now.

## Ports

| port | direction | level |
| --- | --- | --- |
| vdd, vss | supply | 3.0 to 3.6 V, 0 V |
| inp, inn | input | common mode 1.5 V, 1 Vpp differential full scale |
| vcm | input | 1.5 V common-mode reference, from the ADC's reference |
| vadc | input | the ADC's supply, 3.0 V up to vdd, for the output clamp |
| en | input | CMOS levels of vdd, high enables; must be low whenever vadc or vcm is absent |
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
| `make layout` | draws every leaf block (ota, ota_in, cap_array1, cap_array2, cmfb, enable, bias, clamp) into `build/layout/`, with the own check of LU.b and the wide-line spacing, and writes the clamp's own extraction |
| `make loops` | writes the channel with both common-mode loops cut, `build/loops/channel_open.spice`, for cmfb_loop |
| `make osdi` | compiles the Verilog-A OTA `model/ota.va` into `build/osdi/ota.osdi` with OpenVAF |
| `make linearity` | THD and gm of the modelled channel against input amplitude and input common mode, and a 50-period spectrum, at tt, slow and fast; tables into `doc/datasheet.rst` |
| `make records` | the noise estimate of the channel at tt, the thermal-noise check of rhigh and rppd, and the power-down waveform, into `build/records/` |
| `make plots` | the datasheet's curves into `doc/*.png`, from the records of the runs above and of `signoff run signoff/channel.toml` |
| `make crossings` | the shortest benches at the corner crossings, table into `doc/design.rst` |
| `make common-mode` | cutoff, THD and wake-up with the input common mode at 1.3 and 1.7 V, at slow and fast, table into `doc/datasheet.rst` |
| `make mismatch` | 200 mismatch samples of channel_offset at tt, table into `doc/design.rst` |
| `make stacks` | gm/ID of the tail and load stacks in the channel at tt, slow and fast |
| `make gmid` | gm/ID tables of the kit's sg13_hv devices into `build/gmid` |
| `make cells` | types out `cells/ota.spice` and `cells/ota_in.spice` from `cells/gen_ota.py` |

`bash .ci/run` installs what the tests need and runs `make test`. On a clean
clone of commit b3664a3, with an empty HOME on 8 cores, it took 8 min 23 s and
ended `SIGNOFF PASS` for all three configurations: caps, channel (four corners,
the model bench and both circuit faults) and ota. `make main` on a clean
clone of commit d4518cd took 4 min 33 s, the time of channel_tran with the
extracted OTAs.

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
