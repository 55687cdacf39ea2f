Design notes
============

Each entry is a design failure met while building the channel, with its cause
and its fix. Every figure is from a schematic simulation at tt unless a corner
is named, or from the chip-clock model where the entry says so. Development
benches were short decks run while each block was designed and are not kept
in the project, and the entries name them as such.

Stimulus source resistance
--------------------------

The series resistor of the stimulus was first sized for a ladder tap of
2.57 kOhm, the Thevenin resistance of one tap alone. A development bench of
the stimulus then gave 21.1 kOhm per side in place of 20.0 kOhm. The cause is that one side
always draws from the high tap while the other side draws from the low tap, so
the differential current flows between the taps through 1.87 kOhm (0.93 kOhm
per side), not through each tap to a rail. The series resistor is now
18.82 kOhm, which leaves 20.15 kOhm per side at tt including the level switch.

Array switches at mid-supply
----------------------------

An lvt nfet with its source at vocm has only VDD/2 of gate drive. In a
development bench at ss_cold it gives 12.2 kOhm um against 3.1 kOhm um at tt, four times worse. The switches are
sized for Ron*C of 0.15 ns at tt, so the largest bit stays near 0.6 ns at
ss_cold.

Chop pushes the cutoff high
---------------------------

The planned chop added a period driven by the complement sequence to every
estimate. In ``scripts/chip_clock.py`` with 15 mV of output offset, the worst
calibrated error grew from 1.40 % to 3.5 %, and always towards a high cutoff,
whatever the sign of the offset. Decisions that flip between the two periods
sum to zero, and a zero counts as R(5) >= 0 with the smallest magnitude. With
chop high the controller now runs two whole searches, one on the sequence and
one on its complement, and averages the two codes with halves rounding up. The
worst error with 15 mV is then 2.43 %, and 2.75 % over every offset swept.

chop read before its synchroniser filled
----------------------------------------

The first calibration starts on the edge after the reset synchroniser
releases, but the synchroniser of ``chop`` was reset with the rest of the
logic, so that calibration always ran with chop low. The cal bench showed five
estimates where ten were expected. The ``chop`` synchroniser now has no reset,
and the controller testbench releases ``rst_n`` with chop high and expects
both searches.

Tie rule against the code range
-------------------------------

With ties to the upper code and code 0 never estimated, the model returns code
0 with ``oor`` for an RC product of 1.37 and above at the chosen clock. The
kit's corners reach 1.24 and its crossings 1.31, so this is kept as planned.

Comparator hold latch loaded unequally
--------------------------------------

A NAND hold latch read straight from the StrongARM outputs made decisions at
1 mV follow the previous result at tt, because its input capacitance depends
on the stored state (development bench). An inverter on each output now drives a NOR hold latch,
so both outputs see the same load.

Comparator pair mismatch under m
--------------------------------

The input pair written as four copies with ``m=4`` gave 3.1 mV of offset
sigma over 30 mismatch samples of a development bench, because the kit scales mismatch by its ``mult`` parameter and not by
``m``. The pair now carries ``mult=4`` beside ``m=4``, and the sigma is 1.8 mV.

Amplifier pair and headroom at ss_cold
--------------------------------------

A PMOS lvt input pair needs about 0.9 V of source-gate voltage at ss_cold,
which with the 0.81 V input common mode is more than 1.62 V. The pair is NMOS
lvt. Standard PMOS loads then needed 1.37 V, so the CMFB pair left saturation,
and the loads are lvt as well.

Amplifier crossover spread
--------------------------

In a development loop bench the first amplifier had a crossover 1.55 times higher in biquad1 than in
biquad2, from a strong nulling-resistor zero and a weak output stage under the
2 pF load. The nulling resistor is now near 1/gm of the output stage, and the
output sinks are coupled to the first stage (class AB), which brings both
biquads into 113 to 146 MHz.

Common-mode loop measured at the wrong place
--------------------------------------------

In a development loop bench, broken in phase at the amplifier inputs, the
common-mode loop read -180
degrees at DC, because the path back through the biquad to the tail is a
positive loop and the CMFB loop does not pass the inputs at all. Every
common-mode loop now opens at the amplifier outputs, and the amplifier brings
its sense inputs out as ports so that no probe source sits inside the cell.

Amplifier stuck with both outputs low
-------------------------------------

In a development bench at ss_cold, outputs held low put the input common mode near 0.4 V, which
starves the tail, and the CMFB then leaves too little current in the loads to
recover. A detector pulls the first stage down when both outputs are below
about 0.5 V, which turns the output drivers on. Outputs stuck high recover
through the CMFB alone. The recover bench holds every amplifier output at
each rail in the whole channel and checks the recovery.

Amplifier noise
---------------

With a 120 uA tail the amplifier gave 7.6 to 8.9 nV/sqrt(Hz) over the three
corners in a development .noise bench. A 220 uA tail
and a 75/0.4 um pair bring it to 5 to 6 nV/sqrt(Hz).

Slow recovery through the sink bias
-----------------------------------

With 1 MOhm on the gates of the output sinks, recovery from outputs held at
VDD took 3.7 us in a development bench. The resistors are now 300 kOhm.

Input-referred noise above the limit
------------------------------------

The noise row asks for 150 uVrms from 10 kHz to 2.11 MHz. With the specified
20 kOhm resistors and these capacitors, the resistors of an ideal channel alone
give about 198 uVrms at 27 C, and R2 of biquad2 gives 113 uV per side of that.
The row stays open with three attempts, each run with the noise bench at the
three corners (schematic, estimated from .noise, uVrms referred to the
differential input).

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
   * - 1, the channel as built
     - 203.4
     - 200.9
     - 212.8
   * - 2, the Q 1.31 cell first
     - 153.1
     - 147.8
     - 158.9
   * - 3, a quieter amplifier in biquad2
     - 201.2
     - 199.1
     - 209.9

The first attempt is the channel as built (signoff run of 2026-12-21). Its
amplifiers add about 5 uV to the resistors' floor. The bench now prints each
amplifier's share (``ota1_uvrms`` and ``ota2_uvrms``), 20.9 and 34.8 uV at tt,
so the second amplifier was the one to work on.

The second attempt swaps the two biquads in a copy of the channel, so that the
stimulus drives X of the Q 1.31 cell and the comparator reads the Q 0.54 cell.
It misses at tt and ff_hot, and the specification places the 6.12 and 2.33 pF
cell first, so the specified order stays.

The third attempt gives biquad2 a copy of the amplifier with four times the
tail and CMFB currents (880 and 440 uA), a 300/0.4 um input pair, 64/2 um
loads, 5.7 pF of Miller capacitance to keep the crossover at code 12 near
121 MHz, and a smaller CMFB capacitor (4.7 um square) so that the sense
divider keeps its ratio with the larger CMFB pair. Its share falls from 34.8
to 19.4 uV at tt, but the total only from 203.4 to 201.2 uV, for an estimated
5.9 mW in calibration against 6.5 mW (1.8 mW more in the static operating
point). Its crossover spreads from 94 to 141 MHz over the codes, wider than the
band that the chip clock assumes, and it is not kept. Even a noiseless second
amplifier would leave about 200 uV at tt.

Calibration at the hot crossing ends at code 0
----------------------------------------------

At 85 C with high R and C at 1.62 V (ss process), the cal bench on the
first-cut controller ended at code 0 with ``oor``, +5.60 %, because R(5) was
+1 at codes 1 and 2 and a search that ends below code 1 returned code 0. Code 0
is never estimated, so it now counts as R(5) = -1 and the usual bracket rule
returns code 1 unless R(5) there is +3 or more. The same cal run then ends at
code 1, +2.05 % (cal bench, schematic, ``signoff sim ... cal --corner ss_cold
--at temp=85`` of 2026-12-22), and +2.04 % with the extracted biquad2. The row ``cal_hot_crossing`` keeps this case.

Chip clock after the code-0 rule
--------------------------------

With the code-0 rule, ``scripts/chip_clock.py`` chose 10.8003 MHz in place of
10.7534 MHz, because searches that end at code 1 above an RC product of 1.34
entered the worst case that the clock minimises. Those results rest on the
assumed R(5) of code 0, so the clock cannot centre them, and the cal bench on
transistors already reads +0.4 to +1.3 % high at 10.7534 MHz. The clock
choice now leaves out every search that ends below code 1, which gives
10.7534 MHz again (worst 1.41 % over RC 0.70 to 1.43, chip-clock model,
``make chip-clock``).

Stimulus skew at ss_cold
------------------------

The stimulus switched 1.06 ns after the strobe clock at ss_cold, over the
1 ns budget. Each level select (nand2_1) drove the gates of two 20 um pfet
switches, about 0.15 pF. The selects are now nand2_4 with inv_2 after them,
and the retiming flip-flop is dfxtp_2. The cal bench at ss_cold then reads
0.77 ns, with the same code and cutoff error (code 3, +1.27 %, schematic,
``signoff sim ... cal --corner ss_cold`` of 2026-12-22). The row
``stim_skew`` holds the skew within 1 ns at every corner.

Cal bench run time on the extracted core
----------------------------------------

With biquad2 extracted, one cal run took 16 to 20 minutes of CPU in the CI
run of 2026-12-22 (each on a core of its own under ``taskset -c 0,1``), and
the eight cal runs that the locked rows need (three corners, four mismatch
samples and the hot crossing) put CI at 176.7 CPU minutes. Run side by side
over the first 8 us, the extracted deck took 112 s where the schematic took
76 s, with the same number of time points, because every finger of a drawn
device is a device of its own in Magic's netlist (262 transistors in 119
parallel groups). About 104 of the 125 time points of a chip fall within
4 ns after a clock edge (first 12 us at tt), where XSPICE's trtol of 1 holds
the step near 50 ps.

Three changes now bring a whole cal run to about 7.4 CPU minutes at each
corner (``signoff sim`` runs of 2026-12-22 on this machine, three to five at a
time):

- ``make extract`` merges the parallel fingers of Magic's netlist into one
  device each, with ``m`` and ``mult`` so that the current and the kit's
  mismatch both scale with the finger count (``scripts/merge_fingers.py``),
  and the configuration simulates that netlist. The shape bench gives the
  same pole shift at code 13 as before (-0.11 %). Over the first 12 us at tt
  the run took 81 s in place of 109 s, and a whole run 11.4 minutes.
- ``option bypass=1`` skips the evaluation of devices whose terminals have
  not moved. 10.2 minutes at tt.
- ``set xtrtol=2`` raises the trtol that XSPICE sets to 1 in a deck with
  code models. 7.4 minutes.

The check on these settings is the comparator itself. The R(5) that the
controller accumulates must equal, in all ten estimates, the R(5) computed
from the sign of the differential output at each strobe and the chip five
strobes back. It does at tt, ss_cold and ff_hot with all three changes, and
the calibration ends at codes 12, 3 and 24, as with a trtol of 1. In the CI
run at commit c2aa182 it also holds for the hot crossing and for mismatch
samples 1, 2 and 4. Sample 3 reads -1 where the strobed output gives +1 in
the fifth estimate, and -3 for -1 in the ninth, and a run of the same sample
at a trtol of 1 reads the same values, so those decisions follow the
comparator's own offset in that sample.

The thd bench ran 25 us and took its Fourier window from 20 to 25 us. It now
runs 15 us with the window from 10 to 15 us, and THD moves by less than
0.001 dB at tt and ss_cold.

These were tried and not kept:

- ``set xtrtol=7``, ngspice's default trtol: 7.1 minutes at tt, but the
  comparator then decides against its input. At tt one decision in the fifth
  estimate goes the wrong way at -2.2 mV. At ss_cold the first search reads
  R(5) of 25, 7, 5, -5 and -3 where the strobed output gives 21, 5, 1, -1 and
  1, and the calibration ends at code 4 in place of 3. With source clock
  edges of 1 ns, decisions at 16 mV went the wrong way and tt ended at code
  10 (+5.44 %). With a trtol of 1 the 1 ns edges change nothing at tt.
- ``.options klu`` at tt (schematic): slower than the default solver, 11.8
  CPU minutes and not finished against 10.5 for a whole run with the default.
- ``method=gear``: 28 % slower over the first 12 us.
- ``vntol=1e-5 abstol=1e-10``: 10 % faster over the first 12 us, not kept
  without a check of the decisions.

Nulling resistor too short for Magic's rules
--------------------------------------------

Magic's rules take 0.08 um off each end of a res_high_po body and need
0.35 um of body, so the 0.5 um nulling resistors of the amplifier failed
P+poly.1a, also as a lone device from Magic's own generator. Both are now
0.51 um long, about 1 Ohm more. With that length both rule decks and LVS pass on the drawn
amplifier alone (``signoff run`` of a scratch configuration, 2026-12-22).

Amplifier layout
----------------

These were met while drawing the amplifier (``layout/ota.py``), each found by
the KLayout deck, Magic's rules or LVS and mended in the script.

- A pin placed on another pin's track left the gate of one input device
  floating in LVS. Every pin now has its own track.
- Magic's transistor generator draws a metal1 pad on each gate finger, and at
  0.3 and 0.4 um of length the pads are under the minimum metal1 area. A
  metal1 bar now joins the pads at each end.
- The guard ring of the input pair left a 0.275 um gap in p+ implant against
  the devices' own rings (0.38 um minimum). The implant is filled across.
- Metal3 risers came within 0.6 to 0.84 um of a MIM plate, where the rules ask
  for 1.2 um (KLayout) and 1.34 um (Magic). The side blocks and risers moved
  out, with 1.4 um between capacitors.
- Contacts added to resistor heads that already had them gave merged
  contacts. Only heads without metal1 get contacts now.
- A folded resistor extracts shorter than its fingers times their length
  (150 um came out 147 um), and LVS compares resistor lengths within 1 %. The
  finger lengths are trimmed so that each resistor extracts at its
  schematic length.
- The metal2 straps of the 1 um detector transistor came 0.12 um apart, and
  the metal3 landings between stacked vias were under the minimum area. Both
  were redrawn.
- x1n ran beside the vdd riser and x1p did not, which gave x1n 4 % more
  capacitance. A mirrored riser brings the two within 0.7 %.

Recovery read against zero common-mode error
--------------------------------------------

At ss with 1.62 V, 85 C and high R and C, the recover bench found no
recovery from outputs held at VDD, although the amplifiers did recover within
about 2.5 us. The bench waited for the common-mode and differential errors to
sum below 20 mV, and at that crossing the amplifiers' own common-mode errors
in normal operation already sum to 23 mV (10.9 and 12.4 mV). The bench now
takes the state of an operating point with nothing held as the target and
measures the recovery to within 20 mV of it. A stuck amplifier still fails,
because it sits volts away from that state. At ss_cold the recovery now
reads 2.41 us, as it does at that crossing (recover bench, schematic,
``signoff sim`` runs of 2026-12-22).

Biquad2 layout
--------------

These were met while drawing the core (``layout/biquad2.py``) and mended in
the script.

- Magic's MIM generator stops at 30 um of length, and the array elements are
  up to 38.5 um long. The elements are drawn as rectangles from the kit's
  layer rules instead.
- Lengths such as 38.509 um put edges off the 5 nm grid. Every shape but the
  MIM layer is snapped outward to the grid, and Magic rounds the MIM layer to
  38.51 um, inside the LVS tolerance.
- The KLayout deck asks for 1.2 um between metal2 shapes that touch the MIM
  layer, which allows at most four plate tracks under a 5 um column.
- Magic's extraction counts metal4 over metal3 across a MIM element as
  capacitance beside the device, about 17 fF for a fully strapped 5 by
  38.5 um element, so the first cut had 465 fF from xp to vocm and 31 fF from
  out to sum. Each top plate now leaves through a two-cut pad at one end into
  the row gap, which costs about 0.22 fF per element.
- On the smallest switch the drain bar reached back over the source pad and
  shorted plate0 to sum, which LVS showed as two capacitors missing. On short
  devices the drain riser now never sits left of the drain strip.
- The plates of the bits that are off carry up to 320 fF to the substrate,
  vocm and the neighbouring plates, far more than the switch junction that the
  schematic holds. With the first fixed parts the extracted core was 2.2 %
  low in f0 at code 13. The fixed parts of the two biquad2 arrays now leave
  out what the drawn core adds at code 13 (473 fF of C1, 14.2 fF of C2), so
  the extracted core is within 0.12 % of the schematic with whole fixed parts
  at tt. Because part of it depends on the code, the trim range is a little
  narrower at both ends (f0 -0.8 % at code 0, +0.9 % at code 31, tt).

Amplifier crossover after extraction
------------------------------------

In the loop bench with biquad2 extracted, the second amplifier's differential
crossover is 96 to 110 MHz over the three corners and codes 0 and 31, against
112 to 128 MHz on the schematic (loop bench, signoff sim runs of 2026-12-22). It sits
below the 130 MHz +-15 % band that the chip clock assumes. Magic's extraction
counts metal4 over metal3 across the 2.1 pF Miller capacitors as about 4 %
more capacitance, and the drawn summing and output nodes carry about 65 fF
each. The cal rows stay met on the extracted core (cal bench), so the chip
clock is left at 10.7534 MHz.

Model stepped by Runge-Kutta
----------------------------

The first cut of the channel model stepped the node equations by a fourth-order
Runge-Kutta rule at a fixed fraction of the chip. The amplifier's second pole
lies far above the chip rate, so the equations are stiff, and the step that
kept the rule stable made a calibration too slow in Icarus for the sweep. The
model now discretises the network exactly for an input held over the step,
with the matrix exponential of the augmented system, so the step sets only
where the output is read. The 486 calibrations of ``make sweep`` took 6.2
CPU minutes.

Model matrices rebuilt at every chip
------------------------------------

The discretised matrices are cached for each code and mode, and the cache is
emptied when the step changes. The step comes from the clock period read with
``$realtime``, which differs from the last one in its last bits, so an exact
comparison emptied the cache at nearly every chip and the model ran at the
speed of the matrix exponential. The step is now compared within a relative
1e-6.

Loop bench phase above 90 degrees
---------------------------------

At tt and ss_cold the biquad1 amplifier's loop phase margin exceeds 90 degrees,
so the excess phase that the model derives from it is negative and gives no
real second pole. The model then treats that amplifier as one pole at its
crossover with finite DC gain (model bench, ``signoff sim`` runs of
2026-12-22). The pole frequency of the model still stays within 0.64 % of the
transistors at codes 0, 13 and 31 at every corner.

Comparator decisions near zero input
------------------------------------

The model bench measures the comparator's offset with a slow ramp at its input
and a 5 ns maximum step. At ss_cold, inputs of plus and minus 3 mV gave wrong
decisions with the simulator's default tolerances, and the offset search had to
bracket wider to converge. In the cal bench the smallest strobed outputs are
a few millivolts, and there every decision at tt, ss_cold and ff_hot follows
the sign of the output (see the cal bench run time above), so the ramp's
error was not seen in the calibration.

Mux resistance at ss_cold
-------------------------

The stimulus mux was sized for about 160 Ohm at ss_cold. The model bench
measures 225 Ohm per side at ss_cold (1.1 % of R1), and the source resistance of
the stimulus in calibration comes out 1.1 % above R1 there. Both are carried
by the model as measured, and the cal rows stay met at ss_cold, so the mux is
left as drawn.

Sixth bit in the drawn core
---------------------------

These were met while drawing the six-bit arrays into ``layout/biquad2.py``.

- Python's ``round`` takes halves to even, so the finger rule
  ``round(3.64 / 7.28)`` gave no finger and the C1 bit-0 switch would have
  been drawn 7.28 um wide. A switch of one finger now takes the netlist's
  width. This was seen in the script before any LVS run.
- The wider block brought the x collector within 0.55 um of vocm's route on
  metal4 (m4.2 in the KLayout deck, met4.2 in Magic). vocm now runs 6 um
  outside the collector.
- Each column has four plate tracks and columns 0 to 7 give one to C2, so
  those columns hold at most three C1 bits. With an even number of columns a
  half, no column lies on the C1 centroid, so the single elements (b0, b1 and
  the odd element of b4) and the five spare dummies pair with each other.

Code-dependent capacitance at X
-------------------------------

With X on the MIM top plate (capm) of every C1 element, each bit's met3
bottom plate and the metal2 track under it carried 45 to 300 fF to vss and
vocm. While a bit is off that capacitance lies in series with the bit from X
to ground, so the capacitance at X fell with the code: the extracted core
read -1.05 % and +0.92 % in f0 against its schematic at codes 0 and 63 (shape
bench, tt, commit b66fd12), and the model bench measured C1 at X 7.4, 3.2 and
0.6 % above the schematic arrays at codes 0, 26 and 63. The model sweep then
gave +1.51 % at worst in fine mode with chop high inside +-15 % of R and C
(``make sweep`` of the model of commit 012d235).

X is now on the met3 bottom plate of every C1 element and the switched side on
the capm. The plates' capacitance to the substrate stays at X, where the fixed
parts count it (the wiring left out of the fixed part of carray_14p79 grew
from 505.4 to 1046.9 fF), and the shape bench reads -0.24 % and +0.41 % at
codes 0 and 63 (tt, commit 35db6ae). The capacitance at X over the 64 codes
now spreads by 223 fF in place of 615 fF (a development deck at 2.11 MHz,
not kept). What is left comes from the metal2 plate tracks where they pass
the C2 row, the dummies and the bus band. Spreading a column's plate tracks
apart was tried and made it worse (f0 -0.33 % and +0.43 % at codes 0 and 63),
because two tracks side by side also screen each other from the substrate,
so the tracks keep their order. The model sweep in fine mode with chop high
now ends within +1.33 % (``make sweep`` at commit 3ffac37), and the cal bench
at the hot crossing went from +1.89 % (code 2) to +0.27 % (code 3) (signoff
sim runs of 2026-12-22 at a trtol of 3, extracted core).

Plate tracks over X
-------------------

After X moved to the C1 bottom plates, the shape bench still read -0.24 % and
+0.41 % in f0 at codes 0 and 63 (tt, commit 6880671), and the row judged code
26 alone, where the wiring was fitted. A bit that is off passes nearly all of
its plate's capacitance to ground on to X, in series with the bit, while a
bit that is on adds only the plate's capacitance to X. Inside the C1 rows a
plate track has X above it and the substrate below, but under the C2 row, the
dummy row and in the bus band it sees only ground. For plate 5 Magic counted
59 fF to xp against about 110 fF to vss and vocm.

The row now takes the largest shift over codes 0, 26 and 63. Two of the three
allowed attempts were made, each with the wiring left out of the C1 fixed part
re-derived at code 26 (shape bench, ``signoff sim ... shape --corner tt``):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Wiring of carray_14p79
     - Code 0
     - Code 26
     - Code 63
     - Kept
   * - The tracks of bits 4 and 5 over a 0.9 um met1 strip on x from the
       bottom of the C1 plates to below their bus rows, each half's strips
       joined by an li runner to its x collector
     - 1221.3 fF
     - -0.07 %
     - -0.01 %
     - +0.27 %
     - no, code 63 within 0.03 % of the limit
   * - The same strips along the tracks' whole length, from their landings
     - 1473.8 fF
     - +0.27 %
     - -0.01 %
     - +0.06 %
     - built in commit 62e9e6d, not adopted

Code 0 against code 26 turns bits 1, 3 and 4 over and code 63 bits 0, 2 and 5,
so the strips of bit 4 move mainly code 0 and those of bit 5 code 63. Both
layouts were screened first on a nodal model of Magic's capacitances (a
development script, not kept), which came within 0.06 % of the bench on both
attempts. In that model the C1 part of the kept layout stays within 0.06 % at
the three codes, and the +0.27 % at code 0 comes from C2. A C2 bit that is on
adds the 0.5 fF from its plate to out and its coupling to the neighbouring
plates, 1.2 to 2.1 fF a bit against the 672 fF of C2 at code 0. Whole-length
strips on bit 5 with the short strips of the first attempt on bit 4 gave
-0.03 % and +0.02 % at codes 0 and 63 in the model but -0.35 % at code 40, so that
layout was not taken to the bench. The same deck run at codes 4, 8, 12, 16,
32, 40, 48 and 56 on the kept layout reads +0.27, +0.19, +0.07, +0.15, +0.01,
-0.04, -0.08 and -0.04 % (a development run, not in CI). The Q shift is -0.28,
-0.01 and +0.33 % at codes 0, 26 and 63.

The wiring left out of the fixed part grew by 427 fF, most of it the strips'
capacitance to the substrate, which does not follow the MIM corners. At
ss_cold the shifts at codes 0, 26 and 63 went from +0.55, +0.58 and +0.78 % to
+1.26, +0.74 and +0.59 %, and at ff_hot from -1.18, -0.66 and -0.02 % to
-0.89, -0.87 and -0.55 % (shape bench, commit 6880671 against 62e9e6d). The
core keeps its 171.5 by 656.2 um, and ``signoff run signoff/biquad2.toml``
ends in SIGNOFF PASS with pm_extracted at 71.9 deg (ss_cold, code 0).
The second layout was merged with the candidate calibration below and taken
out again with it, so the product keeps the layout of commit 6880671 and the
row stands pending at +0.41 %.

Chip clock of both modes
------------------------

A chip clock chosen on the model with the schematic's biquad2 (10.8264 MHz)
put the extracted channel 3 % high at tt, in the model and on transistors
(cal bench at tt, +2.73 %, code 22). The clock is now chosen on the model
bench's parameters at tt with the extracted core (``make chip-clock``).

Both searches return the first code past the sign change, so the fine
error band lies inside the five-bit band and shares its upper edge. A clock
chosen on both modes therefore gives fine mode about the five-bit worst at
zero offset (1.43 % and 1.48 % over RC 0.70 to 1.43 at 10.5906 MHz). Three
finer estimates were screened on the model's equations in Python: a 127-chip
sequence, which moves the crossing by 2.9 % and leaves the band as wide; a
second period on another 63-chip m-sequence, which changed nothing; and a
split of the two chopped searches, which is worse with offsets. None beat
the plain six-bit search, so the controller keeps one period an estimate.

Model with 64 codes
-------------------

- The network deck drove five code lines into the six-bit biquads, and the
  model bench failed. It drives six and measures all 64 codes.
- ``model_bench.py`` printed the code of the largest model error from a
  reused loop variable. The variable is renamed.
- The model testbench indexed its chip buffer modulo 4000, which 63 by 73
  chips would have wrapped. It keeps a shift register of the last six chips.

Controller testbenches
----------------------

- ``tb_reset`` printed a wrong reset code without counting it, so
  ``x_after_reset`` stayed 0. A wrong reset value now stops the bench.
- The scripted bench checked only the results and the busy edges, so a
  wrong complement start or settling count could have passed. It now checks
  the stimulus chip at every cycle against the sequence and the controller's
  sum at each estimate against R(5) counted from the decisions it drove.

Operating point of the signal-mode benches
------------------------------------------

The noise, thd and ac benches start with an operating point of the whole
channel. From all nodes at zero, Newton did not converge: the amplifiers'
CMFB node (``cmb``) and tail kept it away, and gmin stepping (tt, ss_cold)
or source stepping (ff_hot, thd bench) took over. Both reached the right
analog point, but left the comparator's hold latch at its symmetric point,
d and d_b both at 0.68 V at ss_cold and 0.86 V at ff_hot, although the bench
set a nodeset on d. The fixture now gives nodesets on the amplifier outputs,
X and the summing nodes at mid-supply and on the first amplifier's CMFB and
tail nodes, and pulls d down through 10 MOhm. At ss_cold and ff_hot Newton
then converges directly with the latch resolved. biquad2's inner nodes carry
other names in its extraction, so its amplifier still takes gmin or source
stepping at tt, which gives the same analog operating point. In the CI run of
commit 9dc026d the first operating point of the thd bench in mismatch sample 3
at tt still fell back to a transient operating point; that point only supplies
the code levels, and every analysis after it solves its own operating
point. The rows ``hold_latch_noise`` and ``hold_latch_thd``, which read the
latch's split in that operating point, were dropped, because the nodeset and
the pull-down set the latch they read, so they could not fail. The pull-down
stays as a bench aid. The comparator's start-up is judged instead by the cal
bench, whose decision check starts at the second strobe after the
calibration starts. A nodeset on a node that only
the extraction has stopped the model bench on the schematic (".nodeset
syntax error"), so the fixture names only nodes that both netlists share.

Run time of the fine-mode cal bench
-----------------------------------

A fine-mode calibration takes 876 chips in place of 730, and a cal run took
about 9.8 CPU minutes at tt on the schematic (several runs side by side,
2026-12-22). Almost every time point falls within a few ns of a clock edge
(about 30 a rising and 30 a falling edge), and the signal-mode part after
the calibration costs little. These were kept:

- a maximum step of 10 ns in place of 5 ns: 10 % faster, the same decisions,
  and f-3dB moved by 0.04 % at tt;
- ``set xtrtol=3`` in place of 2: 14 % faster, the same decisions and codes
  at tt, ss_cold and ff_hot, and 21 % faster at 4 but with one decision
  changed at ss_cold. The cal bench now checks every strobed decision
  against the sign of the output where it exceeds 3 mV (rows
  ``cal_decisions`` and ``cal_decisions_mismatch``).

These were tried and not kept: stopping the chip clock after the
calibration and holding the multi-tone off until the calibration ends, which
changed the run time by less than 3 %, and ``method=gear``, 24 % slower.

The first CI run of the six-bit channel (commit 9dc026d, under ``taskset -c
0,1``) took 105.3 CPU minutes, 81 of them in the nine cal runs, with
``make crossings`` running on the other cores. The five-bit row now runs the
specification's search of five estimates (``fine`` and ``chop`` low, 365
chips, 4.7 in place of 8.4 CPU minutes, code 24 and +0.35 % at tt), and the
thd bench steps at 4 ns in place of 2 ns (a third faster, THD within
0.001 dB at every corner). A 20 ns step limit in the cal bench saved nothing.
The CI run of commit d030a17, with nothing else running, then took 96.7 CPU
minutes.

The trim search of the static benches tried every code with an ``.ac`` run,
64 of them with six bits. It now finds the last code above 2.11 MHz by
successive approximation and takes the nearer of it and the next code, eight
``.ac`` runs.

Chopped searches averaged upwards
---------------------------------

With ``chop`` high the controller averaged the two searches' codes with
halves rounded up. An output offset splits the two searches, so the offset
always pushed the code up. In the sweep of commit 3ffac37
(``doc/model_sweep.csv`` as it was then, tt, inside +-15 % of R and C) the
mean error of fine mode with chop high moved from +0.27 % with no offset to
-0.37 % with +-10 mV, and with five bits from -0.48 to -1.25 %.

The rules below were screened on the chip-clock model's equations in Python
with the model bench's parameters at tt, ss_cold and ff_hot (a development
script, not kept), each at the clock that suits it best. The figure is the
worst error of fine mode with chop high over RC 0.72 to 1.32 at the three
corners and at 0 and +-10 mV.

.. list-table::
   :header-rows: 1

   * - Rule for a half
     - Fine, chop high
     - Five bits, chop high
   * - Rounded up (as built before)
     - 1.70 %
     - 3.43 %
   * - Rounded to the even code
     - 1.66 %
     -
   * - Exact mean of the two even codes
     -
     - 2.22 %
   * - Nearest to the mean of the interpolated crossings
     - 1.52 %
     -
   * - One search, each estimate over the sequence and its complement
     - 2.18 %
     - 2.96 %

The last rule estimates over 10 + 63 + 10 + 63 chips, 876 chips in fine mode
and 730 with five bits as before. Without the 10 settling chips between the
two periods it fails (8.45 %). At 10.5906 MHz and over RC 0.70 to 1.43 the
mean error moves with +-10 mV by -0.27, -0.48 and -0.50 % at tt, ss_cold and
ff_hot when halves round up, by -0.12, -0.28 and -0.32 % when they round to
even, and by +0.09, -0.07 and -0.01 % with the interpolated crossings, because
a search that ends on a tie returns the code above its crossing.

The candidate controller (commit 55a8b33) takes the exact
mean with five bits (an odd code can result) and, with six bits, the code nearest the mean of the two crossings
p + L/(L + H), where p is a search's last kept code and L and H are the sizes
of R(5) at p and at the code above. It is the upper half when
L1 L2 >= H1 H2, two 6-bit products. Its chip-clock model carries the same
rule.

Chip clock for fine mode
------------------------

The clock was chosen on the larger worst of both modes, at tt alone, with no
offset and without the searches that end below the lowest estimated code.
It centred the five-bit band, and fine mode kept about the five-bit worst.
The candidate's ``make chip-clock`` runs the model bench at tt, ss_cold and ff_hot and
chooses the clock for fine mode with chop high, over RC 0.70 to 1.43 of the
typical R and C at every corner, with offsets of 0 and +-10 mV, and with the
five-bit worst held within 3 %.

Judged on every RC product up to 1.43, no clock met the five-bit limit and
the choice went to 10.632 MHz, where fine mode reached 2.61 %. Above about
RC 1.39 the target of both modes lies below the lowest estimated code, and
the search returns code 1 (-1.74 % at tt, -1.80 % at ss_cold) or, with five
bits, code 2 (-3.2 to -3.3 %) whatever the clock, because code 0 is never
estimated. Only those products are now left out, per mode, and every other
result counts, ends and ``oor`` included. The clock is 10.5388 MHz, with a
worst of 1.59 % in fine mode (ff_hot, RC 1.37, code 1) and 2.80 % with five
bits (ss_cold, +-10 mV, RC 1.29, code 7) (chip-clock model, ``make
chip-clock`` on the tree of the commit that writes the clock, parameters of
the model bench with the extracted biquad2).

The plate tracks over X then changed the extracted core and its wiring in the
fixed part of carray_14p79, so the clock was chosen again on that core:
10.5571 MHz, with a worst of 1.61 % in fine mode (ff_hot, RC 1.31, code 4)
and 2.96 % with five bits (ss_cold, +-10 mV, RC 1.29, code 7) (``make
chip-clock`` on commit 756db9f). The decision tables were written again at
that clock (``make cases``).

Fine mode at three corners
--------------------------

The candidate's ``make sweep`` runs the model bench at tt, ss_cold and ff_hot and
sweeps each corner's model over R and C around the typical values (table
``doc/model_sweep.csv``, commit f1003c7, chip clock 10.5388 MHz). Inside
+-15 % of R and C, fine mode with chop high ends within -0.78 / -1.19 % at
tt (no offset / +-10 mV), -1.25 / -1.25 % at ss_cold and +1.18 / -0.90 % at
ff_hot, where the model of commit 3ffac37, spread the same way at each
corner's parameters, gave 1.33 / 1.10, 0.77 / 1.36 and 1.59 / 1.30 %. The
band of each corner is about 2 % wide at zero offset, twice the code step at
mid codes, and the bands of ss_cold and ff_hot sit 0.3 % below and 0.4 %
above that of tt.

The width comes from a drift of the result with the code. Over RC 0.72 to
1.32 at tt, the calibrated code minus the code of zero error falls from
about +1.2 at codes 50 to 57 to about -0.5 at codes 3 to 9, where a perfect
search would stay within one code. In the chip-clock model with the tt
parameters the drift is 2.1 codes over 50 codes as measured, 1.9 with every
code's amplifier poles set to those of code 26, 1.1 with ideal amplifiers,
and 1.2 with ideal amplifiers and neither the parasitic Cs nor the bench and
mux resistance (development script, not kept). The rest follows the arrays'
own code dependence in the extracted core, which moves the shape of the
response and so the R(5) crossing against f-3dB.

Three finer fine-mode estimates, 1 % still missed
-------------------------------------------------

Three changes were screened on the chip-clock model's equations in Python at
the model bench's parameters of tt, ss_cold and ff_hot (the parameters of
``make sweep`` above, a development script, not kept), each at the clock
that the objective of ``make chip-clock`` chooses for it on a grid of 0.2 %
steps. The figures are the worst errors of fine mode with chop high over the
RC products of the +-15 % grid of R and C, at 0 / +-10 mV. The same screen
gives the built rule at 10.5599 MHz as -0.78 / -0.78 % at tt, -0.94 /
-1.11 % at ss_cold and +1.18 / +1.02 % at ff_hot, 876 chips.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Chips
     - tt
     - ss_cold
     - ff_hot
   * - First estimate of each search after 40 settling chips in place of 10
     - 936
     - -0.78 / -0.78 %
     - -0.94 / -1.11 %
     - +1.18 / +1.02 %
   * - R(5) weighted with its neighbours, 2 R(5) + R(4) + R(6), at 9.1871 MHz
     - 876
     - -0.78 / +0.81 %
     - -0.94 / +0.85 %
     - -0.91 / +0.75 %
   * - Second search on the complement of the reversed sequence
     - 876
     - +1.57 / -1.60 %
     - +1.10 / -1.90 %
     - +1.78 / -0.91 %

A longer first settle changes nothing, so the first estimate was settled. The
weighted estimate has more decisions near its sign change, which the
interpolated crossings of the chopped average can use, and it holds 1 % at
every corner and offset. Its sign change lies 13 % lower in chip clock than
that of R(5), and one clock serves both modes, so the five-bit search, which
keeps the specification's R(5), would end 14.6 to 15.1 % off at 9.1871 MHz.
It needs its own chip clock for fine mode, and it is not built. The reversed
sequence gives the two searches different sign changes, but no longer
cancels the offset. The controller keeps the plain six-bit search, and the
best figure on the model is the sweep above, 1.25 % at worst.

Candidate calibration on transistors
------------------------------------

The interpolated average, the clock chosen at three corners and the plate
tracks over X were merged (commit d59c72f, chip clock 10.5571 MHz chosen on
the core with the plate tracks) and run through ``.ci/run`` once, stopped
after the cal runs at the three corners and the four mismatch samples.
Fine mode on transistors, extracted biquad2:

.. list-table::
   :header-rows: 1

   * - Run
     - Searches
     - Code
     - Error
     - Model code
   * - tt
     - 25, 25
     - 25
     - -0.84 %
     - 25
   * - ss_cold
     - 8, 8
     - 8
     - -1.54 %
     - 7
   * - ff_hot
     - 49, 49
     - 49
     - +0.02 %
     - 50
   * - tt samples 1 to 4
     -
     - 24, 25, 24, 24
     - +0.30, -0.66, +0.33, +0.48 %
     -

ss_cold misses the project's 1 % row ``cal_fine``, which the landed design
meets at -0.57 %. Both searches read R(5) of -1 at codes 6 and 7 and +1 at
code 8, so the result is one decision from code 7 (about -0.05 %). The model
put the crossing one code lower at ss_cold and one code higher at ff_hot, so
the clock that centres the model's grid leaves the transistors' corners about
0.4 % low on average and a code step apart, while a 1 % row at ss_cold leaves
only +-0.25 % around the centre of its 1.5 % code step. The model carries no
delay from strobe to stimulus (0.38 to 0.79 ns over the corners in the cal
bench, about -0.4 % of cutoff a ns), one known part of that gap. The
candidate is not adopted: the product keeps the layout, the chip clock
(10.5906 MHz) and the average of commit 6880671, and the candidate stays in
the history (merge commit d59c72f) with these runs. A clock chosen on the model can only hold 1 %
on transistors once the model's crossing follows the transistors' at the
corners (the skew first), or once the step is halved by a C1 half step.

Cal bench solver settings against a reference
---------------------------------------------

The cal bench runs with ``set xtrtol=3``, ``option bypass=1`` and a 10 ns step
limit, which were chosen on the decisions at tt, ss_cold and ff_hot (see the
run time of the fine-mode cal bench above). At the hot crossing the search
ends on R(5) of +1 and -1 at codes 2 to 4, where one flipped decision moves the
code by a step (about 1.2 %), so the settings are now checked there and in the
mismatch samples against a calibration at xtrtol 1, no bypass and a 5 ns step.

The three settings are parameters of ``benches/cal.sp`` (``xtrtol``,
``bypass`` and ``tmax``), with CI's values as defaults. You run the comparison
with ``make refcal JOBS=3``. It calibrates at ss_cold, at the hot crossing
(ss_cold at 85 C) and in mismatch samples 1 to ``REFCAL_SAMPLE`` at tt, at
both settings, each ``signoff sim`` in its own folder under ``build/refcal``.
``scripts/refcal_compare.py`` then compares each estimate's code and R(5), the
final code and oor, and prints the cutoff error. It exits with 1 when a
decision differs and with 2 when a run failed or lacks an estimate. signoff
draws sample N with ``.option seed=N`` for N from 1 up, and takes
``--samples`` of 0 or at least 2, so a single sample cannot be run alone. The
target runs samples 1 to 3 to reach sample 3, which ended at -0.94 % in CI's
draw.

The table is from four of the ``signoff sim`` lines of ``make refcal`` at
commit b6f94c4, whose layout, chip clock and controller are those of the
landed design (extracted biquad2, fingers merged), run two and three at a
time. Each pair gives the tight settings first, then CI's.

.. list-table::
   :header-rows: 1

   * - Point
     - Estimates that differ
     - Final code
     - oor
     - f-3dB error
     - First estimate
   * - ss_cold
     - none of 12
     - 7 / 7
     - 0 / 0
     - -0.430 / -0.545 %
     - agrees / agrees
   * - ss_cold at 85 C (hot crossing)
     - none of 12
     - 3 / 3
     - 0 / 0
     - +0.293 / +0.194 %
     - agrees / agrees
   * - tt, mismatch sample 1
     - estimates 3 to 6: R(5) at code 24 is -1 at tight settings and +1 at
       CI's, and the first search then runs on below code 24
     - 25 / 25
     - 0 / 0
     - -0.663 / -0.778 %
     - agrees / agrees
   * - tt, mismatch sample 2
     - none of 12
     - 25 / 25
     - 0 / 0
     - -0.682 / -0.812 %
     - agrees / agrees
   * - tt, mismatch sample 3
     - none of 12
     - 25 / 25
     - 0 / 0
     - -0.815 / -0.983 %
     - agrees / agrees

The R(5) read at ss_cold are +21, +5, +1, -3, -1 and +1 at codes 32, 16, 8, 4,
6 and 7 in both searches, and at the hot crossing +29, +11, +5, +1, -1 and +1
at codes 32, 16, 8, 4, 2 and 3. The samples at tight settings are compared
with the samples of the CI run of commit 024dbf3, whose simulation is the
same, in place of the target's own run at CI's settings.

At ss_cold, at the hot crossing and in samples 2 and 3 every estimate, the
final code and oor agree. In sample 1 one decision at code 24 differs (the
output there lies within the 3 mV that the decision check leaves out), the
first search ends at code 24 in place of 25, and the average still gives
code 25. A speed setting therefore does move an estimate, and the CI settings
must be tightened until none does. That was not done here: a run at tight
settings costs 57 to 62 CPU minutes against 34 at CI's on this machine, and
the cheapest setting that agrees in sample 1 was not searched. At the same code CI's settings read the cutoff 0.10 to 0.12 %
lower than the tight ones, which comes from the signal-mode window after the
calibration, so a row within 0.1 % of its limit is closer than the bench can
tell.

The runs took these CPU minutes each (user time of ``signoff sim``). The
machine ran up to seven other simulations on its eight cores at the time, and
a CI-settings run took 33 minutes at ss_cold where the notes above give about
10 at tt, so compare the ratio rather than the minutes.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU minutes
   * - ss_cold, CI's settings
     - 33.7
   * - ss_cold, tight settings
     - 62.4
   * - hot crossing, CI's settings
     - 33.7
   * - hot crossing, tight settings
     - 57.5
   * - samples 1 to 3, tight settings
     - 60.5 each (181.6 together)

Comparator resolution and the decision margin
---------------------------------------------

The decision check of the cal bench (rows ``cal_decisions`` and
``cal_decisions_mismatch``) skips strobes where the output is under 3 mV
(``DECISION_MARGIN_V`` in ``benches/cal_post.py``), because the comparator may
decide those either way. The model bench's comparator run strobes a ramp from
-8 to +8 mV and back in 0.25 mV steps, one decision a chip, so each decision
follows one of the other sign. The model bench now prints the largest input
decided against its sign plus one ramp step as ``cmp_resolution_mv``, which
bounds the offset and the memory of the previous decision together. The row
``cmp_resolution`` holds it under 3 mV at every corner.

In ``signoff sim signoff/baton_tune.toml model --corner tt,ss_cold,ff_hot
--samples 0`` at commit b6f94c4 (extracted biquad2, 8.3 CPU minutes for the
three corners) no decision went against the sign at any corner, so the figure
is 0.25 mV, the ramp step, at tt, ss_cold and ff_hot. The threshold read
0.0006 mV on the way up and 0.124 mV on the way down at tt. The row does not
cover mismatch, where the comparator's own offset adds to the figure, as it
did in sample 3 of an earlier CI draw (see the cal bench run time on the
extracted core above).

Start-up wait of the cal bench
------------------------------

The cal bench ramps the supplies and the bias current over 1 us (``ramp``)
and releases ``rst_n`` after ``startup_wait``, 2 us, at every corner. The
first estimate decides the MSB of the search, and the search cannot undo it,
so the runs above also check that it decides as a settled channel would.
With ``chop`` high the second search estimates code 32 again on the
complemented sequence, and where the result lies four codes or more from 32
the two R(5) must have the same sign. The last column of the table gives that
check at both settings. The datasheet's wait is the bench's 2 us, which no
shorter wait has been tried against.

Cal run time on the machine of 2026-12-23
-----------------------------------------

One fine-mode cal run at tt took 31 CPU minutes on the machine of
2026-12-23 (an 8-core 2.0 GHz Xeon, commit 82d44fe, whose simulation is
that of commit d030a17, with three other simulations beside it), and gave
the same code and cutoff (24, +0.33 %) as the run of d030a17, which took
8.9. A CI-settings run at ss_cold took 33.7 CPU minutes in ``make refcal``.
The cal bench's time-out was 40 minutes, which a cal run on this machine
nears when every core is busy, so it is now 120 minutes. The run time of the
whole CI on this machine is in the README.
