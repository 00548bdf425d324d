# figgmclowpass

figgmclowpass is an anti-alias channel for slow-sensor chips on IHP SG13G2. It
is a fully differential second-order gm-C low-pass filter with a Butterworth
response near 280 Hz, drawing about 1.1 uA from a 3.0 to 3.6 V supply over
0 to 70 C. It band-limits a bridge or electrochemical sensor ahead of a SAR
ADC, powers down to under 1 nA, and wakes to a defined state. Its OTAs are
body-degenerated PMOS stages, so their transconductance is set by megohm
resistors and stays linear over more than 1 V differential.

```
             +-------+  node 1 (v1p/v1n)       +-------+  node 2 (outp/outn)
 inp/inn --->| OTA 1 |--+---------+----------->| OTA 2 |--+---------+---> clamp ---> ADC
             +-------+  |  C1     |            +-------+  |  C2     |
             (ota_in)   |  42 pF  +-- OTA Q     (ota)     |  59 pF  |
                        |  CMFB 1 |   (ota)               |  CMFB 2 |
                        +---------+<------ OTA 3 <--------+---------+
                                          (ota)
 bias (beta multiplier, start-up, mirror) ---> vbp, vbn of every OTA and CMFB
 enable (en) ---> bias gating, CMFB gating, node 1 and node 2 grounded in power-down
```

## Results

Every figure is from the schematic, with the kit's junction areas and the
estimated wire loads of `cells/channel.spice`, run by `signoff run
signoff/channel.toml` (the bench named in each row). The corners are tt
(typical, 3.3 V, 27 C), slow (ss, wcs passives, 3.0 V, 0 C) and fast (ff, bcs
passives, 3.6 V, 70 C).

| row | limit | tt | slow | fast | bench |
| --- | --- | --- | --- | --- | --- |
| ota_linear_range (V) | at least 0.8 | 1.095 | 1.183 | 0.995 | ota_dc |
| ota_linear_range_stretch (V) | at least 1.0, stretch | 1.095 | 1.183 | 0.995, missed | ota_dc |
| cutoff (Hz) | 200 to 450 | 280.0 | 202.2 | 412.1 | channel_ac |
| peaking (dB) | at most 1 | 0.000 | 0.0004 | 0.000 | channel_ac |
| offset_sigma (mV) | at most 10, 30 samples at tt | 5.72 | | | channel_offset |
| thd (dBc) | at most -36 at tt | -53.1 | -53.8 (a) | -52.1 (a) | channel_thd |
| supply_current (uA) | at most 2 at tt | 1.140 | 0.945 (a) | 1.456 (a) | channel_supply |
| powerdown_current (nA) | at most 20 at fast | 0.0073 (a) | 0.0018 (a) | 0.224 | channel_pd |
| wakeup (ms) | at most 10 | 3.86 | 5.34 | 2.62 | channel_wake |
| wake_final_cm (V) | 1.45 to 1.55 | 1.479 | 1.478 | 1.479 | channel_wake |
| wake_final_vdiff (V) | 0.36 to 0.44 | 0.400 | 0.406 | 0.388 | channel_wake |
| passband_gain (dB) | -1 to 1 at tt | -0.015 | 0.105 (b) | -0.267 (b) | channel_tran |
| alias_rejection (dB) | at least 30 | 46.3 | 52.0 | 39.3 | channel_tran |
| cmfb1_phase_margin (deg) | at least 45 | 70.3 | 73.1 | 66.1 | cmfb_loop |
| cmfb2_phase_margin (deg) | at least 45 | 80.2 | 81.1 | 78.8 | cmfb_loop |
| bias_startup (us) | at most 1000 | 145.6 | 155.8 | 140.1 | bias_start |
| bias_final_current (nA) | 50 to 150 | 99.8 | 82.6 | 127.4 | bias_start |
| thd_model (dBc) | at most -36 | pending | pending | pending | model, not built |
| model_cutoff_agreement (%) | at most 5 | pending | pending | pending | model, not built |

(a) From `signoff sim signoff/channel.toml BENCH --corner CORNER`, at a corner
the row does not judge. (b) Printed by the same `signoff run`, at a corner the
row does not judge.

The rows not yet met and the parts not yet built are listed, each with its
reason, in `signoff/pending`, which the test command prints.

## Ports

| port | direction | level |
| --- | --- | --- |
| vdd, vss | supply | 3.0 to 3.6 V, 0 V |
| inp, inn | input | common mode 1.5 V, 1 Vpp differential full scale |
| vcm | input | 1.5 V common-mode reference |
| en | input | CMOS levels of vdd, high enables |
| outp, outn | output | common mode at vcm, loaded by the ADC's 2 pF a side |

## Use

The required tools are ngspice with the IHP SG13G2 PDK under `$PDK_ROOT`,
Python 3 with NumPy and pytest, GNU make and patch, and `signoff`, the
project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff
run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending
list, so the channel is not signed off yet.

| command | what it does |
| --- | --- |
| `make main` | the channel at typical: channel_ac, channel_tran and channel_supply, printing their figures |
| `make test` | the measurement tests, `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `make stacks` | gm/ID of the tail and load stacks in the channel at tt, slow and fast |
| `make gmid` | gm/ID tables of the kit's sg13_hv devices into `build/gmid` |
| `make cells` | types out `cells/ota.spice` and `cells/ota_in.spice` from `cells/gen_ota.py` |

`bash .ci/run` installs what the tests need and runs `make test`. Its last run on a
clean clone, with an empty HOME on 8 cores, took 4 min 5 s and ended
`SIGNOFF OPEN`.

## Documents

- `doc/design.rst`: sizing, transfer function, offset budget, stacks and bias.
- `doc/design_review.rst`: the findings of the plan reviews and the runs that
  cover them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
