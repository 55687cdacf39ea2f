# baton-tune

baton-tune is a self-calibrating fourth-order Butterworth low-pass channel filter
for the baseband of a direct-conversion receiver, on SKY130 with one 1.8 V
supply. Its pole frequency is 2.11 MHz and its DC gain is +1. Two fully
differential multiple-feedback biquads (Q 0.54 and 1.31) are built from 20 kOhm
`res_high_po` resistors and 5-bit `cap_mim_m3_1` arrays. One 5-bit code sets all
eight arrays, and the code is found on chip: a 63-chip pseudo-random sequence
drives the filter, a StrongARM comparator reads its output once per chip, and a
SystemVerilog controller searches for the code where the input-output
cross-correlation at a lag of five chips changes sign.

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

## Results

The datasheet (`doc/datasheet.md`) holds every row with its minimum, typical
and maximum over the corners. Every figure below comes from one `.ci/run` in a
fresh clone at commit c2aa182 on 2026-12-22 (the CI run), timed under
`taskset -c 0,1`.
biquad2 is simulated from its extracted layout (capacitance only, parallel
fingers merged) in every bench, and every other block from its schematic.
Rows marked open stand in `signoff/pending`.

| row | limit | worst | where | status |
|---|---|---|---|---|
| cal_tt, cutoff error after calibration | within 5 % | +0.34 % | tt | met |
| cal, cutoff error after calibration | within 5 % | +1.36 % | ss_cold | met |
| cal_mismatch, 4 samples | within 5 % | +0.41 % | tt sample 2 | met |
| cal_stretch (stretch) | within 3 % | +1.36 % | ss_cold | met |
| power, calibration and signal mode | 6.5 mW | 4.09 mW | tt | met |
| gain, passband DC gain | within 0.5 dB | -0.17 dB | ss_cold | met |
| noise, 10 kHz to 2.11 MHz, estimated from .noise | 150 uV | 212.2 uV | ff_hot | open |
| thd, 200 kHz, 600 mVpp | -50 dBc | -65.5 dBc | ss_cold | met |
| thd_mismatch, 4 samples | -50 dBc | -69.6 dBc | tt sample 4 | met |
| pm_dm1, codes 0 and 31 | 55 deg | 88.9 deg | ff_hot, code 31 | met |
| pm_dm2, codes 0 and 31 | 55 deg | 79.0 deg | ff_hot, code 31 | met |
| pm_cm1, codes 0 and 31 | 55 deg | 78.0 deg | ss_cold, code 0 | met |
| pm_cm2, codes 0 and 31 | 55 deg | 72.1 deg | ss_cold, code 0 | met |
| pm_extracted, biquad2 alone, codes 0 and 31 | 55 deg | 72.1 deg | ss_cold, code 0 | met |
| model_f0, model against transistors | within 3 % | +0.64 % | ss_cold | met |
| logic_bench, logic_reset | 0 | 0 | Icarus | met |
| flow_route | 0 | 0 | OpenROAD | met |
| flow setup and hold slack, slow and fast, 5 % derate | 0 ns | 0.145 ns (hold, fast) | OpenROAD | met |

The project's own rows, from the same run:

| row | limit | worst | where | status |
|---|---|---|---|---|
| cal_hot_crossing, ss at 1.62 V and 85 C, high R and C | within 5 % | +1.97 % | code 1 | met |
| stim_skew, strobe clock to stimulus | 1 ns | 0.78 ns | ss_cold | met |
| latch_recovery, outputs held at either rail | 5 us | 2.44 us | ss_cold | met |
| core_f0_shift, extracted biquad2 against its schematic at code 13 | within 0.3 % | -0.11 % | tt | met |

`signoff/biquad2.toml` passes DRC in the kit's KLayout deck and in Magic's
full rules, LVS, and the extraction in the same run, and its layout fault is
caught by LVS. The three planted faults of `signoff/baton_tune.toml` (a
circuit fault on the gain row, a connection fault on model_f0 and a logic
fault on the controller bench) are caught.

The calibration at each corner, from the same run (cal bench):

| corner | code | f-3dB | error | busy power | signal power | skew |
|---|---|---|---|---|---|---|
| tt | 12 | 2.1171 MHz | +0.34 % | 4.09 mW | 3.79 mW | 0.48 ns |
| ss_cold | 3 | 2.1386 MHz | +1.36 % | 3.33 mW | 3.11 mW | 0.78 ns |
| ff_hot | 24 | 2.1291 MHz | +0.91 % | 4.97 mW | 4.56 mW | 0.38 ns |
| ss_cold at 85 C | 1 | 2.1516 MHz | +1.97 % | 3.74 mW | 3.54 mW | 0.73 ns |

The four mismatch samples at tt all calibrate to code 12 (+0.19 to +0.41 %).
The model of the channel, calibrated with the controller at the same corners,
ends at the same codes, 12, 3 and 24. The model sweep over R and C (`make sweep`,
`doc/model_sweep.csv`) ends in range within 5 % in all 294 calibrations inside
+-15 % of R and C, with a worst error of +4.26 %.

![output during the calibration](doc/cal_output.png)

![multi-tone response after the calibration](doc/cal_response.png)

The plots are from the cal runs of the CI run, drawn by `make plots`.

The shape bench simulates the extracted biquad2 beside its schematic with
whole fixed parts, on one source (tt, CI run):

| corner | code | f0 extracted | f0 schematic | shift | Q extracted | Q schematic |
|---|---|---|---|---|---|---|
| tt | 0 | 2.834 MHz | 2.857 MHz | -0.79 % | 1.358 | 1.349 |
| tt | 13 | 2.027 MHz | 2.029 MHz | -0.11 % | 1.329 | 1.327 |
| tt | 31 | 1.461 MHz | 1.448 MHz | +0.89 % | 1.307 | 1.313 |

At ss_cold and ff_hot the shift at code 13 is +0.24 % and -0.51 %
(`signoff sim ... shape` runs of 2026-12-22), because the MIM corners move the
arrays and not the wiring that the fixed parts count. The row holds the
typical corner only.

The noise row is open after three attempts: the specified resistors alone
make about 198 uVrms over the band (see `doc/design_notes.rst`). The bench
prints each amplifier's share, 20.9 uV (biquad1) and 35.1 uV (biquad2) at tt
in the CI run. In the flat extraction of biquad2 the share counts the devices
with a terminal on one of the amplifier's inner nets.

### Crossings

`make crossings` ran every bench once at the crossings of the specification's
ranges, outside CI, on commit 960c74a with biquad2 extracted. Every row that
these benches judge was met except noise, as at the corners.

| crossing | corner | code | cal error | skew | gain | least pm (four loops) | thd | noise | recovery |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | ss, 1.98 V, -20 C, high R and C | 3 | +1.57 % | 0.48 ns | -0.09 dB | 78.2 deg | -70.3 dBc | 199.7 uV | 1.24 us |
| ff_hot_lv | ff, 1.62 V, 85 C, low R and C | 24 | +0.80 % | 0.49 ns | -0.14 dB | 73.3 deg | -70.0 dBc | 213.0 uV | 1.03 us |
| ss_cold_low_rc | ss, 1.62 V, -20 C, low R and C | 29 | -1.06 % | 0.76 ns | -0.21 dB | 67.5 deg | -63.2 dBc | 170.2 uV | 1.39 us |
| ff_hot_high_rc | ff, 1.98 V, 85 C, high R and C | 1 | +0.58 % | 0.37 ns | -0.09 dB | 79.4 deg | -78.7 dBc | 241.5 uV | 1.17 us |
| ss_hot_high_rc_lv | ss, 1.62 V, 85 C, high R and C | 1 | +2.04 % | 0.73 ns | -0.14 dB | 74.3 deg | -71.2 dBc | 245.1 uV | 2.40 us |
| ff_hot_high_rc_lv | ff, 1.62 V, 85 C, high R and C | 1 | +0.51 % | 0.49 ns | -0.11 dB | 77.6 deg | -70.8 dBc | 242.2 uV | 1.82 us |

The code is the calibrated code, and the least margin is over the four loops
at codes 0 and 31. With high R and C at 85 C the calibration ends at code 1,
the last code before the end of the trim range, for both processes and both
supplies.

The MIM corners alone (`make cap-corners`, tt transistors and nominal
resistors, schematic biquad2 before it was drawn, 2026-12-22) move Q of
biquad2 at code 13 from 1.3280 to 1.3250 (cap high) and 1.3330 (cap low),
-0.23 % and +0.37 %.

### Run time

The CI run took 49.2 minutes of wall time and 92.8 minutes of CPU (5509 s
user, 57 s system), measured with `/usr/bin/time` around
`CI=true taskset -c 0,1 bash .ci/run` in a fresh clone with `shared/` beside
it, within the 100 CPU minutes that CI is budgeted. A `signoff run --release`
of both configurations ran on the other six cores during part of it. The
eight cal runs take most of the time. One costs about 7.4 CPU minutes in a
`signoff sim` run, after the parallel fingers of the extracted core were
merged and the cal bench was given device bypass and a trtol of 2
(`doc/design_notes.rst`, cal bench run time).

## Getting started

You need the tools of this machine: `ngspice` 45 with XSPICE `d_cosim`, Icarus
Verilog 13, Magic, Netgen and KLayout, Python 3 with numpy, pytest and the
`klayout` module, the sky130A PDK under `$PDK_ROOT`,
and `signoff`, the sign-off command that judges the project. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every failure stands in `signoff/pending`.

To calibrate the channel at the typical corner and print the code and the
cutoff:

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

Two runs stay outside CI because they are long. `make crossings` runs every
bench at the crossings of the specification's ranges (`benches/crossings.toml`),
and `make cap-corners` runs the ac bench with only the MIM capacitors at their
corners.

## Calibration

A calibration starts at the release of `rst_n` and at every rising `start`.
While `busy` is high the signal input is disconnected and a 0.3 mW resistor
ladder drives node X of biquad1 through its own resistor, so that ladder,
switch and resistor add up to R1. The stimulus flip-flop and the comparator run
from one buffered clock edge. Each estimate waits 10 chips after a code change
and then accumulates R(5), the sum over one 63-chip period of the chip five
chips back times the comparator decision. R(5) < 0 means the cutoff is high,
and the bit under test is kept. Five estimates search code[4] down to code[0],
and the result is the one of the two codes bracketing the sign change with the
smaller |R(5)|, ties to the upper code. Code 0 is never estimated and counts as
R(5) = -1, so a search that ends below code 1 returns code 1 unless R(5) there
is +3 or more. That keeps the far end of the trim range (85 C with high R and
C) at code 1 in place of code 0 with `oor`.

With `chop` high (the mode the benches use) the controller runs the whole
search twice, once on the sequence and once on its complement, and averages
the two codes, halves rounding up. An output offset of the filter and the
comparator moves the two searches in opposite directions, so the average keeps
the cutoff near its zero-offset error. In the chip-clock model 15 mV of offset
leaves 2.43 % at worst, against 3.5 % for the complement period that the plan
first had (see `doc/design_review.rst`, C1). A calibration takes 730 chips,
67.9 us.

The chip clock is 10.7534 MHz (`benches/chip_clock.inc`, written by
`make chip-clock`). `scripts/chip_clock.py` chooses it from the controller's own
chip stream and a model of the channel whose amplifiers have a single pole at
130 MHz, to minimise the worst calibrated error over the trim range. Searches
that end below code 1 rest on the assumed R(5) of code 0 and are left out of
that choice. With ideal amplifiers the clock would be 10.9525 MHz.

| port | direction | meaning |
|---|---|---|
| `inp`, `inn` | in | signal input, common mode VDD/2 |
| `outp`, `outn` | out | filter output, `outp - outn = +H (inp - inn)` |
| `clk` | in | chip clock, must run until `done` rises |
| `rst_n` | in | asynchronous reset to code 13, released on a clock edge |
| `start` | in | a rising edge starts or restarts a calibration |
| `chop` | in | high: two searches averaged; low: one search |
| `done`, `oor` | out | calibration finished; result at or beyond an end of the trim range |
| `code[4:0]` | out | capacitor code of all eight arrays |
| `ibias` | in | 20 uA drawn out of the pin by the bench |

## Blocks

| cell | ports | contents |
|---|---|---|
| `ota` | inp inn outp outn sensep sensen vocm ib vdd vss | Miller two-stage, NMOS lvt pair, class AB output, resistive-sensing CMFB on the first-stage loads, restart detector |
| `carray_6p12`, `carray_2p33`, `carray_14p79`, `carray_0p96` | top bot c0..c4 vdd vss | fixed part of 0.70 Cnom and five binary bits, every MIM element 5 um wide, lvt switches on the `bot` side with their drivers (generated by `scripts/carray_netlist.py`) |
| `stim` | inp inn sp sn xp xn chip busy clk vdd vss | input mux, reference ladder powered while busy, level switches, series resistors into X, retiming flip-flop |
| `cmp` | inp inn clk en d vdd vss | StrongARM with lvt pair, NOR hold latch, strobe gated by en |
| `bias` | ibias ib1 ib2 vocm vdd vss | 1:1 mirrors into each amplifier, mid-supply divider with 10 pF |
| `biquad1`, `biquad2` | inp inn xp xn outp outn drivep driven sump sumn gp gn c0..c4 vocm ib vdd vss | three resistors and two arrays per side and one amplifier; biquad2 is drawn (`layout/biquad2.py`) |
| `channel` | inp inn outp outn chip busy cmp_en clk c0..c4 d ibias vdd vss | the analog top |

The biquads bring the amplifier inputs (`gp`, `gn`) apart from the summing
nodes (`sump`, `sumn`), and the output stage (`drivep`, `driven`) apart from
the network output (`outp`, `outn`), and the channel joins them. The loop bench
opens the differential loop at the first pair and the common-mode loop at the
second, so no probe source sits inside a cell and the same points stay
available once biquad2 is drawn. C1 is referenced to vocm, so a bit that
switches in does not kick X.

## The drawn biquad2 core

`layout/biquad2.py` draws the Q 1.31 biquad with klayout.db from device cells
that Magic's sky130 generators write (transistors, poly resistors) and from
rectangles of the kit's layer rules (the MIM elements, which are longer than
Magic's generator allows), and wires them with straight metal. The amplifier
comes from `layout/ota.py`. `make layout` writes `build/gds/biquad2.gds`,
171.5 by 649.2 um.

![biquad2 layout](doc/biquad2_layout.png)

The cell has one vertical mirror axis, with the p half (xp, sump, gp, outp,
drivep) on the left. From the top down it holds the capacitor block, the plate
buses, the bit switches, their buffers, the code lines, the resistors and the
amplifier.

- The four arrays form one block with a ring of dummy elements tied to vss.
  C1p and C1n alternate by column in point-symmetric pairs about the block's
  centre, and C2p and C2n sit in the bottom row, where their top plates leave
  between two dummies, so that no route of out runs beside a sum plate.
- Each MIM top plate leaves through a pad at one end instead of a metal4 strap
  over its length, because Magic counts metal4 over metal3 across the element
  as capacitance beside the device.
- The six 20 kOhm resistors are six straight strips of one device each, in the
  order R1p R2p R3p R3n R2n R1n with a shorted dummy strip at each end.
- The amplifier's input pair is a cross-coupled quad in its own guard ring,
  its loads and CMFB pair are interdigitated, and its Miller capacitors and
  nulling resistors are mirrored.

The drawn wiring adds capacitance at X, between out and sum, and on the plates
of the bits that are off. The fixed parts of the two biquad2 arrays leave that
out (473 fF of C1 and 14.2 fF of C2, `scripts/carray_netlist.py`), so that the
extracted core matches the schematic with whole fixed parts at code 13 and tt.
The shape bench (`benches/core_shape.py`) simulates both side by side in every
run and prints f0 and Q at codes 0, 13 and 31.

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
| `benches/` | ngspice decks for the rows of the specification |
| `model/` | the real-number model of the channel (`baton_channel.sv`) and its testbench |
| `flow/` | the OpenROAD flow configuration of the controller and the script that runs it |
| `scripts/` | the array netlist generator, the chip-clock model, the cal and noise bench figures, the biquad2 shape bench, the MIM corner run, the finger merge of the extracted core, the model's parameters, bench and sweep, and the plots |
| `signoff/` | the two configurations (the channel, and the drawn biquad2 core alone), the locked limits and the pending list |
| `tests/` | pytest tests, planted faults and their cases |
| `doc/` | datasheet, design review, design notes, the model sweep table and the plots |
