# baton-tune datasheet

baton-tune is a fourth-order Butterworth low-pass channel filter for one
baseband branch of a direct-conversion receiver, on SKY130 with one 1.8 V
supply. Its pole frequency is 2.11 MHz and its DC gain is +1. The RC product of
the kit's `res_high_po` resistors and `cap_mim_m3_1` capacitors drifts by tens
of percent, so the capacitors are trimmed by one 5-bit code, and the code is
found on chip. A 63-chip pseudo-random sequence drives the filter, a StrongARM
comparator reads the output once per chip, and the controller `baton_ctrl`
searches for the code where the input-output cross-correlation at a lag of
five chips changes sign.

The IP is delivered as the analog channel (`ip/channel.spice` and the blocks
it includes), the drawn biquad2 core (`layout/biquad2.py`), the controller
(`rtl/baton_ctrl.sv`) with its OpenROAD flow configuration (`flow/`), and a
real-number model of the channel (`model/baton_channel.sv`).

## Block diagram

```
                         code[4:0] to all eight arrays
 inp ──┐          ┌──── biquad1, Q 0.54 ────┐     ┌──── biquad2, Q 1.31 ────┐
       ├─ stim ──►│ 3 R per side, C1 and C2 ├────►│ 3 R per side, C1 and C2 ├──┬──► outp
 inn ──┘  (mux,   │ arrays, ota             │     │ arrays, ota             │  └──► outn
   ladder, ──────►│ X                       │     │                         │  │
   retiming)      └─────────────────────────┘     └─────────────────────────┘  │
          ▲ chip, busy, clk                                                    ▼
  baton_ctrl (SystemVerilog) ◄──────────── d ───────────────────────────── cmp (StrongARM,
          ▲ clk, rst_n, start, chop       cmp_en ─────────────────────────►  SR latch)
  ibias ─► bias ─► ota bias currents, vocm
```

Each biquad is a fully differential multiple-feedback cell with three 20 kOhm
resistors per side, two capacitor arrays per side and one Miller two-stage
amplifier with resistive-sensing common-mode feedback. Every array holds a
fixed part of 0.70 of its nominal value and five binary bits of 0.75 full
scale, so one code moves all eight arrays from 0.70 to 1.43 of nominal and
keeps Q and gain while the pole frequency moves.

## Pins

Channel (`channel`):

| pin | direction | description |
|---|---|---|
| `inp`, `inn` | in | signal input, common mode VDD/2 |
| `outp`, `outn` | out | filter output, `outp - outn = +H (inp - inn)` |
| `chip` | in | stimulus chip from the controller, retimed on the clock edge |
| `busy` | in | high during calibration: input disconnected, stimulus on |
| `cmp_en` | in | strobe enable of the comparator |
| `clk` | in | chip clock, buffered inside for the stimulus and the strobe |
| `c0` to `c4` | in | capacitor code, `c4` the most significant bit |
| `d` | out | comparator decision, high for a positive output |
| `ibias` | in | bias current, 20 uA drawn out of the pin |
| `vdd`, `vss` | supply | 1.8 V and ground |

Controller (`baton_ctrl`):

| pin | direction | description |
|---|---|---|
| `clk` | in | chip clock, must run until `done` rises |
| `rst_n` | in | asynchronous reset to code 13, released on a clock edge |
| `start` | in | a rising edge starts or restarts a calibration |
| `chop` | in | high: two searches on the sequence and its complement, averaged; low: one search |
| `d` | in | comparator decision |
| `chip`, `busy`, `cmp_en` | out | to the channel |
| `code[4:0]` | out | capacitor code of all eight arrays |
| `done` | out | calibration finished |
| `oor` | out | result at or beyond an end of the trim range |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply | 1.62 | 1.8 | 1.98 | V |
| temperature | -20 | 27 | 85 | C |
| bias current | | 20 | | uA |
| chip clock | | 10.7534 | | MHz |
| input common mode | | VDD/2 | | |
| source resistance, per side | | 100 | | Ohm |
| load, per side, beside the comparator | | 2 | | pF |

The benches hold the corners of the specification: tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).

## Calibration

A calibration starts at the release of `rst_n` and at every rising edge of
`start`. While `busy` is high the signal input is disconnected and a resistor
ladder drives node X of biquad1 through its own resistor, so that ladder,
switch and resistor add up to R1. Each estimate waits 10 chips after a code
change and then accumulates R(5), the sum over one 63-chip period of the chip
five chips back times the comparator decision. R(5) < 0 means that the cutoff
is high and the bit under test is kept. Five estimates search the code from
`c4` down to `c0`, and the result is the one of the two codes around the sign
change with the smaller |R(5)|, ties to the upper code. With `chop` high the
whole search runs a second time on the complemented sequence and the two codes
are averaged, halves rounding up, which cancels the output offset of the
filter and the comparator to first order.

To calibrate:

1. Power the channel, apply `ibias` and start `clk`.
2. Release `rst_n` (or raise `start`) with `chop` high.
3. Wait for `done`, 730 chips or 67.9 us. Keep `clk` running until then.
4. Read `oor`. When it is high the RC product lies at or beyond an end of the
   trim range and the cutoff may miss its limit.

The code holds until the next reset or start. The calibration can be repeated
at any time, and the signal path is disconnected while `busy` is high.

## Characteristics

Every figure in this section comes from one `.ci/run` in a fresh clone at
commit c2aa182 on 2026-12-22 (the CI run), unless a table names another run. biquad2
is simulated from its extracted layout (Magic's netlist, capacitance only,
parallel fingers merged), and every other block from its schematic with
junction areas and estimated wire loads. The model rows come from the
real-number model with parameters from block simulations at the same corner,
and the controller rows from Icarus and the OpenROAD flow. Typical is tt, and
min and max are taken over tt, ss_cold and ff_hot, or over the samples or
codes that a row names.

| row | limit | min | typ | max | unit | from |
|---|---|---|---|---|---|---|
| cal_tt, cutoff error after calibration | -5 to 5 | | +0.34 | | % | extracted biquad2, cal bench |
| cal, cutoff error after calibration | -5 to 5 | +0.34 | +0.34 | +1.36 | % | extracted biquad2, cal bench |
| cal_mismatch, 4 samples at tt | -5 to 5 | +0.19 | | +0.41 | % | extracted biquad2, cal bench |
| cal_stretch (stretch) | -3 to 3 | +0.34 | +0.34 | +1.36 | % | extracted biquad2, cal bench |
| power, calibration (larger mode) | at most 6.5 | | 4.09 | | mW | extracted biquad2, cal bench |
| gain, passband DC gain | -0.5 to 0.5 | -0.17 | -0.11 | -0.11 | dB | extracted biquad2, ac bench |
| noise, 10 kHz to 2.11 MHz, estimated from .noise | at most 150 | 195.4 | 203.5 | 212.2 | uVrms | extracted biquad2, noise bench |
| thd, 200 kHz, 600 mVpp | at most -50 | -81.0 | -69.7 | -65.5 | dBc | extracted biquad2, thd bench |
| thd_mismatch, 4 samples at tt | at most -50 | -69.7 | | -69.6 | dBc | extracted biquad2, thd bench |
| pm_dm1, codes 0 and 31 | at least 55 | 88.9 | 91.9 | 96.2 | deg | extracted biquad2, loop bench |
| pm_dm2, codes 0 and 31 | at least 55 | 79.0 | 80.7 | 86.5 | deg | extracted biquad2, loop bench |
| pm_cm1, codes 0 and 31 | at least 55 | 78.0 | 82.5 | 84.8 | deg | extracted biquad2, loop bench |
| pm_cm2, codes 0 and 31 | at least 55 | 72.1 | 75.9 | 77.4 | deg | extracted biquad2, loop bench |
| model_f0, model against transistors, codes 0, 13, 31 | -3 to 3 | -0.59 | -0.19 | +0.64 | % | model and extracted biquad2, model bench |
| logic_bench, failures | 0 | | 0 | | | Icarus, controller around the model |
| logic_reset, unknown outputs after reset | 0 | | 0 | | | Icarus |
| flow_route, route violations | 0 | | 0 | | | OpenROAD flow |
| flow_setup_slow, 5 % derate | at least 0 | | 17.42 | | ns | OpenROAD flow, ss_n40C_1v60 |
| flow_hold_slow, 5 % derate | at least 0 | | 0.359 | | ns | OpenROAD flow, ss_n40C_1v60 |
| flow_setup_fast, 5 % derate | at least 0 | | 29.62 | | ns | OpenROAD flow, ff_n40C_1v95 |
| flow_hold_fast, 5 % derate | at least 0 | | 0.145 | | ns | OpenROAD flow, ff_n40C_1v95 |
| cal_hot_crossing, ss, 1.62 V, 85 C, high R and C | -5 to 5 | | +1.97 | | % | extracted biquad2, cal bench |
| stim_skew, strobe clock to stimulus | at most 1 | 0.38 | 0.48 | 0.78 | ns | extracted biquad2, cal bench |
| latch_recovery, outputs held at either rail | at most 5 | 0.21 | 1.10 | 2.44 | us | schematic, recover bench |
| core_f0_shift, extracted biquad2 against its schematic, code 13 | -0.3 to 0.3 | | -0.11 | | % | extracted biquad2, shape bench |

The pm_extracted row of `signoff/biquad2.toml` holds the second biquad's
amplifier alone on its extracted core, and that configuration also passes
DRC in the kit's KLayout deck and in Magic's full rules and LVS.

One row is unmet. The input-referred noise is 195 to 212 uVrms against 150.
The specified 20 kOhm resistors alone give about 198 uVrms over the band, and
three recorded attempts (as built, the cells swapped, a quieter second
amplifier) did not bring it under the limit (`doc/design_notes.rst`). The
noise of this clocked circuit is an estimate from `.noise` with the channel
in signal mode. A `signoff run --release` of both configurations at commit
c2aa182 ended in SIGNOFF PASS for biquad2 and failed for the channel on this
row alone.

### Calibration at each corner

From the cal bench of the CI run (extracted biquad2):

| corner | code | f-3dB | error | power, calibrating | power, signal mode | skew |
|---|---|---|---|---|---|---|
| tt | 12 | 2.1171 MHz | +0.34 % | 4.09 mW | 3.79 mW | 0.48 ns |
| ss_cold | 3 | 2.1386 MHz | +1.36 % | 3.33 mW | 3.11 mW | 0.78 ns |
| ff_hot | 24 | 2.1291 MHz | +0.91 % | 4.97 mW | 4.56 mW | 0.38 ns |
| ss_cold at 85 C | 1 | 2.1516 MHz | +1.97 % | 3.74 mW | 3.54 mW | 0.73 ns |

The four mismatch samples at tt have output offsets of +0.3, +4.9, +2.9 and
-0.6 mV, and all four calibrate to code 12 (+0.19 to +0.41 %).

![response after calibration](cal_response.png)

![code after each estimate](cal_trajectory.png)

![output during the calibration at tt](cal_output.png)

The three plots are drawn by `make plots` from the cal runs of the CI run.

### Crossings

`make crossings` ran every bench once at the crossings of the specification's
ranges, outside CI, on commit 960c74a with biquad2 extracted (before the
fingers were merged). Every row that these benches judge was met except
noise.

| crossing | corner | code | cal error | skew | gain | least pm | thd | noise | recovery |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | ss, 1.98 V, -20 C, high R and C | 3 | +1.57 % | 0.48 ns | -0.09 dB | 78.2 deg | -70.3 dBc | 199.7 uV | 1.24 us |
| ff_hot_lv | ff, 1.62 V, 85 C, low R and C | 24 | +0.80 % | 0.49 ns | -0.14 dB | 73.3 deg | -70.0 dBc | 213.0 uV | 1.03 us |
| ss_cold_low_rc | ss, 1.62 V, -20 C, low R and C | 29 | -1.06 % | 0.76 ns | -0.21 dB | 67.5 deg | -63.2 dBc | 170.2 uV | 1.39 us |
| ff_hot_high_rc | ff, 1.98 V, 85 C, high R and C | 1 | +0.58 % | 0.37 ns | -0.09 dB | 79.4 deg | -78.7 dBc | 241.5 uV | 1.17 us |
| ss_hot_high_rc_lv | ss, 1.62 V, 85 C, high R and C | 1 | +2.04 % | 0.73 ns | -0.14 dB | 74.3 deg | -71.2 dBc | 245.1 uV | 2.40 us |
| ff_hot_high_rc_lv | ff, 1.62 V, 85 C, high R and C | 1 | +0.51 % | 0.49 ns | -0.11 dB | 77.6 deg | -70.8 dBc | 242.2 uV | 1.82 us |

## Model

The model (`model/baton_channel.sv`) holds the node equations of each biquad
with its resistors, its arrays at the code, and an amplifier with its DC gain,
loop crossover and excess phase, the stimulus with its source resistance and
levels, and the comparator as a sign with its offset. The model bench measures
every parameter at the corner, compares the pole frequency with the
transistors, and calibrates the model with `baton_ctrl`. From the CI run:

| corner | f-3dB model / transistors, code 0 | code 13 | code 31 | worst | model code | cal bench code |
|---|---|---|---|---|---|---|
| tt | 2.9523 / 2.9579 MHz | 2.0747 / 2.0737 MHz | 1.4700 / 1.4674 MHz | -0.19 % | 12 | 12 |
| ss_cold | 2.3600 / 2.3615 MHz | 1.6518 / 1.6431 MHz | 1.1688 / 1.1614 MHz | +0.64 % | 3 | 3 |
| ff_hot | 3.7805 / 3.8030 MHz | 2.6721 / 2.6739 MHz | 1.8977 / 1.8971 MHz | -0.59 % | 24 | 24 |

The model code is where R(5) of the model changes sign, which is also the
code that its calibration returns.

## Calibration over R and C

`make sweep` calibrates the model with the controller over R and C, each from
-20 to +20 % of nominal in steps of 5 %, with `chop` high and low and with
output offsets of 0 and +-10 mV, at the parameters of the typical corner. The
table is `doc/model_sweep.csv` (generated by `model/model_sweep.py`, 486
calibrations in 6.2 CPU minutes, run on commit 0c7a44e).

| grid | calibrations | in range and within 5 % | worst error | where |
|---|---|---|---|---|
| R and C within +-15 % | 294 | 294 | +4.26 % | R +15 %, C +10 %, chop low, +10 mV |
| R and C within +-20 % | 486 | 458 | +8.30 % | R -20 %, C -20 %, code 31 and `oor` |

Inside +-15 % every calibration ends in range within 5 %. With chop high the
worst error inside +-15 % is smaller than with chop low, because the second
search cancels the offset. The 28 calibrations flagged `oor` lie at the
+-20 % edges, where the RC product of 0.64 or 1.44 leaves the trim range of
0.70 to 1.43. "Pseudo-random Sequence Based Tuning System for Continuous-time
Filters" reports in section 4, Table II, a worst error of 2.79 % with five bits
over +-20 % of R and C from a behavioural model. The trim range here is set by
the specification's arrays, which do not reach the -20 %/-20 % corner, and the
model carries the amplifiers' finite bandwidth and the stimulus source
resistance, which that behavioural model leaves out.

![cutoff error after calibration over R and C](model_sweep.png)

## Controller

`baton_ctrl` runs from the chip clock. Through the kit's stock OpenROAD flow
on sky130hd (`make flow`, 80 ns clock, 5 % derate, slow corner
ss_n40C_1v60, fast corner ff_n40C_1v95) it routes with no violation and keeps
17.42 ns of setup and 0.359 ns of hold slack at the slow corner, and 29.62 ns
and 0.145 ns at the fast corner (CI run). The flow extracts one nominal
RC for both corners. Its self-checking testbench calibrates the model at RC
products from 0.62 to 1.55 with `chop` high and low and checks the code, `oor`
and `done` against the model's own best code, beside scripted decision cases.

## Layout

![biquad2 layout](biquad2_layout.png)

The biquad2 core is 171.5 by 649.2 um. It has one vertical mirror axis, and
its four arrays form one common-centroid block with a ring of dummy
elements. `make layout` writes it to `build/gds/biquad2.gds`.
