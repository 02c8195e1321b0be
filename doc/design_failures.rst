Design failures
===============

Each note gives what failed, why, and what was changed. Attempts are counted where a limit was missed. Every
figure here comes from the transistor schematics, except in the notes on the drawn core, which say where their
figures come from. Figures given as ``signoff sim`` or clean-clone runs are named so; the others (run times of single trials, the sampler offset, the 32-bit output test) come from scratch
decks of the same cells that were run while designing and are not kept in the project.

Offset bench too slow to run
----------------------------

The first offset bench ran one ngspice batch job per bisection trial, each with its own calibration, and let
``tran`` take its default maximum step (the print step, 0.5 ns). One trial took 9 min 22 s of CPU at tt on the
schematic, so a 20-seed row with about 14 trials a seed could never finish in CI. Two causes: the maximum step
held the 18 us transient to 0.5 ns steps even while the circuit idled, and the calibration, which is most of the
ring activity, was simulated again for every trial. With a 20 ns print step the same trial took 3 min 33 s
(``Total analysis time`` 213 s). The bench now runs one interactive ngspice session a sample: it calibrates
once and then runs back-to-back conversions, pausing the transient (``stop when time``), stepping the test input
with ``alter`` and resuming. A trial first cost one whole conversion of 12 cycles (about 2.3 min at tt). Every
decision of a conversion is now a trial: the input is stepped just after the engine has read the previous
decision, while START is still low, and the input that the decision really saw is read back from the floating
top plates just before START rises. Kickback left by earlier decisions is so part of the measured input. A
trial now costs one cycle, most of it the near-balanced comparison itself.

Session stalled on a buffered pipe
----------------------------------

The first interactive session stalled after calibration: ngspice block-buffers its output when it writes to a
pipe, so the reply to a ``meas`` stayed in its buffer while the script waited for it. The session now runs
ngspice under ``stdbuf -oL``, which flushes every line.

Whole converter past its run time
---------------------------------

The first adc bench paced the six conversions at 40 kS/s (25 cycles each) with a 1 ns print step, and was stopped
by its own 30-minute limit at tt before it finished. A profile of the offset bench (``rusage all``, 350
transistors) showed why: every Newton iteration cost about 3.5 ms in that profile (a later scratch profile of
the same fixture gave 1.9 ms with device bypass and only the measured nodes saved), a ring transition takes six to seven iterations a time point, and even idle clock edges cost some 60 time points through start_gen and the drivers.
The converter has about 1000 transistors, so the idle cycles of 40 kS/s alone cost minutes. The bench now runs
the six conversions back to back with a 20 ns print step, and computes the 40 kS/s power from the same run by
adding the skipped idle cycles at the energy of one idle cycle measured after calibration. It prints the
back-to-back figure as well (``power_back_to_back_uw``), which bounds the 40 kS/s figure from above.

Wrong comparator sign at loose step control
-------------------------------------------

With ngspice's default transient tolerance (trtol 7) and a 1 ns step limit, the -1 mV decision of the EPC came out
with the wrong sign. The race between the two edges is decided by sub-picosecond timing differences, which the
default truncation-error control does not resolve. The EPC benches set ``trtol=1`` with a 10 ns step limit. The
converter benches contain XSPICE devices, for which ngspice sets trtol to 1 itself.

Systematic offset from the output sampler
-----------------------------------------

The first EPC had decisions of 96 ns at +0.5 mV against 69 ns at -0.5 mV, about 0.15 mV of systematic offset,
because the output sampler loaded ring position 5 alone. A matching dummy latch input now loads position 0, and
both signs take 80.5 ns.

Cosimulation outputs above bit 31
---------------------------------

The d_cosim shim reads output bits with a 32-bit shift, so in a 41-bit output vector bit 40 was lost and bits 31
and 34 came out wrong. The wrapper splits the engine's outputs into two vectors, drive_bits (23 bits) and
status_bits (18 bits), and ``make build`` checks their order in the generated header.

Energy ratio stretch missed at ff_hot
-------------------------------------

The comparison energy at 0.5 mV over that at 20 mV is 7.57 and 7.69 at ff_hot (epc_energy, schematic), which
meets the binding row of at least 4 but misses the stretch row of 8 and the design target of 10. Below about
5 mV the collapse time grows much more slowly than 1/vd (9 ns at 20 mV, 80 ns at 0.5 mV and 284 ns at 50 uV at
tt), so the ring has positive feedback of its own, strongest at ff_hot where the pull-up limiters carry 298 uA.
No change has been tried yet, so no attempt is counted.

CI time over its aim
--------------------

The whole ``signoff run`` is the CI check, and CI aims at 30 minutes on 8 cores, within 120 CPU-minutes with
the schematic core and 140 with the drawn core. Eight attempts have been made on it so far.

1. Commits 6400a9b and f7cb77e started the offset search from a 1.6 mV bracket and gave the offset fixture
   device bypass. The clean-clone run of the commit before them (0f30c04) had taken 37 to 42 minutes for each
   converter run and 25 to 35 minutes for each offset run, about 130 minutes in all. The project's CI run of
   commit 0990e19 ended after 6841 s with a failed spec check. The part of its log that was read does not name
   the row.
2. Commit 06284ba put the offset fixture on the circuit that the plan gives it. Load capacitors replace the two
   CDAC halves (one MIM of the same area each, with the half's parasitic estimates), and only the control and
   trim drivers remain, after the DAC bit drivers were split into their own cell, ``dac_drivers``. The converter
   fixture got device bypass too. Scratch decks of the first 6 us of the offset fixture at tt, saving three
   nodes, ran in 101 s before and 67 s after (the lumped loads saved 19%, the DAC bit drivers a further 15%).
   The mismatch draws of each seed changed with the netlist (tt sample 2 went from trim code 22 to 14), so each
   seed is a different sample than in the earlier runs. The nominal tt offset run (``signoff sim`` of this commit, with one other
   simulation beside it) took 11.2 minutes. The clean-clone run of this commit, with scratch simulations
   beside it, took 77 minutes, 60 of them spent waiting for one offset run that never ended (next note).
3. Commit 53dd05b fixed that run and sets each trial's input after the ring reset, so that fewer trials are
   wasted (note after next). Its clean-clone run passed (``SIGNOFF OPEN``) in 74 minutes, 4396 s of them in ``signoff run``.

4. Commit e3927e2 moved both transient fixtures to the KLU solver and made the offset search bisect only the
   lower edge of the band of timed-out inputs, where the engine's bit changes. The upper edge is bracketed by
   the trials that the search makes anyway, so ``band_mv`` now comes with ``band_resolution_mv``, the width of
   that bracket. The agreement and speed of KLU were measured with ``signoff sim`` at tt on the schematic, with
   five to eight other simulations beside them. The adc bench gave the same six codes and trim code under both
   solvers and a power within 0.4% (5.579 and 5.602 uW), in 1986 s of CPU with Sparse and 1543 s with KLU. The
   nominal offset run gave trim code 16, the same plate gain and trim unit to five digits, and lower-edge
   brackets of 0.500 to 0.600 mV (Sparse) and 0.550 to 0.600 mV (KLU), which agree. Their upper edges differ by
   one trial (+0.80 mV decided with Sparse and timed out with KLU), since an input at that edge races for
   nearly the whole cycle. The calibration of that run took 167 s with Sparse and 131 s with KLU, and a
   timed-out trial 183 to 198 s against 145 s. With the new search the same run took 7 trials, two of them
   timed out, and 501 s of CPU, against 702 s for the old search with Sparse. The clean-clone run of commit bc293df, which
   carries these changes and nothing else that runs, took 2115 s of wall time and 258 CPU-minutes for the whole
   ``signoff run``: 177.4 CPU-minutes in the 23 offset runs, 77.4 in the three converter runs and 2.3 in the
   comparator decks. Against the 2232 s and 208 CPU-minutes measured on commit b023eca, which had three other
   simulations beside it, the wall time fell by 5% and the CPU time grew. The offset runs now take 6 or 7 trials
   (7 to 12 before), but every run except the nominal ff_hot one still took at least one timed-out trial, 11 of
   the 20 seeds took two or three, and each costs about 100 to 290 s of CPU on the loaded machine (session logs
   of the runs above). The aim is still missed.

The clean-clone runs show where the time goes. On the loaded machine an offset run takes 11 to 27 minutes. A
timed-out trial takes 190 to 280 s of it, because the ring runs for the whole 930 ns left in the cycle at
about 13,000 time points a microsecond. A decided trial near an edge takes 40 to 80 s, and the calibration 80
to 250 s. A seed needs at least one timed-out trial, and two where its band of timed-out inputs is wider than
0.2 mV, which it is at most seeds. A converter run takes 35 to 42 minutes. With nominal devices the first trim
trial is exactly balanced and times out, and at tt that one trial holds about half of the time points up to
the end of the second conversion (profile of the first 37 us of the adc deck: 31,300 accepted points, 15,200 of them in
that trial). A profile that saves every node at every time point gives the earlier figure of about 3.5 ms a
Newton iteration. With only the measured nodes saved, an iteration of the offset fixture costs 1.3 ms and one of the
whole converter 4 ms, and a ring transition takes about five iterations a time point. ngspice reduces trtol to
1 for XSPICE devices by itself, so the converter benches cannot loosen it.

Other ngspice options were tried on one batch deck of the offset fixture at tt with nominal devices, run from
time 0 through the calibration to 13 us. The reference (Sparse, bypass on) took 19,275 accepted time points,
6,403 rejected ones and 137,070 Newton iterations. KLU took the same steps (19,301 points, 137,234 iterations),
so its gain is in the cost of each iteration. Every option that took fewer steps also changed the circuit's
answer: reltol 2e-3 (94,798 iterations) changed decisions and moved ready edges by up to 0.4 us, reltol 5e-3
and a looser chgtol ended calibration on trim codes 17 and 11 instead of 16, and Gear integration took more
steps (232,204 iterations) and moved ready edges by 9 ns. A larger itl4 changed nothing, since the rejected
steps are rejected for truncation error and not for Newton failures. noinit, interp and rshunt left the steps
as they were. So KLU stays the only option taken. These decks also showed that CPU time is a poor measure on
this machine: the same KLU deck took 235 s and 159 s of CPU in two runs with different loads beside it, with
identical iteration counts.

Paired runs side by side put KLU's gain at 1.0 to 1.2 times on that deck, and an instruction count (callgrind,
first 5.75 us) found KLU executing more instructions than Sparse (74.6 G against 57.5 G), mostly in the
factorization. Device evaluation is about three quarters of the CPU time under both solvers. So the 1.29 times
of the converter run above is at the top of that spread, and KLU may give nothing on a fully loaded machine. Its
figures agree with Sparse, so it stays, but whether it pays under CI's load has not been measured. The miss stays
in ``signoff/pending`` under ``ci_time``.

The step limit of the note "Wrong bits after a long time step" made it worse. The clean-clone run of commit
aa99e35 took 3578 s (60 minutes) and 337 CPU-minutes for the whole ``signoff run``, with 122.8 CPU-minutes in
the three converter runs and 210.5 in the 23 offset runs (77.4 and 177.4 without the limit), and other
simulations shared the machine for its first 51 minutes. A profile of the converter deck at tt without the limit
(``rusage`` every microsecond, a scratch run) shows where a run goes: 10 s up to 5 us, 360 s and 20,200 time
points in the balanced first trim trial, 59 s in the other four trials, and 878 s and 51,500 time points in the
72 conversion cycles, about 17 ms a time point throughout. The converter has about 720 transistors, and the
bottom-plate switches alone hold 352 of them, so each time point costs several times what one of the bare
comparator does (4 ms). With the limit every quiet microsecond takes at least a thousand points. A comb of
breakpoints only around the time START may rise, in place of the global limit, was tried on the 29.6 us ff_hot
deck and still took 39,700 points against 49,900 with the limit and 17,800 without, so it was not kept. This is
not counted as an attempt, since the change was made for correctness. A 2-core machine would take about
170 minutes for this run, past CI's two hours, so cutting the cost comes before anything else is added.

The fifth attempt replaced the global limit with a window. A behavioural source on a node of its own, a 10 ns
sine on 1 pF, is active from 5 to 205 ns after every clock edge and zero elsewhere, so ngspice keeps its steps
short only where START rises (50 ns after the edge at ff_hot to about 123 ns at ss_cold). Both fixtures record
START and fail their run if it ever rises within 20 ns of the window's ends, and they print the earliest and
latest rise. The adc bench now also reads its idle cycle one cycle later and the offset search starts at edge 11,
since calibration has ended by edge 10. Scratch runs on the schematic, the old and the new bench side by side,
took 2056 against 2621 s of CPU for the converter at tt and 2116 against 2718 s at ss_cold, with the same codes
and trim codes. The drawn core then added its wiring, and the clean-clone run of commit f8f5bf5 took 113 minutes
and 439 CPU-minutes with the two sweeps beside it for 75 minutes. The miss stays in ``signoff/pending``.

A correction to the figures above. The CPU minutes of attempts 4 and 5, the 439 CPU-minutes of commit f8f5bf5
and the 32 to 51 CPU-minutes of its converter runs were all measured with other simulations beside them, at up
to 28 runnable processes on the 8 cores, and CPU time on this machine grows several times under such load. The
third design review ran the clean clone of commit 71be7c3 (the drawn core, default tolerance) with nothing else
running: 14 minutes 15 s of wall time and 96 CPU-minutes for the whole ``.ci/run`` (adc 24.9, offset 69.0,
epc_delay and epc_energy 1.2, epc.toml 0.6), within the aim. The 60- and 110-minute run limits were hit for
the same reason. Figures of cost are now taken only from runs with the machine to themselves.

The charge floor of the next note was then lowered for correctness, not for speed, so it is not counted as an
attempt, and it made every run dearer. Two scratch runs of the first 25 us of the converter deck at tt (commit
93721d6, extracted core, nominal devices, side by side with nothing else running, ``rusage``), counted by
the time points that its ``wrdata`` file holds:

- at the default floor, 31,947 accepted and 13,449 rejected points, 195,183 Newton iterations, 310 s;
- at 1e-17 C, 136,924 accepted and 49,336 rejected points, 543,444 iterations, 996 s.

Device evaluation takes two thirds of either run (about 1.2 ms an iteration for the 3,922 equations). A quiet
microsecond now takes 720 points against 420, but most of the increase is in the races, which are now resolved
instead of timed out: a resolved race runs at about 200 points a nanosecond (5 ps steps). The first trim trial at
tt, balanced within the core's own offset, raced for 215 ns and took 40,000 of the 137,000 points; at the default
floor it had timed out at 15 points a nanosecond for the rest of its cycle. Each conversion's last decisions,
with about 1 mV of residue, took 16,000 points a microsecond against 3,300.

The clean-clone run of commit bc0babb with nothing else running took 3388 s (56 minutes) of wall time for the
whole ``.ci/run`` and 365 CPU-minutes: 144.9 in the three converter runs (2626 to 3319 CPU-seconds each), 212.4 in
the 23 offset runs (408 to 695 each), 5.4 in the comparator decks of ``descant.toml`` and 2.1 in ``epc.toml``.
That is 3.8 times the 96 CPU-minutes of commit 71be7c3, and past both the 30 minutes and the 140 CPU-minutes;
on a 2-core machine the same run would need about three hours, past CI's two. The miss stays in
``signoff/pending`` with these figures. Not yet tried: a step limit held only while the ring races (START high
and ready low), in place of the charge floor. The study's one run with a 20 ps step limit at the default floor
came within 2% of the converged times at tt and within 8% at ss_cold with the plates driven, with 20 ps steps
where the floor takes about 5 ps in a race, but it has not been run in the fixtures and would need the study's
chains again.

The model then added its bench's 23 runs and a model run inside each converter run. This is not counted as an
attempt either. The clean-clone run of commit 9b79a83 with nothing else running took 61 minutes and 421
CPU-minutes (adc 150.1, offset 219.9, model 39.7, comparator decks 5.3, ``epc.toml`` 2.2). The run of commit
b598eed, whose converter and offset decks were the same, took 90 minutes and 528 CPU-minutes (adc 212.1, offset
256.0, model 46.9): every converter run took 29 to 49% more CPU (ss_cold 5219 against 3495 CPU-seconds) and the
offset runs 16% more, with nothing else on the machine in either run. So the cost of a quiet run here moves by
up to half from one run to the next, not by the 4% seen between the runs of bc0babb and 7c48229, and a figure of
cost needs two runs before it is trusted. The slow ss_cold converter run took 87 minutes of wall time against its
110-minute limit, and on 2 cores the whole run would need 3.5 to 4.5 hours. The miss stays in
``signoff/pending``, and the step limit held only while the ring races is still the next thing to try.

The sixth attempt was that step control, a sine gated on the race in place of the floor. The study in the note
on the charge floor found no gated period that converges at ss_cold, and the 100 ps period, nearest to the
reference, cost more than the floor over the study's cases, so it was not applied. The cost of the races
themselves is what remains: in the offset bench 96% of the time points lie inside them.

The clean-clone run of commit 0b6694b, which keeps the floor and changes the comparator benches' loads to 1024
kit units, then failed on time, with an empty HOME and nothing else on the machine. Its ss_cold converter run
passed the bench's 110-minute limit, and CI stopped after ``descant.toml`` at 112 minutes of wall time and 572
CPU-minutes by ``time``, which leaves out the stopped run (565.8 CPU-minutes in the runs that printed: offset
308.4, converter at tt and ff_hot 185.1, model 63.9, comparator decks 8.4). Every bench took 1.4 to 1.9 times its
CPU of the clean-clone run of commit 834315f, the converter runs too (tt 5953 against 3114, ff_hot 5154 against
2746 CPU-seconds), whose deck and circuit did not change, so most of the increase was the run's speed. The
loads add part of it in the benches that have them: 1.22 to 1.33 times the CPU of the old square in the offset
bench at tt (note on the comparator loads). The
ss_cold converter run, one ngspice process of about 108 minutes on this day, is the critical path of CI's wall
time: the other runs had ended by about 80 minutes. Not yet tried: splitting the converter bench into parallel
runs, each calibrating and converting part of the six inputs, which would take that run off the critical path
at the cost of repeating the calibration, and would not lower the CPU-minutes.

The seventh attempt takes that step, for CI's wall time only. The adc bench runs its six conversions as two
ngspice runs side by side, each calibrating and then converting three inputs, with the model's block runs beside
them. Both runs hold the first input through calibration, so the calibrations are the same simulation (the bench
fails if they end on different trim codes or more than 1 ns apart), and the power takes calibration and the idle
cycle once. A scratch run at ff_hot (``signoff sim``, extracted core, beside the tt run of the same bench and
nothing else) took 55 minutes of wall time and 6749 CPU-seconds, against 86 minutes and 5154 CPU-seconds for
the single run in the clean-clone run of commit 0b6694b: 1.31 times the CPU, as the repeated calibration
predicts. Both runs ended calibration at 10.5027 us on trim code 15, the power was 7.014 against 7.00 uW, and
the first run's first two conversions raced exactly as in the single run (every decision within 0.1 ns). The
other conversions moved: the third conversion's first decision took 39.6 against 36.6 ns, once the deck's
sources differed after 34 us, and the second run's conversions, which follow the idle cycle instead of three
other conversions, took their last decisions in 64, 36 and 92 ns against 84, 37 and 55 ns. The sixth input
(0.25 LSB above the middle of code 1020) converted to 1021, an error of +1 LSB where the single run had 0, and
the model gave 1020. The row allows 2 LSB. Why the second run's races differ was not traced; one likely path is
the kickback of each race onto the floating top plates, which carries a difference in one decision into the
residue of the next, and that input sits near enough to its transition at ff_hot for its last bit to follow.
The tt run of the same scratch pair (63 minutes, 7614 CPU-seconds, against 5953 for the single run of commit
0b6694b) gave the single run's six codes (2 199 511 685 864 1020), trim code 15 from both calibrations, and
6.003 against 5.99 uW, and its last decisions moved by up to 5 ns.

The clean-clone run of commit 0116a1f, which carries the split and the loads' ``mult``, with an empty HOME and
nothing else on the machine, was green: 102 minutes of wall time (6137 s) and 696 CPU-minutes by ``time`` for
the whole ``.ci/run`` (adc 347.5, offset 279.4, model 50.8, comparator decks 8.1 in ``descant.toml`` and 3.5 in
``epc.toml``). Each converter job kept its two runs and the model busy beside five other jobs, so about eleven
processes shared the 8 cores until the offset and model runs ended at 88 minutes, and each ngspice process got
about 0.73 of a core. The converter runs took 56 (ff_hot), 72 (tt) and 98 minutes (ss_cold, against its limit
of 110) and 5095, 6543 and 9214 CPU-seconds. The split took the ss_cold run under its limit, but the whole run
is still set by it and by the CPU of the races, and it misses both the 30 minutes and the 140 CPU-minutes.
A second clean-clone run of the same commit, started right after the first and also alone on the machine, ran
slower: its ff_hot converter run took 78 minutes and 6720 CPU-seconds for the same codes (56 and 5095 in the
first), and at 82 minutes its ss_cold converter run stood at about 3530 CPU-seconds a run, against 3640 to 3800
in the first. It failed: the ss_cold converter run passed its 110-minute limit at about 5050 CPU-seconds in each
of its two runs, so the split alone does not make CI safe on a slow day; the CPU of the races has to come down.

The eighth attempt removes work that was simulated twice or evaluated for nothing, and leaves the step control
as it is. In the clean-clone run above, each ss_cold converter run spent 144,664 of its 346,428 and 403,989
time points in calibration, 113,872 of them in the first trim trial alone. With nominal devices that trial is
balanced within the comparator's own offset (+0.17 mV before the trim at ss_cold), so it raced for 901 ns, and
the split simulated it twice. The adc bench now loads ngspice as a library (libngspice, through ctypes),
simulates calibration once with the first input held, and pauses the transient a quarter cycle before the idle
cycle. The process then forks one child a conversion. Each child carries on from the pause with the whole
circuit state, every saved vector and the engine's cosimulation, sets its input with ``alter`` and converts it
after the idle cycle, as a converter paced at 40 kS/s does. Calibration is so simulated once, and the longest
run holds calibration and one conversion instead of three. The CDAC half also became one kit MIM instance a
bit, ``m=512 mult=512`` for the MSB, in place of 1024 instances of the unit. ``m`` repeats the capacitor, so the
capacitance follows the cap corners as separate units do, and ``mult`` divides the draw by the square root of
the units (note on the comparator loads). Two library runs of the converter deck at tt up to 6.6 us (the deck
of the clean-clone run of commit 0116a1f, extracted core, nominal devices), side by
side with one other simulation, took 447 CPU-seconds for 50,301 time points with 2048 instances and 366 for
48,837 with 11 a half, 8.9 against 7.5 ms a point. Each seed's draws change with the netlist, so the model's
seeds are new samples. A ``signoff sim`` of the new bench at tt (extracted core, beside a second converter run
for most of its time) gave the codes of the clean-clone run above (2 199 511 685 864 1020), trim code 15,
5.984 uW against 6.00, no timeout, and 5350 CPU-seconds for 443,755 time points. The calibration up to the
fork took 979 s and the six conversions 572 to 872 s each, side by side.

The clean-clone run of commit 896453c, with an empty HOME and nothing else on the machine, was green: 73
minutes (4399 s) and 567 CPU-minutes by ``time`` for the whole ``.ci/run`` (adc 241.3, offset 277.4, model
36.0, comparator decks 5.7 in ``descant.toml`` and 2.3 in ``epc.toml``), against 102 minutes and 696
CPU-minutes for the first run of commit 0116a1f. The converter runs took 4607, 5024 and 4845 CPU-seconds at
ff_hot, tt and ss_cold (5095, 6543 and 9214 before) and ended 34, 41 and 56 minutes into the run; the ss_cold
one spent 39 minutes in calibration. The converter is so off the critical path, and the offset and model runs
set the wall time. They also show the cost of running many processes at once: while the three converter runs
had forked, up to about twenty processes shared the 8 cores, and the offset runs that ended then took 1.13 to
1.44 times their CPU-seconds of the run of commit 0116a1f, with the same trials, while those that ran after
them took 0.66 to 0.84 times. A second clean-clone run right after it (commit 27d5e29, whose code is the
same) was green in 62 minutes (3696 s) and 476 CPU-minutes, with converter runs of 3247, 3538 and 4119
CPU-seconds and every figure equal to the first run's. The aim of 30 minutes and 140 CPU-minutes is still missed
in both runs, and ``ci_time`` stays in ``signoff/pending``. The same converter run at tt alone on the machine
(``signoff sim``, commit after 27d5e29 that moved the fork code into one helper) took 16 minutes and 2584
CPU-seconds, against 5024 and 3538 in the two CI runs, with the same figures, which again shows how much
the load of CI adds. Not yet tried: holding the forked conversions to fewer at a time, so that the
machine runs about as many processes as it has cores, and an offset search that does not begin with a trial
at each end of its first bracket, which would save one or two of its six trials.

The clean-clone run of commit 9345d4d, which added the engine's single sampling register, the ready delay cell,
the rtl and flow benches and two logic faults, was green in 106 minutes (6378 s) and 815 CPU-minutes by
``time``, again with an empty HOME and nothing else on the machine (adc 343.3, offset 404.3, model 45.9,
comparator decks 7.6 in ``descant.toml`` and 2.6 in ``epc.toml``, rtl 0.4, flow 2.4). The logic's share is
about 4 CPU-minutes. The converter at tt took 3.6% more time points than in the run of commit 27d5e29 (one more
cycle before data is read) but 1.9 times its CPU-seconds, and decks that did not change ran slower as well: the
nominal offset run at tt 1.34 times for the same time points, and ``epc.toml``'s epc_delay runs, which run last
and alone, 1.23 to 1.30 times. So most of the rise is the machine's speed on that day, which no run has
separated from the cost of the change, and the aim is missed by more than before. No new attempt was made.

Slips in the forked converter bench
-----------------------------------

Two slips came with the converter bench that forks one run a conversion. Each was mended at the first attempt.

- The first ``signoff sim`` of the new bench at tt failed after 20 minutes in every forked run: ``no such
  vector as 'i(Vdd)'``. With ngspice as a library the bench types its ``save`` at the prompt, and a name typed
  there keeps its case, so the branch was stored as ``Vdd#branch`` and the measures could not find it, while a
  deck's own ``save`` is read in lower case. The bench now saves and measures ``i(vdd)``, and the next run at tt
  gave the codes, trim code and power of the clean-clone run of commit 0116a1f.
- Commit 3b5241b wrote the CDAC half as one instance a bit, and the planted CDAC fault, a patch on the 1024-line
  netlist, no longer applied, which would have failed its check in CI. ``patch --dry-run`` of every planted
  fault found it before any CI run, and commit 896453c rewrote the fault for the new netlist: the single bit-3
  instance of eight units wired to the bit-2 plate, the same slip as before.

False timeouts from the simulator's charge floor
------------------------------------------------

With the core extracted, the bare comparator timed out at +-20 to +-200 uV for the whole 3.9 us of the
epc_curve deck at tt and ss_cold, while the same inputs decide within 300 ns (tt) and 1 us (ss_cold) once the
simulator is tight enough. So the band of timed-out inputs that the offset bench measured (0.15 to 1.3 mV wide
across the tt seeds) and the timed-out trim trials were mostly numerical, and a false timeout also cost about
five times the CPU of a resolved race. The cause is in ngspice's truncation-error test (``cktterr.c`` of the
public ngspice source, which was read). The charge tolerance of each capacitive state is reltol times the larger
of its charge and ``chgtol``, and ``chgtol`` defaults to 1e-14 C. The ring nodes and the devices' own charges are a
few fC, so that floor, not the charge itself, set the allowed error, and the steps lost the picoseconds that
the input adds to each lap. This fits what the third design review saw in its own runs: the timeouts came back as soon as the
ring nodes carried load, and grounding the extracted coupling capacitors did not remove them.

``make tolerance`` records the study (``runs/tolerance/``, ``convergence.md`` and ``study.csv``, with the
raw runs in ``runs/tolerance*/``). The epc_curve deck ran on the extracted core at tt and ss_cold, at +-20, 50,
100 and 200 uV and +-1 mV, with the top plates driven (through 1 kohm and the top-plate switch) and floating (the
switch opened 50 ns before START, as in the converter), at reltol 1e-3 to 1e-6 with the default charge floor, at
charge floors of 1e-15 to 1e-17 C with reltol 1e-3, at reltol 1e-4 with floors of 1e-16 and 1e-17 C, and with a
20 ps step limit. Some of the study shared the machine with other runs, so its CPU seconds only rank the settings.
What it showed:

- At the default floor, tightening reltol alone converges slowly. Against the next tighter setting, 3e-5 moved
  decision times at tt by at most 1.8%, but at ss_cold it moved them by 28% at 20 uV and 10% at 100 uV, and even
  3e-6 against 1e-6 moved the ss_cold times at +-20 uV by 6%. A 20 ps step limit at reltol 1e-3 came within 6%
  of reltol 1e-5 at tt and within 21% at ss_cold.
- The charge floor is the knob. At reltol 1e-3, a floor of 1e-17 C gave decision times within 5% of reltol 1e-4
  with the same floor from 20 uV at tt and from 50 uV at ss_cold (9.6% at +20 uV there), and that setting in turn
  agrees with reltol 1e-6 at the default floor within 2% on every case, so both tight settings have converged.
  A floor of 1e-16 C was within 5% only from 100 uV (tt) and 200 uV (ss_cold).
- No decided comparison changed sign at any setting. At reltol 1e-3 with the default floor, 31 of the 32 runs
  below 1 mV timed out.

The loosest setting that meets the study's rule (no differing decision and under 5% of movement against the
next tighter one, on every case) is reltol 1e-4 with a floor of 1e-17 C, and a comparator run there cost about
2.5 times one at reltol 1e-3 with the same floor. Every comparator deck and both fixtures now run at reltol 1e-3
with ``chgtol`` 1e-17, which meets the rule on every case except +-20 uV at ss_cold, where decisions come about
9% early (877 against 970 ns at +20 uV). Only the ss_cold figures that rest on a race at 20 uV count as
estimates: in a 1 MHz cycle such a race at ss_cold is near the cycle's end at either setting, so the band of
timed-out inputs at ss_cold may be up to about 0.02 mV wider than measured, which is below the offset search's
0.1 mV resolution. Tightening reltol instead (3e-5) cost about as much in the comparator and 1.6 times as much in
the converter (2508 against 1590 CPU-seconds at tt, each beside other runs) while converging worse at ss_cold.
Changing reltol in the middle of a transient, to tighten it only around each race, was tried on a small deck and
has no effect in ngspice, which keeps the options that the transient started with.

A step control gated on the race was then studied in place of the floor (``make tolerance-race``, records in
``runs/tolerance_race/``, ``runs/tolerance_race_fine/`` and ``runs/tolerance_floor/``, table and verdicts in
``runs/tolerance_race/convergence.md``; commit fbee2ef, extracted core, the CDAC-half loads of 1024 kit units,
the same 40 cases, and every run made with nothing else on the machine but the study's own runs, at most eight
at a time on the 8 cores). A behavioural source on a node of its own (1 pF to ground) is a sine only while
START is high and ready is low, and zero otherwise, so ngspice keeps its steps short in the race alone and the
default charge floor holds everywhere else. Its chain of periods, 300 ps, 100 ps and 30 ps (the last only at
+-20 uV), ran at reltol 1e-3 and the default floor, beside the floor of 1e-17 at reltol 1e-3, and both against
the reference, reltol 1e-4 with the floor of 1e-17. What it showed:

- No decision changed sign or timed out at any setting.
- At tt the gate converges: at 100 ps every decision time lies within 0.5% of the reference's, and at 300 ps
  within 2.6%.
- At ss_cold it does not. The gate makes decisions late where the floor makes them early, and the error grows
  with the period: at +20 uV with the plates floating, 1275 ns at 300 ps, 1222 ns at 100 ps, 1078 ns at the
  reference and 998 ns at the floor. 300 ps moved up to 6.3% against 100 ps (ss_cold, floating, -20 uV), and
  100 ps up to 13.3% against the reference (ss_cold, floating, +20 uV), against 9.5% for the floor of 1e-17
  (ss_cold, driven, -20 uV).
- At 30 ps the error did not shrink: ss_cold with the plates driven decided -20 uV in 1064 ns and +20 uV in
  1111 ns (978 and 1032 ns at 100 ps, 909 and 976 ns at the reference), 8.1% against 100 ps and 17.1% against
  the reference, for 1261 and 1293 CPU-seconds against 199 and 224 at the floor. With the plates floating both
  ss_cold runs passed signoff's 30-minute run limit and are recorded as stopped. At tt the 30 ps runs lay within
  1.7% of the reference and cost 282 to 389 CPU-seconds, three to four times the floor. A tighter gate thus
  moves the ss_cold decisions away from the reference, not towards it, so at reltol 1e-3 the steps alone are
  not what limits those races, and a period short enough to matter costs several times the floor.
- Cost, CPU seconds summed over the 40 cases: 1836 at 300 ps, 4838 at 100 ps and 3683 at the floor of 1e-17
  (9778 at the reference). At tt the 100 ps gate cost 0.86 of the floor, but at ss_cold 1.6 to 1.7 times, since
  its steps follow the sine's fixed period while the floor's follow the ring, whose laps are slower at ss_cold.
- In the fixtures the races hold nearly all of the work. The offset bench with the 100 ps gate (scratch runs of commit b49f133, extracted core, at
  tt, seeds 1 to 3) took 96% of its time points inside the race (202,612 of 210,379 for seed 1), and 401 to 666
  CPU-seconds a run (eight simulations on the machine), within the 405 to 709 that the floor took in the
  clean-clone run of commit 834315f. So a setting that
  is cheap only outside the races gains little.

No gated period meets the rule on every case, the period that comes nearest costs more than the floor, and the
one that costs less is farther from the reference at ss_cold than the floor is. So the floor of 1e-17 stays in
every comparator deck and both fixtures, with its known miss at +-20 uV at ss_cold. Both fixtures now print
``race_points`` and ``time_points``, the time points taken inside the race (START high, ready low) and in all,
counted after the run from the saved START and ready vectors, so the circuit is not changed.

Comparator loads that did not follow the CDAC half
--------------------------------------------------

Every comparator bench, the offset fixture and the model's comparator session stood in for a CDAC half with
one MIM of about 60.6 um square, sized to the half's capacitance at the typical corner. The sign-off includes
the kit's continuous model set, whose MIM is ``ca (w + dw) (l + dw)``: the cap corners move the area capacitance
``ca`` to 2.23 (high) and 1.78 (low) against 2.00 fF/um2 and the edge offset ``dw`` on each side to 0.245 and
0.055 against 0.15 um. A 1.75 um unit moves with both, to 1.229 and 0.803 of its tt value, and the large square
almost only with ``ca``, so the square was equal to the half at tt, 0.91 of it at cap high (ss_cold) and 1.10
at cap low (ff_hot). That was the untraced difference of the trim unit between the model's CDAC run, which has
the real halves, and the offset bench: 0.684 against 0.753 mV at ss_cold and 0.601 against 0.544 mV at ff_hot,
equal at tt (clean-clone run of commit b598eed), ratios of 0.91 and 1.10. The comparator's decision time,
kickback, trim unit and offset at ss_cold and ff_hot were so measured on a load about 10% light or heavy. (An
earlier version of this note put the cause in a perimeter term and series resistors; those belong to the kit's
other MIM model, which the sign-off does not include.)

Fix: each such load is now the kit's MIM subcircuit at the unit's own size with ``m=1024``, which multiplies
its capacitor, so the load follows the corner exactly as the 1024 units do. Commit 0b6694b gave it ``mf=1024``
for the mismatch. That is the parameter of the other model; the continuous set names it ``mult`` and divides its
draw by ``sqrt(area * mult)``, and ngspice passed ``mf`` by without a word. So from 0b6694b on the loads carried
the mismatch of one unit (about 0.2% of the half, 32 times too much) in every run with mismatch: the 20 tt seeds of
the offset bench and of the model. Nominal runs have no mismatch and were not touched. The loads now have
``mult=1024``. Scratch AC runs (tt, mismatch on, seeds 1 to 12, against the nominal value) gave -0.39 to +0.28%
for the ``mf`` form, -0.005 to +0.010% for the ``mult`` form and -0.13 to +0.50% for a single unit.
The seeded offsets hardly felt the error: seeds 1 and 2 of the offset bench at tt gave offsets within 0.2 uV of
those with the old square, whose draw had the right spread (runs below).

The new loads cost no CPU. The ``epc_curve`` deck at tt and +50 uV, with the plates released 50 ns before
START, ran with the ``m=1024`` loads, with ``m=1024 mult=1024`` and with the old square, three decks side by side and
nothing else on the machine: 221,400, 221,400 and 221,201 transient iterations, 52,851, 52,851 and 52,756
accepted time points, and 165, 169 and 164 CPU-seconds, with decisions at 397.7, 397.7 and 396.3 ns. The
1.22 to 1.33 times seen earlier in the offset bench (786, 826 and 793 CPU-seconds on commit a84cb05 against 613,
677 and 598 on commit 834315f, the three runs of each commit side by side, one commit after the other) came with
the same trial sequences and offsets within 0.2 uV. Their time points were not counted, but with loads that
cost the same steps in the comparator deck the difference is most likely the machine's speed, which moved
between the two sets of runs.

Pre-trim offsets that lean negative
-----------------------------------

No limit was missed, but the 20 tt seeds of the extracted core gave pre-trim offsets averaging about -3 mV
(-2.98 mV at the default charge floor, commit f8f5bf5; -2.66 mV with the floor at 1e-17, clean-clone run of
commit bc0babb), while the nominal core sits within 0.2 mV of zero. The cause is the draw. ``make lean`` lists
the threshold draw (``delvto``) of every ring device of each seed with a parse-only ngspice run of the seed's own
offset deck and regresses the pre-trim offset on the inp-less-inm mean threshold of four groups of devices
(``runs/pretrim_lean/``). Over those 20 seeds and 20 others run on transistors with ``--seed 3``
(``runs/lean_seed3/``, commit 4f4b644, run alone), the pre-trim offset follows the five nfet pull-down limiters
at 1.01 mV per mV, the pfet switches at 0.20, the nfet switches at 0.06 and the pfet limiters at 0.03, with an
intercept of 0.00 mV and a residual of 0.17 mV rms. Seeds 1 to 20 draw the inp-side pull-down limiters 2.33 mV
below the inm side on average and lean to -2.66 mV; the seeds of ``--seed 3`` draw them 0.15 mV above and give
+0.44 mV, within one standard error of the nominal. Nothing was changed. The near-zero weight of the pfet
limiters is the limiter balance of the design review (case T3): they sit in triode behind the switch pfet and
barely steer the rising transitions.

Some seeds of the second draw share a pre-trim offset to 0.002 mV (30001 and 30014, 30019 and 30020) while their
draws differ. The bisection requests its inputs on one grid of 0.1 mV steps, so two seeds with the same trim code
and the same bracket give nearly the same figure.

Offset run that never ended
---------------------------

In the clean-clone run of commit 06284ba, tt sample 8 hit its 60-minute limit in one trial, which normally
takes under five minutes. The bench paused ngspice with ``stop when time = t``, which ngspice meets only on a
time point equal to t within three units in the last place. It sets a breakpoint at t for that, but its
breakpoint code drops a new breakpoint that lies just after an existing one (``cktsetbk.c`` of the public
ngspice source that was read). A replay of the same commands with pauses every 20 ns went through that trial
in 165 s, so the circuit was not the cause. A missed pause, after which the transient runs on with every later
decision near balance, is the likely one. The session now pauses with ``stop when time >= t`` and deletes the
stop once it is met, and a pause that is never met raises an error (``tests/test_benches.py``).

Trial inputs off after a timeout
--------------------------------

The same run missed some requested trial inputs by up to 0.12 mV (tt sample 3), which wasted trials. Every miss of
more than 0.03 mV came right after a timed-out trial. The bench read the plates and set the load bottom plates before START
fell, and the ring reset that follows a timeout kicks the plates differently from one that follows a collapse.
The bench now reads the plates and sets the input a quarter of the way into the reset pulse, whose timing it
takes from a calibration cycle. In a nominal tt run with this change (``signoff sim``, before the stop change
above), every trial landed within 0.0003 mV of its request and the search took 7 trials instead of 8.

Top-plate leakage above the supply
----------------------------------

``make crossings`` of commit e3927e2 converted the inputs 2.75 LSB from each end of full scale 16 LSB wrong
at ff, 85 C and 1.71 V (codes 18 and 1004 for 2 and 1020), on the schematic. A rerun of the first conversion
with the top plates saved showed why. The MSB trial of such an input lifts the P top plate to 1.764 V, above
the 1.71 V supply. The top-plate switch's lvt pfet has its gate at vdd, so at that corner it is no longer off.
An operating point of the switch alone gave 0.18 uA at 1.70 V, 0.42 uA at 1.75 V and 0.86 uA at 1.80 V on the
plate. Within that one cycle the plates lost 57 mV of differential (bit 8's trial saw -798 mV for an ideal
-855 mV), so every later decision was made against a shifted residue. The same inputs convert within -1 LSB at
ss, 85 C and 1.71 V, and at ff_hot, where the plate stays below the 1.89 V supply (the stopped clean-clone run
of commit 44f4a17).

Operating points of single devices at ff and 85 C (scratch decks, plate at 1.76 V for a pfet and at -0.05 V for
an nfet, the other side on vcm) showed that the lvt pfet's short channel is the leak, not the plate's excursion
alone. The pfet of W/L 1/0.35 leaked 486 nA with its gate at 1.71 V and still 106 nA with its gate at 1.8 V; one
of W/L 1/1 with its gate at 1.8 V leaked 1.5 nA. The lvt nfet of W/L 1/0.15 with its gate at 0 V and the plate
at -0.05 V leaked 0.45 nA, and one of W/L 2/0.15 2.3 nA. So the switch now has the nfet carry the current (W/L
2/0.15) and a long pfet (W/L 1/1) beside it, with the pfet's gate and well on vrefp, so that its gate sits at or
above the plate at every corner. The pair is 14.5 kohm at vcm at ss_cold, against 17.3 kohm before (operating
points at ss, -40 C, 1.71 V). With the change and the step limit of the next note, ``signoff sim`` of the
converter at ff, 85 C and 1.71 V (the crossings configuration) converted all six inputs exactly (codes 2, 199,
511, 684, 864 and 1020), and so did ff_hot, where the old switch had given 1019 for 1020. The nominal tt offset
run gave 0.537 mV and trim code 16, as before. These runs were made from the working tree before it was
committed, on the schematic. This is the first attempt, and it met the row.

Wrong bits after a long time step
---------------------------------

The same sweep converted the input at -509.25 LSB to 256 instead of 2 at ff, 85 C and 1.89 V with res and cap
high, so bit 8 was kept at 0.86 V of plate differential, and a rerun of that conversion with a 2 ns step limit
converted it right. The clean-clone run of commit 44f4a17, stopped once its ff_hot converter run had ended,
showed the same kind of miss at ff_hot itself: the input at -311.75 LSB converted to 127 instead of 199, because
bit 7 was cleared at +71 LSB of residue. The six inputs of the earlier commits, each in the middle of its code,
had all converted exactly at ff_hot, so the new inputs brought this out.

A scratch rerun of the ff_hot converter deck to 29.6 us, saving the ring, detector and sampler nodes,
showed that the simulator stepped over the race. Between the ring reset and the next START the circuit is quiet,
and ngspice's steps grew to 6.7 and 9.7 ns. The next step, 1.99 ns long, crossed START's rising edge: the point
after it already showed the ring collapsed, the hold node half drained and ready high, and the ring back in
the state of the previous decision, so comp kept that decision's 0 at +240 mV of plate differential. The
truncation-error estimate takes divided differences over the last few steps, and with 9.7 ns steps behind it a
whole ring transition inside a 2 ns step stayed within its tolerance. In every other cycle of that run the
steps before START were 0.04 to 0.2 ns, because start_gen's ramps were still moving, which is why the miss was
rare. The same deck with a 1 ns or a 2 ns step limit decided bit 7 right, with the same plate differential at
every decision to 0.05 mV, and its steps across START were at most 0.14 ns (1 ns limit) and 0.56 ns (2 ns
limit).

The converter and offset fixtures now limit the step to 1 ns (``MAX_STEP`` in ``benches/spice_run.py``),
the smaller of the two, since the 2 ns limit still let a 0.56 ns step cross START. ``signoff sim`` runs of the
working tree before it was committed, on the schematic, with the old top-plate switch: the converter at ff_hot
gave errors of 0, 0, 0, 0, 0 and -1 LSB, at ff, 85 C, 1.89 V with res and cap high 0, 0, 0, 0, 0 and -1 LSB
(before: +254 on the first input), and at tt all 0. The nominal tt offset run gave the same trip point (0.537
mV), trim code, plate gain and trials as before. The step limit costs time: the 29.6 us scratch deck took 727 s
of CPU with it against 618 s with a 2 ns limit, and the tt offset run took 568 s against 423 s in the clean-clone
run of commit bc293df (different loads, so the ratio is rough). The comparator decks keep their 10 ns limit:
their inputs of 1 mV and more race for 40 ns and more, and with a 1 ns limit their decision times moved by 0.2 to
2.0 ns at the three corners (``signoff sim`` of epc_delay), with the same signs.

Idle cycle that is not idle at ss_cold
--------------------------------------

The adc bench adds the idle cycles of 40 kS/s at the energy of one cycle measured from 0.3 us after the edge
that ends calibration. At ss_cold that cycle is not idle. When calibration ends the engine starts tracking
the first input, and with that input 2.75 LSB from full scale the N bottom plates rise to 1.795 V, above the
1.71 V supply, and kick top_n to 1.55 V. A scratch rerun of the ss_cold converter deck to 12 us with the
commit's circuit showed top_n coming back to vcm over about 1 us (9.7 mV above vcm after 1 us), because its
switch's nfet then has its source on vcm and only 0.81 V of gate drive, and because the bottom plate itself
still creeps up through its input switch (1.7 mV short after 1 us). So 2.4 pC flowed back into vcm within the
measured cycle, its energy came out negative (-1.5 pJ), and the 40 kS/s power at ss_cold reads low (4.17 uW in
the clean-clone run of commit aa99e35, 4.89 uW in that of commit bc293df,
when the old switch's short pfet returned the plate faster and 0.78 pC fell in the window). At tt and ff_hot
the same cycle moved less than 0.01 pC through vcm. The power row binds at tt only, so no row is missed. The
measured cycle should start later, once the plates have settled. Nothing has been changed yet.

Output sampler without reset
----------------------------

A batch deck of the offset fixture showed that the EPC's output sampler has no reset. In the Sparse operating point
its slave latch sat at 0.83 V and then settled low, KLU settled it low at once, and gmin 1e-11 settled it high. The
engine reads comp only after ready, so no code changed in those runs, but the latch's power-up state depends on the
solver. It cannot reach a code, because ready is START and quiet, start_gen holds START low while cmp is low, and
the engine holds cmp low in reset and until its first calibration trial. So ready first rises at the end of the
first comparison, when the flip-flop has just taken that comparison's value (read from the schematics of epc and
start_gen and the engine's source). Nothing has been changed, and comp is defined only while ready is high.

Implant that Magic did not see
------------------------------

The first full layout of the comparator drew the lvt implant of every pull-up limiter in the top cell, over the
placed stage cells, so that one loop places all fourteen boxes. A netgen comparison of a Magic extraction of
that GDS (a scratch LVS of the ring and detector rows) found 40 plain pfets and no lvt one. Magic forms its device
types cell by cell as it reads a GDS, and a stage cell held diffusion and poly but no implant, so flattening in
Magic afterwards no longer changed the device type. ``layout/epc.py`` now flattens the layout before it writes
the GDS, and the same comparison then matched with 14 lvt pfets. The planted layout fault relies on this loop:
it starts the loop one position late, and LVS must then find a plain pfet at position 0.

Detector lines that loaded one row's links
------------------------------------------

The inverter outputs of the detector rows first ran from their risers to the right only, towards the logic block.
A link of row A was then crossed by the lines of the risers to its left, and its turned twin in row B by the
lines of the risers to its right, so the twins differed. A scratch Magic extraction of the array with a stand-in
logic block (``ext2spice cthresh 0``) gave the turn link of position 4, crossed by every line, 3.78 fF of
wiring and its twin at position 9, crossed by none, 3.46 fF. Since position i and position i + 5 carry the two
racing edges at the same point of the ring, such a difference is an offset that no seed moves. Each line
now runs the whole width of the array, past the lim verticals at both ends, so that every link crosses the
five lines of its own row. The same extraction then gave the twins 3.796 and 3.775 fF (turn links), and 3.474
and 3.463, 3.358 and 3.349, 3.222 and 3.210, 3.135 and 3.123 fF. The lines now carry more wire, which slows the
detector a little and loads no ring node.

Logic rows that shared a rail
-----------------------------

The first logic block overlapped its 3.64 um rows by a rail's width, as the standard-cell rows of a kit do, and
Magic found about 1,900 errors: the tap contacts of epc_inv sit 0.32 um from its edge, so two overlapping rows
half-overlap them. The rows of the logic block and the two detector rows now abut instead, with the rail pairs
side by side.

Sweeps starved beside CI
------------------------

Both sweeps on the extracted core (commit f8f5bf5) ran beside the clean-clone CI run, and to let CI finish they
were held at the lowest priority for about two hours. signoff limits each run by wall time (60 minutes for an
offset run, 110 for a converter run), so 8 of the 20 ss_cold seeds of ``make mismatch-corners`` and 4 of the 5
converter runs of ``make crossings`` hit their limits, and several runs of the comparator curve printed no
figure. The mismatch record is committed with its lost seeds; the crossings record (in the sweep clone) is not,
and ``runs/crossings/`` and ``runs/epc_curve/`` still hold the schematic records. The fix is to run each sweep
with the machine to itself. Both sweeps ran again that way with the charge floor of 1e-17: ``make
mismatch-corners`` on commit 208e815 and ``make crossings`` on commit a3ac186, each record naming its commit and
the extracted core, and every run of both gave its figures.

Sampled charge read from an altered source
------------------------------------------

The model's CDAC run reads each half's capacitance from the charge that flows through its top switch when both
halves' bottom plates step by 10 mV with the top plates on vcm. The first version stepped the bottom plates with
``alter`` on a DC source in an interactive session, and read 85.8 fC at tt (8.58 pF; scratch sessions of the
fixture with the extracted comparator core and the other blocks' schematics, nominal devices, not kept), where the 1024 units of
7.22 fF that the kit's model gives make 7.39 pF. The top plate settled back to vcm as expected (9.6 mV of jump,
14 ns time constant), and a scratch deck of one half with a PWL step through the same top switch gave 73.9 fC.
The bottom-plate source's own integral read 980 fC, so the readings around the altered step were wrong, not the
circuit. The cause inside ngspice was not traced. The step is now part of a PWL source with 2 ns edges, the
CDAC run is a batch deck, and the same reading gives 73.8 fC. The comparator run still sets its inputs with
``alter``, but it takes each input from the top plates' own voltages, not from a current.

Comparator noise from a stage biased in triode
----------------------------------------------

The first ``.noise`` fixture of the model tied a ring stage's input to its output, the usual way to hold an
inverter at its switching point. The stage is the schematic ring cell in both fixtures, and every figure of this
note comes from scratch runs of them at tt, not kept. Tied so, the starved stage settles at 4.2 uA (tt), with 17 mV across the nfet
limiter and 8 mV across the pfet limiter, both in triode, against 35 and 69 uA in a race. The limiter gate
hardly controls the current there, so the noise referred to it came out at 14.2 uV/sqrt(Hz) at 1 kHz and
1.39 mV rms over a 75 ns race at tt, 15 to 25 times what a stage in a race gives. The fixture now holds one stage
for each edge direction with its input on a rail and its output at mid-supply, where the edge crosses the next
stage's threshold, reads the branch current through a noiseless current-controlled source, and refers that
current's noise to the limiter gate. The model takes the mean of the two spectra. At tt this gives 0.80
uV/sqrt(Hz) at 1 kHz, 18 nV/sqrt(Hz) at 100 MHz and 75 uV rms over a 75 ns race. Both figures are estimates from
``.noise``: ngspice's devices are silent in transient, and the stage's bias in a race changes along the edge.

Decision sampled by every register
----------------------------------

The engine up to commit 13fe5d0 formed keep = comp or not ready and fed it to every register that a decision
updates (trim_p, trim_n, dac, data, trim and cal_fail), all clocked at the same rising edge. ready and comp come
from the comparator at any time of the cycle, so a race that ends inside the flops' aperture can reach some of
those registers before the edge and others after it. The rtl bench shows this on the engine's gate netlist with
0.3 ns a gate: that sampling, with its results moved one cycle later so that the rest of the bench applies
(planted fault ``engine_samples_decision_in_every_register``), gave 17 failures in the order test, and 34 in
all, in the faults check of the clean-clone run of commit 9345d4d. In a run of the same patch outside CI (not
kept), 8 of the 17 had trim_p and trim_n from two decisions (trim_p 20 with trim_n 4, a trial 8 trim units off),
and 9 had cal_fail disagreeing with the trim code. A second hazard sat in the comparator: its output sampler latches comp on
ready's own rising edge, so comp settles after ready, by 0.37 and 0.43 ns at ss_cold for the two signs in a
scratch copy of the epc_delay deck on the extracted core (not kept).

One register now samples the decision at each edge while cmp is high, and the trial word, trim_p and trim_n are
decoded from it and from the word of the comparison it holds. data, done, the trim code and cal_done are
registered from the same sample one edge later, so a conversion's result comes 13 edges after start is taken
and calibration ends one cycle later than before. The ready_delay cell passes ready to the engine through four
inverters, two of them with 2 um channels, which delay ready by 4.3 ns at ss_cold and 2.9 ns at ff_hot
(scratch runs of the cell with 3 fF of load, not kept). The flow holds the input paths from ready and comp to
the sampling register within 2 ns. The offset bench now checks the engine's bit against its delayed ready and
comp where the clock crosses the bridges' threshold, which is what the engine itself read.

Engine that Icarus would not compile
------------------------------------

The first cut of the single sampling register chose the next state with ``state <= start ? SAMPLE1 : IDLE``.
Verilator and the cosimulation library took it, but Icarus stopped with "This assignment requires an explicit
cast", because a conditional with an unknown select mixes the two enum values bit by bit, so the reset test
could not run. An if and else now choose the state, and Icarus, Verilator and Yosys all read the file. No
attempt was counted, since no row was missed.

smp_top timed against the wrong edge
------------------------------------

smp_top falls at the falling clock edge, the sampling instant, from a flop on that edge. With output delays
against the rising edge only, the first flow script timed its path from the falling edge to the next rising one
and reported -492 ns of setup slack at the slow library on the routed engine. The constraints now give smp_top
the same 10 ns window after the falling edge as well, and false paths that keep each launch edge from being
checked against the other, so every path of smp_top is held to 10 ns after the edge that launched it. No
attempt was counted, since the figure came from the constraints and not from the logic.
