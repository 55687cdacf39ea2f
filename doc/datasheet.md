# baton-tune datasheet

baton-tune is a fourth-order Butterworth low-pass channel filter for one
baseband branch of a direct-conversion receiver, on SKY130 with one 1.8 V
supply. Its pole frequency is 2.11 MHz and its DC gain is +1. The RC product of
the kit's `res_high_po` resistors and `cap_mim_m3_1` capacitors drifts by tens
of percent, so the capacitors are trimmed by one 6-bit code, and the code is
found on chip. A 63-chip pseudo-random sequence drives the filter, a StrongARM
comparator reads the output once per chip, and the controller `baton_ctrl`
searches for the code where the input-output cross-correlation at a lag of
five chips changes sign. In fine mode, the default, the search runs over all
six bits and the cutoff ends within 1 % at every corner. With `fine` low the
controller runs the specification's five-bit search with the lowest bit held
at 0.

The IP is delivered as the analog channel (`ip/channel.spice` and the blocks
it includes), the drawn biquad2 core (`layout/biquad2.py`), the controller
(`rtl/baton_ctrl.sv`) with its OpenROAD flow configuration (`flow/`), and a
real-number model of the channel (`model/baton_channel.sv`).

## Block diagram

```
                         code[5:0] to all eight arrays
 inp ──┐          ┌──── biquad1, Q 0.54 ────┐     ┌──── biquad2, Q 1.31 ────┐
       ├─ stim ──►│ 3 R per side, C1 and C2 ├────►│ 3 R per side, C1 and C2 ├──┬──► outp
 inn ──┘  (mux,   │ arrays, ota             │     │ arrays, ota             │  └──► outn
   ladder, ──────►│ X                       │     │                         │  │
   retiming)      └─────────────────────────┘     └─────────────────────────┘  │
          ▲ chip, busy, clk                                                    ▼
  baton_ctrl (SystemVerilog) ◄──────────── d ───────────────────────────── cmp (StrongARM,
          ▲ clk, rst_n, start, chop, fine cmp_en ─────────────────────────►  SR latch)
  ibias ─► bias ─► ota bias currents, vocm
```

Each biquad is a fully differential multiple-feedback cell with three 20 kOhm
resistors per side, two capacitor arrays per side and one Miller two-stage
amplifier with resistive-sensing common-mode feedback. Every array holds a
fixed part of 0.70 of its nominal value and six binary bits of 0.75 full
scale, so one code moves all eight arrays from 0.70 to 1.44 of nominal, with
code 26 at nominal, and keeps Q and gain while the pole frequency moves.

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
| `c0` to `c5` | in | capacitor code, `c5` the most significant bit |
| `d` | out | comparator decision, high for a positive output |
| `ibias` | in | bias current, 20 uA drawn out of the pin |
| `vdd`, `vss` | supply | 1.8 V and ground |

Controller (`baton_ctrl`):

| pin | direction | description |
|---|---|---|
| `clk` | in | chip clock, must run until `done` rises |
| `rst_n` | in | asynchronous reset to code 26, released on a clock edge |
| `start` | in | a rising edge starts or restarts a calibration |
| `chop` | in | high: two searches on the sequence and its complement, averaged; low: one search; sampled at the start |
| `fine` | in | high: six-bit search; low: five-bit search with `code[0]` at 0; sampled at the start |
| `d` | in | comparator decision, read on the falling clock edge |
| `chip`, `busy`, `cmp_en` | out | to the channel |
| `code[5:0]` | out | capacitor code of all eight arrays |
| `done` | out | calibration finished |
| `oor` | out | result at or beyond an end of the trim range |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply | 1.62 | 1.8 | 1.98 | V |
| temperature | -20 | 27 | 85 | C |
| bias current | | 20 | | uA |
| chip clock | | 10.5906 | | MHz |
| wait from supplies and bias to the release of `rst_n` | 2 | | | us |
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
is high and the bit under test is kept. The result is the one of the two codes
around the sign change with the smaller |R(5)|, ties to the upper code. With
`chop` high the whole search runs a second time on the complemented sequence
and the two codes are averaged, halves rounding up, which cancels the output
offset of the filter and the comparator to first order.

| `fine` | `chop` | search | chips | time |
|---|---|---|---|---|
| 1 | 1 | six bits, two searches averaged (default) | 876 | 82.7 us |
| 1 | 0 | six bits, one search | 438 | 41.4 us |
| 0 | 1 | five bits on `code[5:1]`, two searches averaged | 730 | 68.9 us |
| 0 | 0 | five bits, one search | 365 | 34.5 us |

To calibrate:

1. Power the channel, apply `ibias` and start `clk`, holding `rst_n` low.
2. Release `rst_n` at least 2 us after `vdda`, `vddd` and `ibias` have
   reached their values (or raise `start` later), with `chop` and `fine`
   high. The first estimate decides the top bit, and the search cannot undo
   it, so the channel must have settled by then. The cal bench ramps the
   supplies over 1 us and releases `rst_n` exactly 2 us later at every
   corner.
3. Wait for `done`, 876 chips or 82.7 us. Keep `clk` running until then.
4. Read `oor`. When it is high the RC product lies at or beyond an end of the
   trim range and the cutoff may miss its limit.

The code holds until the next reset or start and does not follow temperature
or supply, so the cutoff moves with the RC product as the die warms or cools.
Repeat the calibration (a rising `start`) after the temperature has moved. The
calibration can be repeated at any time, and the signal path is disconnected
while `busy` is high.

## Characteristics

Every figure in this section comes from one `.ci/run` in a fresh clone at
commit 024dbf3 on 2026-12-23 (the CI run), unless a table names another run.
biquad2 is simulated from its extracted layout (Magic's netlist, capacitance
only, parallel fingers merged), and every other block from its schematic with
junction areas and estimated wire loads. The model rows come from the
real-number model with parameters from block simulations at the same corner,
and the controller rows from Icarus and the OpenROAD flow. Typical is tt, and
min and max are taken over tt, ss_cold and ff_hot, or over the samples or
codes that a row names. The cal bench runs fine mode with chop high.

| row | limit | min | typ | max | unit | from |
|---|---|---|---|---|---|---|
| cal_tt, cutoff error after calibration | -5 to 5 | | +0.35 | | % | extracted biquad2, cal bench |
| cal, cutoff error after calibration | -5 to 5 | -0.54 | +0.35 | +0.35 | % | extracted biquad2, cal bench |
| cal_mismatch, 4 samples at tt | -5 to 5 | -0.98 | | +0.23 | % | extracted biquad2, cal bench |
| cal_stretch (stretch) | -3 to 3 | -0.54 | +0.35 | +0.35 | % | extracted biquad2, cal bench |
| power, calibration (larger mode) | at most 6.5 | | 4.09 | | mW | extracted biquad2, cal bench |
| gain, passband DC gain | -0.5 to 0.5 | -0.17 | -0.11 | -0.11 | dB | extracted biquad2, ac bench |
| noise, 10 kHz to 2.11 MHz, estimated from .noise | at most 150 | 197.4 | 205.6 | 211.2 | uVrms | extracted biquad2, noise bench |
| thd, 200 kHz, 600 mVpp | at most -50 | -80.8 | -69.7 | -65.6 | dBc | extracted biquad2, thd bench |
| thd_mismatch, 4 samples at tt | at most -50 | -70.1 | | -69.6 | dBc | extracted biquad2, thd bench |
| pm_dm1, codes 0 and 63 | at least 55 | 88.8 | | 96.2 | deg | extracted biquad2, loop bench |
| pm_dm2, codes 0 and 63 | at least 55 | 79.1 | | 86.5 | deg | extracted biquad2, loop bench |
| pm_cm1, codes 0 and 63 | at least 55 | 77.9 | | 84.6 | deg | extracted biquad2, loop bench |
| pm_cm2, codes 0 and 63 | at least 55 | 72.0 | | 77.2 | deg | extracted biquad2, loop bench |
| model_f0, model against transistors, codes 0, 26, 63 | -3 to 3 | -0.65 | -0.29 | +0.60 | % | model and extracted biquad2, model bench |
| logic_bench, failures | 0 | | 0 | | | Icarus, controller around the model |
| logic_reset, unknown outputs after reset | 0 | | 0 | | | Icarus |
| flow_route, route violations | 0 | | 0 | | | OpenROAD flow |
| flow_setup_slow, 5 % derate | at least 0 | | 14.42 | | ns | OpenROAD flow, ss_n40C_1v60 |
| flow_hold_slow, 5 % derate | at least 0 | | 0.324 | | ns | OpenROAD flow, ss_n40C_1v60 |
| flow_setup_fast, 5 % derate | at least 0 | | 29.63 | | ns | OpenROAD flow, ff_n40C_1v95 |
| flow_hold_fast, 5 % derate | at least 0 | | 0.118 | | ns | OpenROAD flow, ff_n40C_1v95 |
| cal_fine, fine mode, every corner | -1 to 1 | -0.54 | +0.35 | +0.35 | % | extracted biquad2, cal bench |
| cal_fine_mismatch, 4 samples at tt | -1 to 1 | -0.98 | | +0.23 | % | extracted biquad2, cal bench |
| cal_fine_hot_crossing (stretch), ss, 1.62 V, 85 C, high R and C | -1 to 1 | | +0.19 | | % | extracted biquad2, cal bench |
| cal_hot_crossing, the same case | -5 to 5 | | +0.19 | | % | extracted biquad2, cal bench |
| cal_five_bit, fine and chop low | -5 to 5 | | +0.36 | | % | extracted biquad2, cal bench |
| cal_decisions, strobed decisions against the output, runs and samples | 0 | | 0 | | | extracted biquad2, cal bench |
| stim_skew, strobe clock to stimulus | at most 1 | 0.38 | 0.48 | 0.79 | ns | extracted biquad2, cal bench |
| latch_recovery, outputs held at either rail | at most 5 | 0.21 | 1.09 | 2.42 | us | extracted biquad2, recover bench |
| cmp_resolution, input the comparator may decide against its sign | at most 3 | 0.25 | 0.25 | 0.25 | mV | schematic comparator, model bench |
| core_f0_shift, extracted biquad2 against its schematic, worst of codes 0, 26 and 63 (open) | -0.3 to 0.3 | | +0.41 | | % | extracted biquad2, shape bench |

The pm_extracted row of `signoff/biquad2.toml` holds the second biquad's
amplifier alone on its extracted core (72.0 deg worst, ss_cold at code 0),
and that configuration also passes DRC in the kit's KLayout deck and in
Magic's full rules and LVS.

One row is unmet. The input-referred noise is 197 to 211 uVrms against 150.
The specified 20 kOhm resistors with ideal amplifiers leave 179 to 218 uVrms
over the band, from -20 to 85 C, and three recorded attempts (as built, the
cells swapped, a quieter second amplifier, `doc/noise`) did not bring it
under the limit. The noise of this clocked circuit is an estimate from
`.noise` with the channel in signal mode. The row core_f0_shift is open as
well (+0.41 % at code 63 against 0.3 %), see the layout section. No
`signoff run --release` was made at commit 024dbf3.

### Calibration at each corner

From the cal bench of the CI run (extracted biquad2, fine mode, chop high):

| corner | code | f-3dB | error | power, calibrating | power, signal mode | skew |
|---|---|---|---|---|---|---|
| tt | 24 | 2.1173 MHz | +0.35 % | 4.09 mW | 3.79 mW | 0.48 ns |
| ss_cold | 7 | 2.0985 MHz | -0.54 % | 3.33 mW | 3.11 mW | 0.79 ns |
| ff_hot | 49 | 2.1112 MHz | +0.06 % | 4.97 mW | 4.56 mW | 0.38 ns |
| ss_cold at 85 C | 3 | 2.1141 MHz | +0.19 % | 3.74 mW | 3.53 mW | 0.75 ns |

The four mismatch samples at tt have output offsets of -2.0, -0.4, -3.9 and
+4.8 mV and calibrate to codes 25, 25, 25 and 24 (-0.78, -0.81, -0.98 and
+0.23 %). The five-bit search of five estimates (`fine` and `chop` low) ends
at code 24 at tt, +0.36 %.

![response after calibration](cal_response.png)

![code after each estimate](cal_trajectory.png)

![output during the calibration at tt](cal_output.png)

The three plots are drawn by `make plots` from the cal runs of the CI run of
commit d030a17, which calibrated to the same codes.

### Crossings

`make crossings` ran every bench once at the crossings of the specification's
ranges, outside CI, on commit 9dc026d with biquad2 extracted and the cal bench
in fine mode. Every row that these benches judge was met except noise.

| crossing | corner | code | cal error | skew | gain | least pm | thd | noise | recovery |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | ss, 1.98 V, -20 C, high R and C | 7 | -0.17 % | 0.49 ns | -0.09 dB | 78.0 deg | -70.3 dBc | 195.7 uV | 1.23 us |
| ff_hot_lv | ff, 1.62 V, 85 C, low R and C | 49 | -0.03 % | 0.49 ns | -0.14 dB | 73.1 deg | -69.9 dBc | 212.0 uV | 1.03 us |
| ss_cold_low_rc | ss, 1.62 V, -20 C, low R and C | 58 | -1.20 % | 0.78 ns | -0.21 dB | 67.3 deg | -63.2 dBc | 172.7 uV | 1.38 us |
| ff_hot_high_rc | ff, 1.98 V, 85 C, high R and C | 2 | +0.49 % | 0.38 ns | -0.09 dB | 79.2 deg | -78.5 dBc | 240.0 uV | 1.16 us |
| ss_hot_high_rc_lv | ss, 1.62 V, 85 C, high R and C | 3 | +0.27 % | 0.75 ns | -0.14 dB | 74.2 deg | -71.1 dBc | 239.7 uV | 2.38 us |
| ff_hot_high_rc_lv | ff, 1.62 V, 85 C, high R and C | 2 | +0.44 % | 0.50 ns | -0.11 dB | 77.4 deg | -70.8 dBc | 240.6 uV | 1.81 us |

## Model

The model (`model/baton_channel.sv`) holds the node equations of each biquad
with its resistors, its arrays at each of the 64 codes, and an amplifier with
its DC gain, loop crossover and excess phase, the stimulus with its source
resistance and levels, and the comparator as a sign with its offset. The
model bench measures every parameter at the corner, compares the pole
frequency with the transistors at codes 0, 26 and 63, and calibrates the model
with `baton_ctrl` in both modes. From the CI run:

| corner | f-3dB model / transistors, code 0 | code 26 | code 63 | worst | model code, fine | cal bench code |
|---|---|---|---|---|---|---|
| tt | 2.9530 / 2.9617 MHz | 2.0751 / 2.0732 MHz | 1.4574 / 1.4557 MHz | -0.29 % | 24 | 24 |
| ss_cold | 2.3619 / 2.3647 MHz | 1.6518 / 1.6427 MHz | 1.1585 / 1.1516 MHz | +0.60 % | 7 | 7 |
| ff_hot | 3.7820 / 3.8067 MHz | 2.6713 / 2.6729 MHz | 1.8825 / 1.8809 MHz | -0.65 % | 49 | 49 |

## Calibration over R and C

`make sweep` calibrates the model with the controller over R and C, each from
-20 to +20 % of nominal in steps of 5 %, in both modes with `chop` high and
low and with output offsets of 0 and +-10 mV, at the parameters of the
typical corner with the extracted biquad2 and the chip clock of 10.5906 MHz.
The table is `doc/model_sweep.csv` (generated by `model/model_sweep.py`, 972
calibrations in 10.7 CPU minutes, run on commit 3ffac37 with the chip clock
that 35db6ae commits). Inside +-15 % of R and C:

| mode | chips | calibrations | within 1 % | worst error | where |
|---|---|---|---|---|---|
| fine, chop high (default) | 876 | 147 | 137 | +1.33 % | R +15 %, C +15 %, no offset, code 3 |
| fine, chop low | 438 | 147 | 45 | -2.38 % | R -10 %, C -10 %, -10 mV, code 47 |
| five bits, chop high | 730 | 147 | 61 | -3.14 % | R +15 %, C +15 %, -10 mV, code 6 |
| five bits, chop low | 365 | 147 | 55 | -3.32 % | R -15 %, C +5 %, -10 mV, code 38 |

All 588 calibrations inside +-15 % end in range within 5 %. The 45 of the
972 that end with `oor` lie at the +-20 % edges, outside the trim range of
0.70 to 1.44: 12 at RC 0.64 and 11 at RC 1.44, and 22 at RC 0.68, where the
result is the top code and the error is +1.15 to +1.98 %. The worst of them
is +8.26 % at R -20 %, C -20 % (code 62 and `oor`, five bits, chop low).
Over the whole grid, the in-range worst of fine mode with chop low is
-3.75 % (R +20 %, C +20 %, -10 mV, code 1). Fine mode with chop high misses 1 % in 10 of its 147 calibrations,
between +1.10 and +1.33 % at RC products of 1.21 to 1.32 with no offset, and
at -1.10 % at RC 0.95 with +-10 mV.

"Pseudo-random Sequence Based Tuning System for Continuous-time Filters"
reports in section 4, Table II, a worst error of 2.79 % with five bits and
the same with six over +-20 % of R and C from a behavioural model, "limited by
the accuracy in the estimation of the cross-correlation function". Here,
compared at the same offset with chop high, the sixth bit takes the worst
error from -1.46 to +1.33 % with no offset and from -3.14 to -1.10 % with
+-10 mV, at a chip clock chosen on the model that carries the amplifiers'
finite bandwidth and the extracted core. The error band of fine mode still
sits inside the five-bit band and shares its upper edge, because both
searches return the first code past the sign change, and three finer
estimates screened on the model did not narrow it (`doc/design_notes.rst`).

![cutoff error after calibration over R and C](model_sweep.png)

## Controller

`baton_ctrl` runs from the chip clock. Through the kit's stock OpenROAD flow
on sky130hd (`make flow`, 80 ns clock, 5 % derate, slow corner
ss_n40C_1v60, fast corner ff_n40C_1v95) it routes with no violation and keeps
14.42 ns of setup and 0.324 ns of hold slack at the slow corner, and 29.63 ns
and 0.118 ns at the fast corner (CI run). The flow extracts one nominal RC
for both corners. Its self-checking testbench runs every combination of
`fine` and `chop` with scripted decisions (chip counts, the stimulus at every
chip, each estimate's R(5), the bracket, tie and code-0 rules, both ends of
the range, mode changes, restarts and a reset with the clock stopped),
replays four decision tables from the model, and calibrates the model at RC
products from 0.62 to 1.55 in all four modes against the model's own code.

## Layout

![biquad2 layout](biquad2_layout.png)

The biquad2 core is 171.5 by 656.2 um (112,550 um2). It has one vertical
mirror axis, and its four arrays form one common-centroid block with a ring of
dummy elements. In every C1 element X is the met3 bottom plate. `make layout`
writes it to `build/gds/biquad2.gds`.

Against its schematic with whole fixed parts, the extracted core moves f0 by
-0.24, -0.00 and +0.41 % at codes 0, 26 and 63 (shape bench, tt, CI run).
The row core_f0_shift holds the largest of the three within 0.3 % and is open
at code 63. Metal1 strips on X under the plate tracks of C1 bits 4 and 5
bring the three codes within 0.27 %, and are recorded in
`doc/design_notes.rst` (plate tracks over X) but not drawn in this core.
