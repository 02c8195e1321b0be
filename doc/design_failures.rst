Design failures
===============

Each note gives what failed, why, and what was changed. Attempts are counted where a limit was missed. Every
figure here comes from the transistor schematics. Figures given as ``signoff sim`` or clean-clone runs are
named so; the others (run times of single trials, the sampler offset, the 32-bit output test) come from scratch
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

The whole ``signoff run`` is the CI check, and CI aims at 30 minutes on 8 cores. Three attempts have been made
on it so far, and the aim is still missed.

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
1 for XSPICE devices by itself, so the converter benches cannot loosen it. The miss stays in
``signoff/pending`` under ``ci_time``.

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
