# baton-tune

baton-tune is a self-calibrating fourth-order Butterworth low-pass channel filter
for the baseband of a direct-conversion receiver, on SKY130 with one 1.8 V
supply. Its pole frequency is 2.11 MHz and its DC gain is +1. Two fully
differential multiple-feedback biquads (Q 0.54 and 1.31) are built from 20 kOhm
`res_high_po` resistors and 6-bit `cap_mim_m3_1` arrays. One 6-bit code sets all
eight arrays, and the code is found on chip: a 63-chip pseudo-random sequence
drives the filter, a StrongARM comparator reads its output once per chip, and a
SystemVerilog controller searches for the code where the input-output
cross-correlation at a lag of five chips changes sign. In fine mode, the
default, the search runs over all six bits. With `fine` low it is the
specification's five-bit search with the lowest bit held at 0.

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

## Results

The datasheet (`doc/datasheet.md`) holds every row with its minimum, typical
and maximum over the corners. Every figure below comes from one `.ci/run` in a
fresh clone at commit 024dbf3 on 2026-12-23 (the CI run), run on all eight
cores of the machine, unless it names another run. biquad2 is simulated from its
extracted layout (capacitance only, parallel fingers merged) in every bench,
and every other block from its schematic. The cal bench runs fine mode with
chop high, the product's default. Rows marked open stand in
`signoff/pending`.

| row | limit | worst | where | status |
|---|---|---|---|---|
| cal_tt, cutoff error after calibration | within 5 % | +0.35 % | tt | met |
| cal, cutoff error after calibration | within 5 % | -0.54 % | ss_cold | met |
| cal_mismatch, 4 samples | within 5 % | -0.98 % | tt sample 3 | met |
| cal_stretch (stretch) | within 3 % | -0.54 % | ss_cold | met |
| power, calibration and signal mode | 6.5 mW | 4.09 mW | tt | met |
| gain, passband DC gain | within 0.5 dB | -0.17 dB | ss_cold | met |
| noise, 10 kHz to 2.11 MHz, estimated from .noise | 150 uV | 211.2 uV | ff_hot | open, out of reach |
| thd, 200 kHz, 600 mVpp | -50 dBc | -65.6 dBc | ss_cold | met |
| thd_mismatch, 4 samples | -50 dBc | -69.6 dBc | tt sample 2 | met |
| pm_dm1, codes 0 and 63 | 55 deg | 88.8 deg | ff_hot, code 63 | met |
| pm_dm2, codes 0 and 63 | 55 deg | 79.1 deg | ff_hot, code 63 | met |
| pm_cm1, codes 0 and 63 | 55 deg | 77.9 deg | ss_cold, code 0 | met |
| pm_cm2, codes 0 and 63 | 55 deg | 72.0 deg | ss_cold, code 0 | met |
| pm_extracted, biquad2 alone, codes 0 and 63 | 55 deg | 72.0 deg | ss_cold, code 0 | met |
| model_f0, model against transistors, codes 0, 26 and 63 | within 3 % | -0.65 % | ff_hot | met |
| logic_bench, logic_reset | 0 | 0 | Icarus | met |
| flow_route | 0 | 0 | OpenROAD | met |
| flow setup and hold slack, slow and fast, 5 % derate | 0 ns | 0.118 ns (hold, fast) | OpenROAD | met |

The project's own rows, from the same run:

| row | limit | worst | where | status |
|---|---|---|---|---|
| cal_fine, fine mode at every corner | within 1 % | -0.54 % | ss_cold | met |
| cal_fine_mismatch, 4 samples | within 1 % | -0.98 % | tt sample 3 | met |
| cal_fine_hot_crossing (stretch), ss at 1.62 V and 85 C, high R and C | within 1 % | +0.19 % | code 3 | met |
| cal_hot_crossing, the same case | within 5 % | +0.19 % | code 3 | met |
| cal_five_bit, five estimates with fine and chop low | within 5 % | +0.36 % | tt | met |
| cal_decisions, cal_decisions_mismatch, decisions against the strobed output | 0 | 0 | every run | met |
| stim_skew, strobe clock to stimulus | 1 ns | 0.79 ns | ss_cold | met |
| latch_recovery, outputs held at either rail | 5 us | 2.42 us | ss_cold | met |
| cmp_resolution, input the comparator may decide against its sign (model bench) | 3 mV | 0.25 mV | every corner | met |
| core_f0_shift, extracted biquad2 against its schematic, worst of codes 0, 26 and 63 | within 0.3 % | +0.41 % | tt, code 63 | open |

`signoff/biquad2.toml` passes DRC in the kit's KLayout deck and in Magic's
full rules, LVS, and the extraction in the same run, and its layout fault is
caught by LVS. The three planted faults of `signoff/baton_tune.toml` (a
circuit fault on the gain row, a connection fault on model_f0 and a logic
fault on the controller bench) are caught. The channel's run ends OPEN on the
rows that stand in `signoff/pending`: noise, which its three records
(`doc/noise`) let stand, and core_f0_shift. No `signoff run --release` was
made at this commit.

The calibration at each corner, from the same run (cal bench, fine mode):

| corner | code | f-3dB | error | busy power | signal power | skew |
|---|---|---|---|---|---|---|
| tt | 24 | 2.1173 MHz | +0.35 % | 4.09 mW | 3.79 mW | 0.48 ns |
| ss_cold | 7 | 2.0985 MHz | -0.54 % | 3.33 mW | 3.11 mW | 0.79 ns |
| ff_hot | 49 | 2.1112 MHz | +0.06 % | 4.97 mW | 4.56 mW | 0.38 ns |
| ss_cold at 85 C | 3 | 2.1141 MHz | +0.19 % | 3.74 mW | 3.53 mW | 0.75 ns |

The four mismatch samples at tt, with output offsets of -2.0, -0.4, -3.9 and
+4.8 mV, calibrate to codes 25, 25, 25 and 24 (-0.78, -0.81, -0.98 and
+0.23 %). The five-bit search at tt ends at code 24 (+0.36 %). The model of
the channel, calibrated with the controller at the same corners, ends in fine
mode at the same codes as the cal bench, 24, 7 and 49. Every strobed decision
of every cal run with more than 3 mV at the comparator follows the sign of the
output (362 to 875 decisions a run). The comparator's resolution, the largest input
it decides against its sign plus one ramp step, is 0.25 mV at every corner
(model bench, row cmp_resolution). `make refcal` repeats the calibration at
tight solver settings (xtrtol 1, no bypass, 5 ns step): at ss_cold, at the
hot crossing and in samples 2 and 3 every estimate agrees with CI's
settings, and in sample 1 one decision at code 24 differs while the final
code agrees (`doc/design_notes.rst`), so the settings stand pending.

![output during the calibration](doc/cal_output.png)

![multi-tone response after the calibration](doc/cal_response.png)

The plots are from the cal runs of the CI run of commit d030a17, drawn by
`make plots`. They were not drawn again, since this design calibrates to the
same codes.

The model sweep over R and C (`make sweep`, `doc/model_sweep.csv`, model
parameters at tt, run on commit 3ffac37 with the chip clock of 35db6ae) ends
within 1 % in 137 of the 147 fine-mode calibrations with chop high inside
+-15 % of R and C and offsets of 0 and +-10 mV. Compared at the same offset,
fine mode reaches +1.33 % with no offset and -1.10 % with +-10 mV, and the
five-bit search with chop high -1.46 % and -3.14 %. The aim of 1 % on the
model is missed. It was tried three ways (`doc/design_notes.rst`): the plain
six-bit search first gave +1.51 %, X on the C1 bottom plates brought it to
+1.33 %, and three finer estimates screened on the model did not narrow it.
The datasheet compares the sweep with the reference paper.

A second round on the model, recorded in `doc/design_notes.rst` and not
adopted, averaged the two chopped searches without a direction (the code
nearest the mean of their interpolated crossings), chose the chip clock for
fine mode at the model parameters of tt, ss_cold and ff_hot with offsets of
0 and +-10 mV, and drew metal1 strips on X under the plate tracks of two C1
bits. On the model it reached 1.25 % at worst over the three corners, the
best figure so far, and three further estimates did not bring it within
1 %. On transistors, at its clock of 10.5571 MHz, it calibrated ss_cold to
-1.54 % (code 8, where the model put code 7), outside the project's 1 % row
that the landed design meets, so the product keeps the landed layout, clock
and average. The model reads the crossing a code apart from the transistors
at ss_cold and ff_hot, and it carries no delay from strobe to stimulus.

The shape bench simulates the extracted biquad2 beside its schematic with
whole fixed parts, on one source (tt, CI run):

| corner | code | f0 extracted | f0 schematic | shift | Q extracted | Q schematic |
|---|---|---|---|---|---|---|
| tt | 0 | 2.849 MHz | 2.856 MHz | -0.24 % | 1.352 | 1.349 |
| tt | 26 | 2.029 MHz | 2.029 MHz | -0.00 % | 1.327 | 1.327 |
| tt | 63 | 1.442 MHz | 1.436 MHz | +0.41 % | 1.312 | 1.312 |

The MIM corners move the arrays and not the wiring that the fixed parts
count, so the row holds the typical corner only.

The row core_f0_shift judges the largest of the three shifts, so it no
longer reads only the code where the wiring was fitted, and it stands open at
+0.41 % (code 63). Metal1 strips on X under the plate tracks of C1 bits 4
and 5 bring the three codes to +0.27, -0.01 and +0.06 % (second of three
attempts, `doc/design_notes.rst`), but they left the product with the
candidate calibration above.

The noise row is open after three recorded attempts (`doc/noise`): the
specified resistors with ideal amplifiers leave 179 to 218 uVrms over the band
and temperature. The bench prints each amplifier's share, 21.0 uV (biquad1)
and 35.7 uV (biquad2) at tt in the CI run. In the flat extraction of biquad2
the share counts the devices with a terminal on one of the amplifier's inner
nets.

### Crossings

`make crossings` ran every bench once at the crossings of the specification's
ranges, outside CI, on commit 9dc026d with biquad2 extracted, the cal bench in
fine mode. Every row that these benches judge was met except noise, as at the
corners, and every strobed decision followed its output.

| crossing | corner | code | cal error | skew | gain | least pm (four loops) | thd | noise | recovery |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | ss, 1.98 V, -20 C, high R and C | 7 | -0.17 % | 0.49 ns | -0.09 dB | 78.0 deg | -70.3 dBc | 195.7 uV | 1.23 us |
| ff_hot_lv | ff, 1.62 V, 85 C, low R and C | 49 | -0.03 % | 0.49 ns | -0.14 dB | 73.1 deg | -69.9 dBc | 212.0 uV | 1.03 us |
| ss_cold_low_rc | ss, 1.62 V, -20 C, low R and C | 58 | -1.20 % | 0.78 ns | -0.21 dB | 67.3 deg | -63.2 dBc | 172.7 uV | 1.38 us |
| ff_hot_high_rc | ff, 1.98 V, 85 C, high R and C | 2 | +0.49 % | 0.38 ns | -0.09 dB | 79.2 deg | -78.5 dBc | 240.0 uV | 1.16 us |
| ss_hot_high_rc_lv | ss, 1.62 V, 85 C, high R and C | 3 | +0.27 % | 0.75 ns | -0.14 dB | 74.2 deg | -71.1 dBc | 239.7 uV | 2.38 us |
| ff_hot_high_rc_lv | ff, 1.62 V, 85 C, high R and C | 2 | +0.44 % | 0.50 ns | -0.11 dB | 77.4 deg | -70.8 dBc | 240.6 uV | 1.81 us |

The code is the calibrated six-bit code, and the least margin is over the
four loops at codes 0 and 63. With high R and C at 85 C the calibration ends
at code 2 or 3, near the end of the trim range, for both processes and both
supplies. The fine-mode error stays within 1 % at every crossing but
ss_cold_low_rc (-1.20 %), which no row holds to 1 %.

The MIM corners alone (`make cap-corners`, tt transistors and nominal
resistors, schematic biquad2 before it was drawn, five-bit arrays,
2026-12-22) move Q of biquad2 at code 13 from 1.3280 to 1.3250 (cap high) and
1.3330 (cap low), -0.23 % and +0.37 %.

### Run time

The CI run took 65.5 minutes of wall time and 318.2 minutes of CPU (18957 s
user, 133 s system), measured with `/usr/bin/time` around `CI=true bash
.ci/run` in a fresh clone with `shared/` beside it, on all eight cores of the
machine of 2026-12-23 (a 2.0 GHz Xeon), with other simulations running
beside it for part of the time. It was not timed under `taskset -c 0,1`,
which would have taken about three hours here. That is over the 100 CPU
minutes that CI is budgeted, and the budget stands open in
`signoff/pending`. The simulations are those of the CI run of commit
d030a17, which took 96.7 CPU minutes under `taskset -c 0,1` on the machine
of that day. The same fine-mode cal run at tt costs 31 CPU minutes here
against 8.9 there (`doc/design_notes.rst`, cal run time on the machine of
2026-12-23), and the nine cal runs dominate both. The cal bench runs with
device bypass, a trtol of 3 and a 10 ns step limit, and checks every strobed
decision against the output (`doc/design_notes.rst`, run time of the
fine-mode cal bench).

A later `.ci/run` at commit 2f3aefc, whose circuits, benches and settings
are those of 024dbf3, took 23.8 minutes of wall time and 126.7 minutes of
CPU (7511 s user, 89 s system), measured the same way on all eight cores of
another machine (an AMD EPYC) with nothing else running. It gave the same
verdicts and the same figures in every row printed, and was not timed under
`taskset -c 0,1` either; the budget stays open.

## Getting started

You need the tools of this machine: `ngspice` 45 with XSPICE `d_cosim`, Icarus
Verilog 13, Magic, Netgen and KLayout, Python 3 with numpy, pytest and the
`klayout` module, the sky130A PDK under `$PDK_ROOT`, the OpenROAD flow scripts
under `$FLOW_HOME`, and `signoff`, the sign-off command that judges the
project. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that every failure stands in `signoff/pending`. The
plots (`make plots`, `make sweep`) also need matplotlib, which CI does not
install.

To calibrate the channel once in the default mode at the typical corner and
print the code, `oor` and the cutoff error (it draws and extracts biquad2 and
builds the controller first, then simulates one calibration on transistors,
about 31 CPU minutes on the machine of 2026-12-23):

    make cal

To run everything that CI runs (the Python tests, then `signoff run` on every
configuration in `signoff/`):

    make test

To run one bench at one corner while you work:

    make bench BENCH=ac CORNER=ss_cold

To draw the biquad2 core into `build/gds/biquad2.gds`, and to extract it with
its parallel fingers merged into `build/extracted/biquad2_merged.spice`, the
netlist that the channel's benches simulate:

    make layout
    make extract

These runs stay outside CI because they are long, and their results are
recorded here and in the datasheet:

| target | what it runs |
|---|---|
| `make crossings` | every bench at the crossings of the specification's ranges (`benches/crossings.toml`) |
| `make refcal` | the calibration at tight solver settings beside CI's settings, compared estimate by estimate (`benches/refcal.toml`) |
| `make cap-corners` | the ac bench with only the MIM capacitors at their corners |
| `make chip-clock` | the model bench at tt, then the chip clock of both modes (`benches/chip_clock.inc`) |
| `make cases` | the model's decision tables for the controller testbench (`tests/cases/ctrl_model_*.txt`) |
| `make sweep` | the model calibrated in both modes over R and C (`doc/model_sweep.csv`, `doc/model_sweep.png`) |
| `make noise-attempts` | the noise bench on the patches of `doc/noise` (the noise row's attempts and floor) |
| `make flow` | the controller through the OpenROAD flow |

## Calibration

A calibration starts at the release of `rst_n` and at every rising `start`.
While `busy` is high the signal input is disconnected and a 0.3 mW resistor
ladder drives node X of biquad1 through its own resistor, so that ladder,
switch and resistor add up to R1. The stimulus flip-flop and the comparator run
from one buffered clock edge. Each estimate waits 10 chips after a code change
and then accumulates R(5), the sum over one 63-chip period of the chip five
chips back times the comparator decision. R(5) < 0 means the cutoff is high,
and the bit under test is kept. The result is the one of the two codes
bracketing the sign change with the smaller |R(5)|, ties to the upper code.
Code 0 is never estimated and counts as R(5) = -1, so a search that ends below
the lowest estimated code returns that code unless R(5) there is +3 or more.
That keeps the far end of the trim range (85 C with high R and C) off code 0
and `oor`. Every sum is over one period, so it is odd and the assumed -1 never
ties.

`fine` and `chop` are sampled at the start of each calibration. Release
`rst_n` at least 2 us after the supplies and `ibias` have reached their
values, with `clk` running: the first estimate decides the top bit, and the
search cannot undo it. The cal bench ramps the supplies over 1 us and
releases `rst_n` exactly 2 us later at every corner (`startup_wait` in
`benches/cal.sp`).

| `fine` | `chop` | search | estimates | chips | time at 10.59 MHz |
|---|---|---|---|---|---|
| 1 | 1 | six bits, code[5] to code[0], two searches averaged (default) | 12 | 876 | 82.7 us |
| 1 | 0 | six bits, one search | 6 | 438 | 41.4 us |
| 0 | 1 | five bits on code[5:1], code[0] held at 0, two searches averaged | 10 | 730 | 68.9 us |
| 0 | 0 | five bits, one search (the specification's search) | 5 | 365 | 34.5 us |

With `chop` high the controller runs the whole search twice, once on the
sequence and once on its complement, and averages the two codes, halves
rounding up (in steps of two with `fine` low). An output offset of the filter
and the comparator moves the two searches in opposite directions, so the
average keeps the cutoff near its zero-offset error (`doc/design_review.rst`,
R1 and C1).

The chip clock is 10.5906 MHz (`benches/chip_clock.inc`, written by
`make chip-clock`). `scripts/chip_clock.py` chooses it on the model of the
channel with the model bench's parameters at tt, the extracted biquad2
included, and the controller's own chip streams, to minimise the larger of
the worst errors of the two modes (chop high, no offset) over an RC product
from 0.70 to 1.43. At that clock the model's worst is 1.43 % in fine mode and
1.48 % with five bits. Searches that end below the lowest estimated code rest
on the assumed R(5) of code 0 and are left out of that choice.

| port | direction | meaning |
|---|---|---|
| `inp`, `inn` | in | signal input, common mode VDD/2 |
| `outp`, `outn` | out | filter output, `outp - outn = +H (inp - inn)` |
| `clk` | in | chip clock, must run until `done` rises |
| `rst_n` | in | asynchronous reset to code 26, released on a clock edge |
| `start` | in | a rising edge starts or restarts a calibration |
| `chop` | in | high: two searches averaged; low: one search |
| `fine` | in | high: six-bit search; low: five-bit search with code[0] at 0 |
| `done`, `oor` | out | calibration finished; result at or beyond an end of the trim range |
| `code[5:0]` | out | capacitor code of all eight arrays |
| `ibias` | in | 20 uA drawn out of the pin by the bench |

## Blocks

| cell | ports | contents |
|---|---|---|
| `ota` | inp inn outp outn sensep sensen vocm ib vdd vss | Miller two-stage, NMOS lvt pair, class AB output, resistive-sensing CMFB on the first-stage loads, restart detector |
| `carray_6p12`, `carray_2p33`, `carray_14p79`, `carray_0p96` | top bot c0..c5 vdd vss | fixed part of 0.70 Cnom and six binary bits of 0.75 Cnom full scale, every MIM element 5 um wide, lvt switches on the `bot` side with their drivers; in the C1 arrays (6p12, 14p79) `top` is the MIM bottom plate (generated by `scripts/carray_netlist.py`) |
| `stim` | inp inn sp sn xp xn chip busy clk vdd vss | input mux, reference ladder powered while busy, level switches, series resistors into X, retiming flip-flop |
| `cmp` | inp inn clk en d vdd vss | StrongARM with lvt pair, NOR hold latch, strobe gated by en |
| `bias` | ibias ib1 ib2 vocm vdd vss | 1:1 mirrors into each amplifier, mid-supply divider with 10 pF |
| `biquad1`, `biquad2` | inp inn xp xn outp outn drivep driven sump sumn gp gn c0..c5 vocm ib vdd vss | three resistors and two arrays per side and one amplifier; biquad2 is drawn (`layout/biquad2.py`) |
| `channel` | inp inn outp outn chip busy cmp_en clk c0..c5 d ibias vdd vss | the analog top |

The biquads bring the amplifier inputs (`gp`, `gn`) apart from the summing
nodes (`sump`, `sumn`), and the output stage (`drivep`, `driven`) apart from
the network output (`outp`, `outn`), and the channel joins them. The loop bench
opens the differential loop at the first pair and the common-mode loop at the
second, so no probe source sits inside a cell and the same points stay
available once biquad2 is drawn. C1 is referenced to vocm, so a bit that
switches in does not kick X.

Every array is C(code) = Cnom (0.70 + 0.75 code/64), from 0.700 to 1.438 of
nominal, with code 26 at 1.005. The new lowest bit of carray_0p96 (11.25 fF)
would be 0.94 um long at the common width, under the kit's 1.0 um, so it is
drawn at 1.0 um, 0.05 of a bit high. `scripts/carray_netlist.py --check`
prints the smallest code step of every array at both MIM corners, 0.59 of a
bit at worst (carray_0p96, cap high), so every array stays monotonic.

## The drawn biquad2 core

`layout/biquad2.py` draws the Q 1.31 biquad with klayout.db from device cells
that Magic's sky130 generators write (transistors, poly resistors) and from
rectangles of the kit's layer rules (the MIM elements, which are longer than
Magic's generator allows), and wires them with straight metal. The amplifier
comes from `layout/ota.py`. `make layout` writes `build/gds/biquad2.gds`,
171.5 by 656.2 um.

![biquad2 layout](doc/biquad2_layout.png)

The cell has one vertical mirror axis, with the p half (xp, sump, gp, outp,
drivep) on the left. From the top down it holds the capacitor block, the plate
buses, the bit switches, their buffers, the code lines, the resistors and the
amplifier.

- The four arrays form one block of ten columns a half with a ring of dummy
  elements tied to vss. C1p and C1n alternate by column in point-symmetric
  pairs about the block's centre, with the single elements (bits 0 and 1 and
  the odd element of bit 4) near it and five spare slots as dummies, and C2p
  and C2n sit in the bottom row, where their top plates leave between two
  dummies, so that no route of out runs beside a sum plate.
- In every C1 element X is the met3 bottom plate and the switched side the
  capm, so that the bottom plate's capacitance to the substrate stays at X.
  With X on the capm it lay on the plates of the bits that are off and
  tilted the capacitance at X with the code (`doc/design_notes.rst`).
- Each capm leaves through a pad at one end instead of a metal4 strap over its
  length, because Magic counts metal4 over metal3 across the element as
  capacitance beside the device.
- The six 20 kOhm resistors are six straight strips of one device each, in the
  order R1p R2p R3p R3n R2n R1n with a shorted dummy strip at each end.
- The amplifier's input pair is a cross-coupled quad in its own guard ring,
  its loads and CMFB pair are interdigitated, and its Miller capacitors and
  nulling resistors are mirrored.

The drawn wiring adds capacitance at X, between out and sum, and on the plates
of the bits that are off. The fixed parts of the two biquad2 arrays leave that
out (1046.9 fF of C1 and 14.5 fF of C2, `scripts/carray_netlist.py`), so that
the extracted core matches the schematic with whole fixed parts at code 26 and
tt. The shape bench (`benches/core_shape.py`) simulates both side by side in
every run and prints f0 and Q at codes 0, 26 and 63.

`signoff/biquad2.toml` signs the core off on its own: DRC in the kit's KLayout
deck and in Magic's full rules, LVS, a capacitance extraction, and the row
pm_extracted from the loop2 bench, which opens the differential and the
common-mode loop of the core's amplifier with biquad1 as its source and the
comparator and 2 pF per side as its load. In `signoff/baton_tune.toml` biquad2
is a leaf with its layout, so every bench of the channel simulates the
extracted core.

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a file: `ota`, `carray_*`, `stim`, `cmp`, `bias`, and above them `biquad1`, `biquad2`, `channel` |
| `layout/` | the klayout.db scripts of the biquad2 core (`biquad2.py`) and its amplifier (`ota.py`) |
| `rtl/` | the controller `baton_ctrl.sv`, its Icarus testbenches and `run_logic.sh` |
| `benches/` | ngspice decks for the rows, and the post-processors beside them (`cal_post.py`, `noise_post.py`, `core_shape.py`) |
| `model/` | the real-number model of the channel (`baton_channel.sv`), its testbench, and its parameters, bench, sweep and plot in Python |
| `flow/` | the OpenROAD flow configuration of the controller and the script that runs it |
| `scripts/` | the generators (array netlists, chip clock and decision tables, the finger merge of the extracted core), the MIM corner and noise-attempt runs, and the plots |
| `signoff/` | the two configurations (the channel, and the drawn biquad2 core alone), the locked limits and the pending list |
| `tests/` | pytest tests, planted faults and their cases |
| `doc/` | datasheet, design review, design notes, the noise row's records (`doc/noise`), the model sweep table and the plots |
