# Noise attempt 3: a quieter amplifier in biquad2

## What was changed

biquad2's amplifier becomes a copy of the ota with four times the currents
of the first stage and of the CMFB (880 and 440 uA), a 300/0.4 um input pair,
64/2 um loads, CMFB pair and diodes four times as wide, 5.7 pF of Miller
capacitance to keep the crossover near 120 MHz, and a 4.7 um square CMFB
capacitor (`doc/noise/attempt_3_quiet_amplifier.patch`, which adds the copy
to `ip/biquad2.spice`). biquad1 and the resistors are unchanged.

## What was run

| run | commit | netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| noise bench on a copy with the quieter amplifier, recorded in `doc/design_notes.rst` | 67f5630 (recorded) | schematic, five-bit arrays | 201.2 | 199.1 | 209.9 |
| `make noise-attempts`, 2026-12-22 | 35db6ae | schematic, six-bit arrays | 199.7 | 191.5 | 205.0 |

Figures in uVrms, estimates from `.noise` of the noise bench. The copy that
made the first row was not kept, and the commit it was taken from was not
recorded; 67f5630 is the commit that recorded the figures. The patch was
written again from the recorded sizes, and its run at 35db6ae also gives
179.6 and 221.4 uVrms at tt with -20 and 85 C.

## Result

The second amplifier's share falls from 34.8 to 19.4 uV at tt (first run),
but the total only from 203.4 to 201.2 uV, because the resistors dominate.
In the first run the larger amplifier cost about 1.8 mW more in the static operating point
(an estimated 5.9 mW while calibrating, against 6.5 mW), and its crossover
spread from 94 to 141 MHz over the codes, wider than the chip clock allows
for. It is not kept. Even a noiseless second amplifier leaves about 200 uV
at tt, and the floor with both amplifiers ideal is in
`attempt_1_as_built.md`.
