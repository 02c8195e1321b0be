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
transistors) showed why: every Newton iteration costs about 3.5 ms, a ring transition takes six to seven
iterations a time point, and even idle clock edges cost some 60 time points through start_gen and the drivers.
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

The whole ``signoff run`` of commit 0f30c04 would take about 130 minutes on 8 cores, against an aim of 30. Its
clean-clone run finished the three converter runs in 37 to 42 minutes each and its offset runs in 25 to 35
minutes each, and had finished 11 of the 23 offset runs after 100 minutes. Near-balanced and timed-out comparisons dominate an offset run: a timed-out trial runs the ring for
the whole 930 ns left in its cycle, about 15,000 time points. With mismatch the comparator has a band of
0.06 to 0.31 mV at tt in which it does not collapse within the cycle, and each edge of that band is bracketed to
0.1 mV. The first search started from a 2 mV bracket; starting from 1.6 mV saves one or two of those trials a
seed (same search on the bands seen in that run), and device bypass in the offset fixture saved about 15% of CPU
in a trial run. Together they should bring the check to about 90 minutes. Neither change has been timed in a
whole run yet.
