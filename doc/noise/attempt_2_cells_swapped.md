# Noise attempt 2: the Q 1.31 cell first

## What was changed

The two biquads swap places in `ip/channel.spice`
(`doc/noise/attempt_2_cells_swapped.patch`): the stimulus and the signal
input drive X of the Q 1.31 cell (14.79 and 0.96 pF), and the comparator
reads the Q 0.54 cell (6.12 and 2.33 pF). The biquads themselves, the
amplifiers and the resistors are unchanged.

## What was run

| run | commit | netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| noise bench on a copy with the cells swapped, recorded in `doc/design_notes.rst` | 67f5630 (recorded) | schematic, five-bit arrays | 153.1 | 147.8 | 158.9 |
| `make noise-attempts`, 2026-12-22 | 35db6ae | schematic, six-bit arrays | 150.7 | 145.8 | 156.4 |

Figures in uVrms, estimates from `.noise` of the noise bench. The copy that
made the first row was not kept, and the commit it was taken from was not
recorded; 67f5630 is the commit that recorded the figures. The run of
35db6ae applies the patch to a copy of that commit and also gives 136.8 and
167.5 uVrms at tt with -20 and 85 C.

## Result

The swap lowers the floor of the resistors, because biquad2's R2 no longer
sees the full noise gain, but the row is still missed at tt and ff_hot
(150.7 and 156.4 uVrms against 150). The specification places the 6.12 and
2.33 pF cell first, and with the swap the first cell's output peaks at about
1.7 times the chip level during calibration, over the output swing budget
(design review R16). The specified order is kept.

The floor with ideal amplifiers is in `attempt_1_as_built.md`.
