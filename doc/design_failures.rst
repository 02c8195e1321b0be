Design failures
===============

Each note gives what failed, why, and what was changed. Attempts are counted where a limit was missed.

Offset bench too slow to run
----------------------------

The first offset bench ran one ngspice batch job per bisection trial, each with its own calibration, and let
``tran`` take its default maximum step (the print step, 0.5 ns). One trial took 9 min 22 s of CPU at tt on the
schematic, so a 20-seed row with about 14 trials a seed could never finish in CI. Two causes: the maximum step
held the 18 us transient to 0.5 ns steps even while the circuit idled, and the calibration, which is most of the
ring activity, was simulated again for every trial. With a 20 ns print step the same trial took 3 min 33 s
(``Total analysis time`` 213 s). The bench now runs one interactive ngspice session a sample: it calibrates
once and then runs back-to-back conversions, pausing the transient (``stop when time``), stepping the test input
with ``alter`` and resuming, so each further trial costs one conversion.
