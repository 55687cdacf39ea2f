Design review
=============

The plan was reviewed before design work by reading the specification and the
plan, and with numerical models of the ideal channel. No SPICE of the IP was run
for it. A second set of cases came later from a reading of the plan alone, and
a third (R11 to R16) from a reading of the plan for the drawn core, the model
and the flow beside the first-cut netlists and their results. Each
finding below names the test or run that covers it in this project, and says
plainly where that test does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - An output-referred offset moves the 1-bit crossing 1 to 2 % per 5 mV,
       because decisions that flip near zero correlate with the lagged chip.
     - Blocks cal_mismatch
     - Offset cancellation with the complement sequence (chop), replaced
       after C1 by two searches, one per polarity, averaged.
     - Model sweep over R, C and output offsets of 0 and +-10 mV with chop
       high and low (``make sweep``, ``doc/model_sweep.csv``).
       The cal bench prints each run's output offset. cal_mismatch runs four
       samples.
   * - R2
     - Ties decide the code, and the rule "least ``|R|`` of all visited codes"
       picks a code 11 % off with a 10 mV offset.
     - Blocks cal_stretch
     - Choose between the two bracketing codes only, smaller ``|R|``, ties to the
       upper code. Clock and tie rule set together from the model.
     - Controller testbench with scripted decisions for even and odd codes
       and the offset case. The model prints the chosen code beside the
       nearest one.
   * - R3
     - A stopped clock leaves busy high and a trial code on the arrays, and a
       synchronous reset cannot recover it.
     - Bad state
     - Reset asserts asynchronously (busy and cmp_en low, code 13, code 26
       since the sixth bit), releases synchronously.
     - Icarus case that stops the clock while busy and asserts rst_n.
   * - R4
     - Code 0 is never estimated, so a result of 0 raises oor where code 1
       would have been close.
     - Minor
     - Kept as specified. oor at 0 means at or beyond the low end.
     - Controller testbench oor cases at both ends.
   * - R5
     - The chip clock depends on the LFSR bit order and on the skew between
       stimulus switching and strobe.
     - Margin
     - LFSR fixed, clock derived from the RTL's own chip stream, stimulus and
       strobe from one buffered edge, skew budget 1 ns.
     - ``scripts/chip_clock.py`` prints the crossing from the RTL stream and
       from its own LFSR (10.8495 MHz from both). The cal bench prints the
       skew: 0.70 ns at tt, 0.66 ns at ff_hot and 1.06 ns at ss_cold, just
       over the budget (CI run of 2026-12-21, schematic).
   * - R6
     - A 200 Ohm stimulus reference needs 3.85 mW, which breaks the power row.
     - Blocks power
     - A 0.3 mW ladder drives X through its own resistor, so that ladder,
       switch and resistor add up to R1.
     - power row at tt. The cal bench prints busy and signal power apart at
       every corner (4.10 mW busy at tt, 4.97 mW at ff_hot, CI run of
       2026-12-21, schematic).
   * - R7
     - The MIM edge term moves C1/C2 of biquad2 by 4 % if each array uses its
       own unit square.
     - Margin
     - Every array element at one width.
     - The ac bench prints f0 and Q of biquad2 at codes 0, 13 and 31 at
       every corner. In the CI run of 2026-12-21 (schematic) Q2 at code 13 is
       1.328 at tt, 1.311 at ss_cold and 1.338 at ff_hot, so it moves 1.3 %,
       more than the 0.5 % aimed at. The corners move the amplifiers as well
       as the caps, and Q2 rises with f0 through the amplifier bandwidth
       (1.30 at code 31 to 1.36 at code 0), so this run does not separate the
       edge term. ``make cap-corners`` runs the ac bench at tt with only the
       MIM parameters at their corners (schematic, 2026-12-22): Q2 at code 13
       is 1.3280 nominal, 1.3250 with cap high and 1.3330 with cap low, so
       -0.23 % and +0.37 %, within the 0.5 % aimed at.
   * - R8
     - Finite amplifier bandwidth moves the calibrated cutoff by +3 % at
       100 MHz of crossover.
     - Margin
     - Crossover budgeted as 130 MHz with a band, the chip clock absorbs the
       typical part.
     - The loop bench prints each crossover beside its phase margin. In the
       CI run of 2026-12-21 (schematic) the differential crossovers lie
       between 112 and 142 MHz over the three corners and codes 0 and 31,
       inside the 130 MHz +-15 % band, with 78 degrees or more of margin.
       The chip clock was set for 130 MHz in ``scripts/chip_clock.py``. With
       biquad2 extracted, its amplifier's crossover falls to 96 to 110 MHz
       (signoff sim runs of 2026-12-22), below the band, while the cal rows
       stay met on the extracted core (``doc/design_notes.rst``).
       The channel model carries each amplifier's DC gain, crossover and
       excess phase from the model bench's loop simulations at the same
       corner, and its pole frequency at codes 0, 13 and 31 stays within
       0.64 % of the transistors at tt, ss_cold and ff_hot (model bench,
       CI run of commit c2aa182). The model's calibration ends at the same
       code as the cal bench at all three corners (12, 3 and 24).
   * - R9
     - 20 fF at the virtual ground contradicts the offset budget of the pair.
     - Blocks cal_mismatch
     - Budget dropped, node capacitance carried in the loop budgets.
     - Loop bench with the real pair (185 fF per input) and wire load
       estimates at codes 0 and 31, every corner.
   * - R10
     - The first estimate kicks X by 0.3 V when a bit referenced to ground
       switches in for the first time.
     - Margin
     - The switched side of C1 is referenced to vocm.
     - The cal bench prints the lowest amplifier tail voltage during the
       first estimate (``tail_first_estimate_mv``) at every corner.
   * - C1
     - Chop does not cancel the offset. Decisions that flip between the two
       periods sum to zero, zero counts as R >= 0, so the search stops at the
       high-cutoff edge for either sign of offset (+3.5 % at 15 mV in the
       model, against 1.40 % with none).
     - Blocks cal_mismatch
     - Fixed. With chop high the controller runs a whole search on each
       polarity and averages the two codes, halves rounding up. Inside
       +-15 % of R and C the five-bit search with chop high ends within
       -3.14 % at +-10 mV and -1.46 % with none (``doc/model_sweep.csv``,
       tt parameters, commit 3ffac37).
     - ``make sweep`` prints the worst error of each mode over offsets of 0
       and +-10 mV (the offset option of ``scripts/chip_clock.py`` that first
       printed it is gone). The controller
       testbench checks the average and its rounding, and a model table at
       -15 mV. cal runs chop high.
   * - C2
     - The amplifiers can latch with both outputs at a rail, since a CMFB on
       the first-stage loads can only weaken them.
     - Blocks every row after a bad start
     - Handled in the amplifier: outputs stuck high recover through the CMFB,
       and a detector restarts the first stage when both outputs are low.
     - The recover bench holds every amplifier output of the channel at each
       rail for 200 ns and requires recovery within 5 us (row
       ``latch_recovery``, at every corner).
   * - C3
     - Phase margin after extraction is required, but biquad2's ports give no
       place to open its loops.
     - Blocks the extracted phase-margin row
     - The biquads bring the amplifier inputs, the summing nodes, the output
       stage and the network output out as separate ports, joined in the
       channel. The loop bench opens both loops there.
     - The loop2 bench of ``signoff/biquad2.toml`` opens both loops of the
       drawn core at the same ports (row pm_extracted), and the loop bench
       does so inside the channel with the extracted core.
   * - R11
     - A 20 kOhm resistor drawn as several strips in series is 1.4 % high per
       extra strip, and LVS cannot see it.
     - Margin, blocks the hot crossing
     - Each resistor of the drawn core is one straight strip, with a dummy at
       each end of the row.
     - The extraction reports l = 85.6 um for every strip. The shape bench
       compares the extracted biquad2 with its schematic (row
       ``core_f0_shift``), and every cal run simulates the extracted core.
   * - R12
     - At 85 C with high R and C the search ends below code 1 and returns
       code 0 with oor (+5.60 % for ss at 1.62 V).
     - Blocks cal at a crossing
     - Code 0 counts as R(5) = -1, so the search returns code 1 unless R(5)
       there is +3 or more.
     - Controller testbench cases with R(5) of +1 and +3 at code 1, chop high
       and low. Row ``cal_hot_crossing`` (ss_cold at 85 C) holds the cal
       bench there at every run, and ``make crossings`` runs the same case
       with ff transistors.
   * - R13
     - Seven cal runs and the extracted core put CI near its time limit on a
       2-core machine.
     - Blocks CI
     - CI is held to 100 CPU minutes.
     - ``.ci/run`` timed under ``taskset -c 0,1`` on 2026-12-22, at commit
       c2aa182: 49.2 minutes of wall time and 92.8 CPU minutes, within the
       budget. The channel benches simulate the extracted core with its
       parallel fingers merged, and the cal bench runs with device bypass
       and a trtol of 2, checked against the comparator's decisions at every
       corner (``doc/design_notes.rst``). The same run at trtol 7 made wrong
       decisions and is not used.
   * - R14
     - A gain fault planted in biquad2's schematic is not simulated once
       biquad2 has its layout key.
     - Blocks the faults check
     - The gain fault lengthens R3 of biquad1, which stays schematic. A
       layout fault returns the C2 switches to vocm in ``layout/biquad2.py``
       and is caught by LVS in ``signoff/biquad2.toml``.
     - The faults check of both configurations.
   * - R15
     - A model fault planted in a block that the model reads moves model and
       transistors alike, so model_f0 cannot fail.
     - Blocks the faults check
     - The model fault goes where the model assumes rather than measures.
     - ``tests/faults/channel_code_order.patch`` reverses the code bus of
       biquad2 in ``ip/channel.spice``. The model bench measures every block
       alone and assumes that both biquads take the same code, so under the
       fault the transistors move and the model does not: at tt, code 13
       gives 1.858 MHz on transistors and f0_err_pct reads +11.65 %
       (``signoff sim`` on a patched copy, 2026-12-22). The faults check of
       ``signoff/baton_tune.toml`` runs it at every corner. With six bits the
       patch rotates the bus instead (R20).
   * - R16
     - The other order of the cells lowers the resistor floor, but not below
       150 uV at every corner.
     - Noise row out of reach
     - The specified order is kept.
     - Noise bench on a copy with the cells swapped: 153.1 uV at tt,
       147.8 uV at ss_cold and 158.9 uV at ff_hot (schematic, estimated from
       .noise), recorded as the second attempt in ``doc/design_notes.rst``.
       ``make noise-attempts`` runs the swap again as a patch
       (``doc/noise/attempt_2_cells_swapped.md``): 150.7, 145.8 and 156.4 uV
       at commit 35db6ae.

Third round: beyond the specification
-------------------------------------

A fourth set (R17 to R21) came from a reading of the plan for the sixth bit,
Q tuning and more drawn blocks beside the project as landed, with numerical
models of the ideal channel and the one-pole chip-clock model. No SPICE of the
IP was run for it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R17
     - A one-period 1-bit R(k) does not see Q: from lag 4 to 12 it is the same
       for Q2 from 1.22 to 1.41, and a q search on it runs to whichever end the
       f0 error picks.
     - Blocks the shape aim
     - The Q estimate reads a lag where R barely moves with f0, against a
       count from the model, over several dithered periods.
     - Not built yet: Q tuning is later work. Nothing in the controller
       searches q.
   * - R18
     - The planned fine mode (two periods an estimate) costs 1632 chips, and
       a plain six-bit search already does better than five bits. One clock
       serves both modes.
     - Blocks the time aim, costs margin
     - The plain six-bit search, one period an estimate, 876 chips with chop
       high. The chip clock is chosen on the worst error of both modes. A
       finer estimate goes in only where the model shows it beats this.
     - ``make chip-clock`` chooses 10.5906 MHz on the model bench's
       parameters at tt (1.43 % fine, 1.48 % five bits at worst over RC 0.70
       to 1.43, no offset). ``make sweep`` runs both modes at that clock
       (``doc/model_sweep.csv``, commit 35db6ae): fine with chop high ends
       within +1.33 % inside +-15 % of R and C with offsets of 0 and
       +-10 mV, five bits within -3.14 %. Three finer estimates screened on
       the model did not beat the baseline (``doc/design_notes.rst``). The
       controller testbench counts 365, 730, 438 and 876 chips in the four
       modes.
   * - R19
     - A longer fine-mode cal run, in every mode and sample, breaks the CI
       budget.
     - Blocks CI
     - The cal bench's rows run in the default mode (chop and fine high);
       the five-bit mode has one run at tt (row ``cal_five_bit``); further
       transistor runs of a mode are make targets.
     - ``.ci/run`` timed under ``taskset -c 0,1`` at commit d030a17: 49.2
       minutes of wall time and 96.7 CPU minutes (README). The cal bench runs
       at a trtol of 3 and a 10 ns step limit, with every strobed decision
       checked (rows ``cal_decisions``), and the five-bit row runs the
       search of five estimates. At commit 024dbf3, with the same simulations, the
       run took 318.2 CPU minutes on the slower machine of that day (a cal
       run 31 CPU minutes against 8.9), so the budget stands open in
       ``signoff/pending``.
   * - R20
     - Planted faults in a netlist stop being simulated once its cell has a
       layout key, and split code buses stop the channel patch from applying.
     - Blocks the faults check
     - Each fault moves with its cell into the layout code, or sits in a
       netlist that is still simulated.
     - No new cell is drawn here. The gain fault stays in biquad1's
       schematic. The model fault (``tests/faults/channel_code_order.patch``)
       now rotates biquad2's six-bit bus in ``ip/channel.spice`` (code 26
       reads as 13), and model_f0 reads -6.07 to -7.43 % under it over the three
       corners (faults check of the CI run of commit d030a17). The faults
       check of every run applies both.
   * - R21
     - At the hot crossing the estimate reads 2 % high with the amplifier's
       crossover out of its band, and with even sums code 0 assumed at -1
       loses to +2 at code 1.
     - Blocks the 1 % aim there, and the 5 % row with even sums
     - The value assumed at code 0 scales with the periods an estimate; the
       controller keeps one period, so every sum is odd and -1 stands.
     - The controller testbench checks that every estimate's sum is odd and
       covers +1 and +3 at the lowest estimated code. The fine-mode cal run
       at the hot crossing (ss, 1.62 V, 85 C, high R and C) reads R(5) of +1,
       -1 and +1 at codes 4, 2 and 3 and ends at code 3, +0.27 %, within the
       stretch row ``cal_fine_hot_crossing`` (CI run of commit d030a17,
       extracted core). Before X moved to the C1 bottom plates the same run
       ended at code 2, +1.89 % (signoff sim of 2026-12-22).


Fourth round: the fine-mode landing
-----------------------------------

A fifth set (R22 to R30) came from a reading of the landed project
(netlists, benches, sign-off rows, layout script, controller, testbenches,
model, chip-clock script, sweep table and documents), with the sweep
figures recounted from the table and the controller testbench run once. No
circuit was simulated for it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R22
     - The two chopped searches are averaged with halves rounded up, so
       every output offset pushes the code up: with +-10 mV the mean error
       moved from +0.27 to -0.37 % (fine) and from -0.48 to -1.25 % (five
       bits).
     - Costs 0.5 to 1.7 % of margin with offset
     - Built as a candidate (commit 55a8b33): the exact mean of the two even
       codes with five bits, and with six bits the code nearest the mean of
       the two searches' interpolated crossings. Not adopted, because it
       came with the clock of R23 (see there). Open.
     - Candidate: controller testbench cases with searches split by one and
       by two steps in both modes, and the model sweep at three corners
       (commit f1003c7), where +-10 mV moves the mean error of fine mode by
       0.10 % at most (``doc/design_notes.rst``, chopped searches averaged
       upwards).
   * - R23
     - A clock chosen on the worst of both modes leaves fine mode with about
       the five-bit worst.
     - Blocks the 1 % aim
     - Built as a candidate: the clock chosen for fine mode with the
       five-bit worst held within 3 %. Not adopted: at that clock the
       transistors calibrate ss_cold to -1.54 % (code 8), out of the
       project's 1 % row, where the model put code 7. Open until the model
       follows the transistors' crossing at the corners.
     - ``.ci/run`` of the candidate (commit d59c72f, 10.5571 MHz), stopped
       after the cal runs: tt -0.84 %, ss_cold -1.54 %, ff_hot +0.02 %,
       samples -0.66 to +0.48 % (``doc/design_notes.rst``, candidate
       calibration on transistors).
   * - R24
     - The clock was chosen and the sweep run on the tt parameters alone, at
       zero offset, leaving out results next to the ends.
     - The 1 % aim judged where it was tuned
     - Built as a candidate with R23: offsets 0 and +-10 mV, the model
       bench's parameters of tt, ss_cold and ff_hot with R and C spread
       around their typical values, every result but those whose target
       lies beyond the estimated codes. Open with R23.
     - Candidate sweep (commit f1003c7, 2916 calibrations): fine mode with
       chop high within 1.25 % at worst inside +-15 % at the three corners.
       The committed ``doc/model_sweep.csv`` stays that of the landed
       design (tt parameters, commit 3ffac37).
   * - R25
     - The cal bench runs at xtrtol 3, with bypass and a 10 ns step, and a
       speed setting could flip a decision that moves the code a step.
     - Could decide a 1 % row unseen
     - Solver settings are parameters of the one cal deck. ``make refcal``
       runs the calibration at xtrtol 1, no bypass and a 5 ns step beside
       CI's settings and compares every estimate. The 3 mV decision margin
       is held above the comparator's measured resolution by the row
       ``cmp_resolution``.
     - ``make refcal`` on the landed design (``doc/design_notes.rst``, cal
       bench solver settings against a reference): ss_cold, the hot crossing
       and samples 2 and 3 agree in every estimate; in sample 1 one decision
       at code 24 differs and the final code agrees. Open: the CI settings
       are not tightened yet (``signoff/pending``). Row ``cmp_resolution``
       in every CI run (0.25 mV).
   * - R26
     - core_f0_shift judged only code 26 at tt, where the wiring in the fixed
       parts was fitted, so it could not fail; codes 0 and 63 read -0.24 and
       +0.41 %.
     - A row that cannot fail
     - The row takes the worst of codes 0, 26 and 63 and stands pending at
       +0.41 %. Metal1 strips on X under the plate tracks of C1 bits 4 and 5
       bring it to +0.27 % (second of three attempts, commit 62e9e6d), but
       came out with the candidate of R23.
     - Shape bench in every CI run; the attempts in ``doc/design_notes.rst``
       (plate tracks over X).
   * - R27
     - hold_latch_noise and hold_latch_thd read a latch that the bench's
       nodeset and pull-down set, so they could not fail.
     - Rows that cannot fail
     - The rows are removed. The pull-down stays as a bench aid with its
       reason in ``benches/fixture_static.inc``.
     - The comparator's first decisions after power-up are judged by the
       cal bench's decision check (rows ``cal_decisions`` and
       ``cal_decisions_mismatch``) and by the first estimate's sign in
       ``make refcal``.
   * - R28
     - The datasheet stated no wait from supply to the release of rst_n,
       and the first estimate decides the top bit for good.
     - A user's start-up can end a bit off
     - The datasheet states 2 us from the supplies and bias reaching their
       values to the release of rst_n, with the clock running, and the cal
       bench releases rst_n after exactly that wait (``startup_wait``) at
       every corner.
     - Every cal run of the CI run.
   * - R29
     - The controller is not ready for Q tuning: one code bus, no
       saturation of code +- q, one lag tap, and counters too narrow for
       estimates over several periods.
     - Blocks Q tuning
     - Belongs to the Q-tuning work, which parameterises lag, length and
       widths and splits the C1 and C2 codes.
     - Not built. Q tuning stands in ``signoff/pending``.
   * - R30
     - Documents quoted figures that no run supports.
     - Figures no run supports
     - Each figure is quoted from the table or run it names.
     - README and datasheet read against ``doc/model_sweep.csv`` and the CI
       run before landing.
   * - R31
     - A code found at one temperature is held as the die warms or cools;
       the cutoff follows the RC product.
     - Cutoff can leave its limit
     - The datasheet says to repeat the calibration after temperature moves.
     - None: documents only.
