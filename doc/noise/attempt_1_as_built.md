# Noise attempt 1: the channel as built

The input-referred noise of the channel as specified, with nothing changed
for noise. The row asks for at most 150 uVrms from 10 kHz to 2.11 MHz,
referred to the differential input. Every figure below is an estimate from
`.noise` of the noise bench (`benches/noise.sp`) in signal mode at the code
that its trim search finds.

## What was run

| run | commit | netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| first `signoff run` of the channel, 2026-12-21 | aaca474 | schematic, five-bit arrays | 203.4 | 200.9 | 212.8 |
| `.ci/run` of the landing before the sixth bit, 2026-12-22 | c2aa182 | biquad2 extracted, five-bit arrays | 203.5 | 195.4 | 212.2 |
| `make noise-attempts`, copy with no patch, 2026-12-22 | 35db6ae | schematic, six-bit arrays | 199.5 | 193.2 | 207.7 |
| `.ci/run` of the six-bit channel, 2026-12-23 | d030a17 | biquad2 extracted, six-bit arrays | 205.6 | 197.4 | 211.2 |

Figures in uVrms. The CI run of d030a17 is the row's best figure as built. The schematic run of 35db6ae simulates biquad2 from
`ip/biquad2.spice`, whose C1 fixed parts leave out the 1047 fF that the drawn
wiring adds, so it reads a little lower than the extracted core. The same
copy gives 181.3 and 221.4 uVrms at tt with -20 and 85 C.

## The floor

With both amplifiers ideal and noiseless, the specified 20 kOhm resistors
(res_high_po) leave 182, 198 and 216 uVrms at -20, 27 and 85 C, from `.noise`
of the ideal networks in the design review of the plan. The channel with its
amplifiers replaced by ideal controlled sources
(`doc/noise/ideal_amplifiers.patch`, `make noise-attempts` at 35db6ae,
schematic) gives 196.7, 188.9 and 203.0 uVrms at tt, ss_cold and ff_hot, and
179.1 and 217.6 uVrms at tt with -20 and 85 C. The amplifiers of the channel
as built add 2 to 5 uVrms to that floor, so no amplifier can bring the row
under 150 uVrms with the specified resistors.

The noise bench prints each amplifier's share: in the CI run of c2aa182,
20.9 uV from the first amplifier and 35.1 uV from the second at tt. That
pointed the third attempt at the second amplifier.
