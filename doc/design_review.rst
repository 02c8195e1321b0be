Design review
=============

The plan of descant-edge was reviewed before any circuit was drawn. Each finding below is a failing case
worked through the plan, the fix that went into the design, and the run or test in this project that covers it.
A second review of the plan added case C1, and a review of the plan for corners, the drawn core, the model and
the logic added the measured cases V1 to V3 and the findings F1 to F5, and a review of the converter with its
core drawn added M1 and T1 to T5, and a review of the verification's cost and loads added K1 and K2 (its K3, the
record of each conversion's longest race, is under T4). Cases L1 to L3 are the layout choices that protect a row. Parts that are not built yet are named as such, and their cases
stand in ``signoff/pending`` until they are.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The pull-up limiters have their gates near 0.91 V, so at 1.71 V they see 0.80 V of source-gate voltage.
       A regular pfet_01v8 carries about 1 nA there at ss and -40 C, rising edges crawl, every trim decision
       times out and the search ends on an end code.
     - breaks decision time, trim range and conversion at ss_cold
     - Pull-up limiters are pfet_01v8_lvt with L of at least 0.35 um, and the ring is sized at ss_cold.
     - ``decision_time`` at ss_cold; the epc_delay bench prints ``limiter_up_ua`` and ``limiter_down_ua``
       from replica limiters at every corner; the planted layout fault ``missing_lvt_implant``, which leaves
       one pull-up limiter without its implant and which LVS must catch.
   * - R2
     - A search over the conversion's trim levels truncates. With a 0.7 mV unit and +4.1 mV of offset the trip
       after calibration is 2.3 mV.
     - breaks offset after calibration with mismatch
     - Search trials drive trim_n = 32 - t, half a step below the conversion level trim_n = 31 - code, so the
       search rounds. A timed-out trial keeps its bit.
     - ``offset_after_cal`` (20 seeds) and ``offset_after_cal_corners``; ``make mismatch-corners``; the rtl
       bench's reference search and the planted fault ``trim_search_without_half_step``.
   * - R3
     - start_gen resets the ring at every rising edge while cmp is high, so a second decision cycle restarts
       the comparison.
     - costs offset margin
     - One cycle per decision in calibration and conversion. The offset budget counts the whole one-cycle
       timeout band.
     - ``cal_cycles``; ``offset_after_cal_corners`` at ss_cold.
   * - R4
     - Near the trip point every comparison times out at ss_cold, so a bisection on decided results never
       narrows to 0.1 mV.
     - breaks the offset rows
     - The offset bench brackets the edge of the band of timed-out inputs where the engine's bit changes to
       0.1 mV (see C1), and the other edge from the trials it has made (see V1).
     - the offset bench prints ``offset_mv`` and ``band_mv`` at every corner and seed;
       ``tests/test_benches.py`` runs the search against known bands.
   * - R5
     - A 0.5 mV comparison at ss_cold takes longer than the 960 ns left in a 1 MHz cycle, so the energy
       measurement has no end point.
     - breaks the energy ratio at ss_cold
     - The epc_delay and epc_energy benches clock start_gen with a 4 us period.
     - ``energy_ratio`` at ss_cold.
   * - R6
     - With a 1 um CDAC unit the smallest kit capacitor is a 1.68 mV trim step, most of the +-2 mV.
     - breaks offset after calibration
     - CDAC unit 1.75 um square (7.2 fF, 7.4 pF a half), trim unit one 1 um MIM.
     - the offset bench prints ``trim_unit_mv``, input-referred, at every corner and seed.
   * - R7
     - Zero input converts to 511, not 512, because the N side takes the complement and the dummy stays on
       vrefn. A bench expecting 512 reads every input 1 LSB low.
     - costs margin
     - The transfer is data = 511 + round(vd / 3.516 mV), clipped to 0 and 1023.
     - ``dc_conversion`` and ``function_tt`` with one input at zero; ``tests/test_benches.py``
       (``test_ideal_code_transfer``); ``model_agreement``.
   * - R8
     - The whole converter takes 13 to 20 minutes a corner, so the CI time was underestimated.
     - costs margin against the 30-minute aim
     - The adc bench is one ngspice run a corner, the offset fixture holds only the blocks around the
       comparator with lumped top-plate loads, and signoff runs the benches side by side. The whole run still
       took 60 minutes and 337 CPU-minutes in the clean-clone run of commit aa99e35, so the aim stands open in
       ``signoff/pending`` (see V1).
     - the CI log prints the wall time, CPU time and each bench's CPU minutes of every ``signoff run``,
       recorded in the README.
   * - C1
     - A timed-out comparison gets a fixed decision, so the engine's bit changes at one edge of the timeout band,
       not at its middle. If calibration kept a timed-out bit and conversions cleared it, conversions would
       switch at the other edge, and a band 1.8 mV wide at ss_cold would leave 2.5 mV of true offset while the
       midpoint read about 1.6 mV.
     - breaks offset after calibration at ss_cold, hidden by the bench
     - A timeout keeps the bit in conversions as in calibration, so both switch at the same edge. The offset
       bench reports as ``offset_mv`` the input at which the engine's first bit changes, timeouts included,
       and prints ``band_mv`` beside it.
     - the offset bench, which also checks that the engine's bit agrees with ready and comp on every trial;
       ``tests/test_benches.py``.
   * - V1
     - The whole CI took 208 CPU-minutes with the circuit benches alone. Each offset run spent 40 to 50% of its
       time bracketing the upper edge of the band of timed-out inputs, which no row reads, and every timed-out
       trial costs a whole cycle of ring activity. The drawn core, the model and the flow would take a 2-core
       machine past CI's two hours.
     - breaks CI's time limit on a smaller machine
     - Both transient fixtures use the KLU solver (same codes, trim code and trip point as Sparse). The offset
       search bisects only the lower edge of the band, where the engine's bit changes, and takes the upper edge
       from the trials it has made anyway. Every bench run prints its own CPU seconds. The fixtures keep their
       steps short only in a window after each clock edge. The budget is still missed: with the charge floor
       that resolves the races (case T2), the clean-clone run of commit bc0babb took 56 minutes and 365
       CPU-minutes with nothing else running, and with the model those of commits 9b79a83 and b598eed took 61
       and 90 minutes and 421 and 528 CPU-minutes, so ``ci_time`` stands in ``signoff/pending``.
     - ``make signoff`` prints each bench's CPU minutes, and the README's test section records them from the
       clean-clone run; ``tests/test_benches.py`` checks that the search no longer bisects the upper edge.
   * - V2
     - The adc bench's six inputs all sat in the middle of their codes, so up to half an LSB of offset or gain
       error left every error at 0.
     - a row that can hardly fail
     - The six inputs (-509.25, -311.75, -0.25, 173.52, 352.75 and 509.25 LSB) span the range, the first and last
       within 3 LSB of the ends of full scale and one within half an LSB of zero. Five sit a quarter LSB from the
       middle of their codes, so a quarter LSB of error moves a code, and the fourth sits on a code transition
       (case T4).
     - ``dc_conversion`` and ``function_tt`` on those inputs. They brought out a wrong bit at ff_hot, which was
       the simulator stepping over a comparison (see the design-failure notes).
   * - V3
     - The bare comparator decides 0.1 mV in 276 ns and 50 uV in 0.4 to 0.9 us at tt, but not 20 uV within 3.9 us,
       while the top plates ripple by +-40 uV with each edge. No row reads this at 10 bits, but the fine CDAC
       mode will need it.
     - none now; blocks a later mode
     - The comparator's decision time and energy are recorded against input from 20 uV to 20 mV, both signs, at
       tt, ss_cold and ff_hot.
     - ``make crossings`` (the epc_curve bench), with its record under ``runs/epc_curve/``.
   * - F1
     - The model bench runs 23 times. A trip-point search of the bare comparator waits out timed-out trials of a
       whole cycle each, about 3 CPU-minutes a run, which alone breaks the CI budget.
     - breaks the CI budget
     - The model's comparator run makes decided comparisons on both sides of the offset, a bracket at +-8 mV
       and a pair 3 mV either side of the bracket's estimate. It takes the offset from the asymmetry of their
       decision times and the band from the decision time's growth toward the cycle's length, both from a fit
       of t = t0 + c / sqrt(abs(v - offset)). A bracket end could time out only by landing in the band, a few
       tens of uV wide; it then becomes the estimate. A comparison is given 440 ns from its clock edge, not the
       whole cycle.
     - the model bench's CPU minutes in the README's test section; ``tests/test_model.py`` checks that the
       search finds offsets from -38 to +25 mV with no comparison within 0.5 mV of the offset, that a timed-out
       bracket end becomes the estimate, and that decisions beyond 20 mV stay out of the fit.
   * - F2
     - Once epc is drawn, every bench simulates its extraction, so a fault patched into ``cells/epc.spice`` (the
       regular-Vt limiter) changes nothing that runs and is no longer caught.
     - breaks the faults check
     - The limiter slip moved into ``layout/epc.py``: ``tests/faults/missing_lvt_implant.patch`` starts the loop
       that draws the lvt implants one ring position late. The circuit fault now aims at a block that stays
       schematic: ``tests/faults/regular_vt_input_gate.patch`` draws the bottom-plate switch's input gate as a
       regular-Vt pair, which no longer settles the MSB plate at ss_cold before the top plates open.
     - the faults check of ``signoff run``: LVS of ``signoff/epc.toml`` for the layout fault, and the project's
       row ``sample_settling`` (bench ``bp_settle``) of ``signoff/descant.toml`` for the circuit fault.
   * - F3
     - No row sees an asymmetry between the drawn edge paths: the trim absorbs up to +-17 mV of offset, and
       ``decision_time`` ignores the sign, so a detour on one path would pass every row.
     - a layout slip goes unseen
     - Rows of the project's own: the nominal pre-trim offset within +-3 mV at every corner, no decision of the
       wrong sign at +1 and -1 mV, and decision times at +1 and -1 mV within 20% of each other, on the
       extracted core.
     - ``pretrim_offset`` in ``signoff/descant.toml``; ``decision_sign`` and ``decision_balance`` in
       ``signoff/epc.toml``.
   * - F4
     - The 20 seeds at the extreme corners and the crossings were run on the schematic core only, so the
       datasheet's curves and worst seeds would not describe the drawn circuit.
     - figures that name the wrong source
     - Both make targets run again after extraction, and each record names the commit and the core it simulated
       (``sweeps/record.sh`` reads the core from signoff's own list of schematic blocks).
     - ``runs/mismatch_corners/`` (commit 208e815), ``runs/crossings/`` and ``runs/epc_curve/``, all on the
       extracted core with the charge floor of 1e-17, each sweep run alone.
   * - F5
     - A reset test that samples the outputs two cycles after reset release sees freshly reset registers and
       nothing that follows, so a comparator output read as unknown during calibration, or a trim register
       that only a later state clears, would pass.
     - a test that can hardly fail
     - The reset test samples every output at every rising clock edge from the release through calibration
       and one whole conversion, the first edge after release included, with a comparator whose ready and
       comp stay unknown until the ring's first reset.
     - ``reset_unknown_outputs`` of the rtl bench (Icarus, ``verif/reset_test.sv``): 30 rising edges from the
       release, no unknown or floating output bit in the clean-clone run of commit 9345d4d.
   * - M1
     - The CI cost recorded for the drawn core (439 CPU-minutes, 114 minutes) came from a run with up to 28
       processes on 8 cores. On a quiet machine the same commit took 14 minutes and 96 CPU-minutes, and the
       sweeps that ran beside CI lost runs to their time limits.
     - wrong figures; a budget chased that was already met
     - CI, bench costs and sweeps are measured with nothing else running, and each sweep runs alone.
     - The README's test section, from the clean-clone run of commit bc0babb with nothing beside it; the records
       of ``make mismatch-corners`` (commit 208e815) and ``make crossings`` (commit a3ac186), each run alone.
   * - T1
     - The 20 pre-trim offsets at tt lean to -3 mV, 4.5 standard errors from the nominal -0.21 mV (default
       charge floor; -2.66 mV against +0.01 mV with the floor at 1e-17).
     - none; an unexplained figure in the datasheet
     - The lean comes from the draw. The pre-trim offset follows the inp-less-inm threshold difference of the
       five nfet pull-down limiters almost one to one, and seeds 1 to 20 happen to draw that difference well
       below zero. Nothing in the circuit or bench is changed.
     - ``make lean`` (``runs/pretrim_lean/``): the threshold draws of every ring device of each seed, listed
       from the seed's own offset deck, regressed against its pre-trim offset, for seeds 1 to 20 and for a
       second draw of 20 seeds (``--seed 3``) run on transistors; the design-failure note on the lean.
   * - T2
     - The band of timed-out inputs in the offset fixture was 0.15 to 1.3 mV wide, and the bare extracted
       comparator timed out at +-20 to +-200 uV over 3.9 us at the benches' tolerance, while tighter settings
       decided the same inputs within 300 ns at tt.
     - wrong figures for the comparator's resolution, the trip point and power; most of the offset bench's CPU
     - A study of decision time against reltol, the charge floor ``chgtol`` and a step limit found the charge
       floor to be the cause. Every comparator deck and both fixtures run at ``chgtol`` 1e-17, within 5% of the
       converged decision times from 20 uV at tt and 50 uV at ss_cold.
     - ``make tolerance`` (``runs/tolerance/convergence.md``); the design-failure note on the charge floor;
       the comparator curve down to 20 uV and the offset bench's ``band_mv``, both measured again with it.
   * - T3
     - The pull-up limiters carry 167 uA at tt and 298 uA at ff_hot against 36 and 44 uA in the pull-down
       limiters, so they sit in triode behind the switch pfet and the input steers mainly the falling
       transitions. Their gate area also couples the switching pu nodes to the floating plates.
     - costs margin: gain per lap and the energy-ratio stretch at ff_hot
     - Not changed yet. Pull-up limiters that limit at tt while keeping strong inversion at ss_cold, with less
       gate area on the plates, wait until every part of the specification is built.
     - the limiter replicas of epc_delay (``limiter_up_ua``, ``limiter_down_ua``) and, once resized, the band and
       energy ratio at the three corners.
   * - T4
     - Every decision of the adc bench's six inputs saw at least 0.88 mV of residue, so the power row and the
       engine's timeout in conversion were only seen in their cheapest case.
     - costs margin; a path untested on transistors
     - The fourth input sits 0.02 LSB above the transition from code 684 to 685 (173.52 LSB), so its last
       decision races near balance at every corner, and may time out. Either code is right there.
     - ``dc_conversion``, ``function_tt`` and ``power`` on that input. It converted to 685 at tt and ff_hot and
       to 684 at ss_cold (clean-clone run of commit bc0babb), and to 684 at ss_rc_low_cold and 685 at the other
       crossings (``runs/crossings/``). The adc bench now prints each conversion's longest race from START to
       ready and its timed-out decisions: in the clean-clone run of commit 0b6694b the fourth input converted to
       685 at tt and ff_hot with its longest race 87 and 84 ns and no timeout (ss_cold did not finish there).
   * - T5
     - Every register that a decision updated sampled the asynchronous ready and comp at the same edge through
       keep = comp or not ready. A race that ends inside the flops' aperture could give trim_p and trim_n two
       different decisions, a trial 2^k trim units off, and a calibration that ends far from the trip point
       with no retry. comp also settles a few gate delays after ready, whose own edge latches it, so a ready
       just before the edge could be taken with the previous comp.
     - breaks offset after calibration, rarely, on parts in the field
     - One register samples the decision at each rising edge, and the trial word, trim_p and trim_n are
       decoded from it and from the word of the comparison it holds, settling inside the ring's reset. data,
       done, the trim code and cal_done follow one edge later. The ready_delay cell (four inverters, 4.3 ns at
       ss_cold and 2.9 ns at ff_hot in scratch runs of its schematic) passes ready to the engine only after the
       sampler has latched comp, 0.43 ns after ready at ss_cold in a scratch run on the extracted core. The flow holds both input paths to the sampling register within 2 ns.
     - the order test of the rtl bench: ready and comp change in both orders from 40 ns before to 3 ns after
       the edge on the engine's gate netlist with 0.3 ns a gate, and trim_p, trim_n, dac, data, trim and
       cal_fail must follow one decision. The earlier engine's sampling fails it with 17 order-test
       failures (planted fault ``engine_samples_decision_in_every_register``, clean-clone run of commit
       9345d4d); every transistor bench of that run simulates the new engine and cell.
   * - K1
     - The charge floor of 1e-17 C that resolves the comparator's races near balance shortens every step, and
       CI took an hour or more on 8 cores, past its aim and past two hours on 2 cores.
     - CI past its budget; no circuit row
     - A sine gated on the race (START high, ready low) at the default floor was studied at 300, 100 and 30 ps
       against the floor and the converged reference. It did not converge at ss_cold, and the period nearest
       the reference cost more than the floor, so the floor stays and ``ci_time`` stays open. The converter
       bench, whose ss_cold run had passed its 110-minute limit, simulates calibration once and forks one run a
       conversion from the paused transient, and the CDAC half is one kit instance a bit, which together cut
       the converter's CPU and its longest run without touching the step control.
     - ``make tolerance-race`` (``runs/tolerance_race/convergence.md``, commit fbee2ef, extracted core); the
       CI time of the clean-clone runs in the README's section "Test time", and ``ci_time`` in
       ``signoff/pending``.
   * - K2
     - Every bench that stood in for a CDAC half used one MIM of about 60.6 um square, sized to the half at tt.
       The kit's cap corners move the MIM's area capacitance by about +-11% and the edge offset on each side of
       a plate by about +-60%, which a 1.75 um unit feels and the large square hardly does, so the square was
       0.91 of the half at ss_cold and 1.10 at ff_hot. The comparator's decision time, kickback, trim unit and
       offset at those corners were measured on a load 10% light or heavy, and the trim unit of the offset
       bench differed from the model's CDAC run by about 10%.
     - skews the comparator's figures at ss_cold and ff_hot
     - Every such load is the kit's MIM at the unit's size with ``m=1024 mult=1024``: the capacitance follows
       the cap corner as in the half, and the mismatch draw is that of 1024 units (``mf=1024`` of commit
       0b6694b was not read by the kit's model set, and gave the draw of one unit).
     - ``trim_unit_mv`` of the offset bench against that of the model's CDAC run at tt, ss_cold and ff_hot
       (README, section "Loads of 1024 units"; clean-clone run of commit 0b6694b, where they agree within
       0.2% at all three corners; that run's ss_cold converter run passed its time limit).
   * - L1
     - A layout in which the two edge paths see different wiring gives an offset that no seed moves, which the
       trim then hides.
     - moves the nominal offset; hidden by the trim
     - Row B is row A turned by 180 degrees about the centre of the array, which maps position i onto i + 5 and
       inp onto inm, and each column holds one inp and one inm stage. The detector lines cross the whole array,
       so every link sees the lines of its own row.
     - ``pretrim_offset`` at every corner, ``decision_balance``; the wiring of each pair of twin links in a
       scratch extraction (see the design-failure notes).
   * - L2
     - A ring folded into two rows has two turns, and if they were shorter or longer than the links inside the
       rows, the positions after them would be slower or faster than the rest.
     - moves the decision time and, if the turns differ, the offset
     - Every link, the turn from 4 to 5 and the wrap from 9 to 0 included, is 13.29 um of 0.14 um met2 with the
       same pads and the same tap.
     - ``decision_time`` and ``decision_balance`` on the extracted core.
   * - L3
     - The output sampler loads n5 alone. Without its twin on n0 the sampler's load gave about 0.15 mV of
       systematic offset in the schematic, and a drawn sampler brings its wiring too.
     - moves the nominal offset
     - The dummy master latch on n0 is drawn as the mirror image of the sampler's master. The n5 and n0 lines
       still differ inside the logic block (4.68 against 3.07 fF of wiring in a scratch Magic extraction of the logic block alone).
     - ``pretrim_offset`` at every corner.
