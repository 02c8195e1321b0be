# descant-edge

descant-edge is a 10-bit, 40 kS/s differential SAR ADC IP for the SKY130 1.8 V devices, meant for an always-on
sensor channel. Its comparator is an edge-pursuit comparator (EPC): two NAND injectors launch two edges into a
ring of eight current-starved inverter cells, the input pair speeds one edge and slows the other, and the ring
collapses when one edge catches the other. Small inputs take many laps and large ones collapse at once, so the
comparison energy follows the input. The EPC offset comes from delay-cell mismatch, and the converter cancels it
at every reset release with a 5-bit trim-capacitor array on the CDAC top plates, searched by the same SAR engine
that runs the conversions.

```
 vinp ─► bottom-plate switches ×11 ─► CDAC P (512 … 1, dummy) ─┬── top_p ─────────┐
 vrefp, vrefn ─┘                       trim array P (16 … 1) ───┤                  │  ┌─────────────────────────┐
                                       top-plate switch, vcm ───┘                  ├─►│ EPC                     │
 vinm ─► bottom-plate switches ×11 ─► CDAC N ─┬──────────────────────── top_n ─────┘  │ 2 NAND injectors        │─► ready
                                       trim array N, top-plate switch              │  │ 8 starved cells         │─► comp
                                                                                      │ collapse detector       │
 clk, rst_n, start ─► SAR engine (SystemVerilog, d_cosim) ─► drivers ─► switches      │ output sampler          │
                      ◄──────────── ready, comp           cmp ─► start_gen ─► START ─►└─────────────────────────┘
```

## Results

Every figure below comes from the transistor schematics, since no block is drawn yet. The converter rows come
from the whole `signoff run` of `.ci/run` on a clean clone of commit 0f30c04. The comparator rows come from
`signoff sim signoff/descant.toml epc_delay` (and `epc_energy`) at each corner on commit 6400a9b, whose EPC is
the same. The model, the logic bench and the flow are not built yet, so their rows stand open in
`signoff/pending`.

| figure (specification row) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| error of six DC inputs after calibration (`function_tt`, `dc_conversion`) | +-2 LSB | 0, 0, 0, 0, 0, 0 | 0, 0, 0, 0, 0, 0 | 0, 0, 0, 0, 0, 0 |
| clock cycles from reset release to cal_done (`cal_cycles`) | at most 16 | 9 | 9 | 9 |
| power from supply and references at 40 kS/s (`power`) | at most 30 uW, tt | 5.44 uW | 4.14 uW (not bound) | 5.62 uW (not bound) |
| calibration trim code, nominal devices | 1 to 30 | 16 | 16 | 16 |
| decision time from START to ready at +1 / -1 mV (`decision_time`) | at most 800 ns | 57.2 / 59.5 ns | 77.3 / 78.7 ns | 42.7 / 42.9 ns |
| comparison energy at 0.5 mV over 20 mV, + / - sign (`energy_ratio`, stretch 8) | at least 4 | 9.39 / 10.70 | 11.98 / 13.40 | 7.57 / 7.69, stretch missed |

The six inputs are -455, -230, -57, 0, 141 and 398 LSB (codes 56, 281, 454, 511, 652 and 909), each in the middle
of its code. Power at 40 kS/s is the mean of the calibration and conversion run with the idle cycles of 40 kS/s
added at the energy of an idle cycle measured in the same run; the run itself converts back to back, and its own
mean is 9.78 uW at tt.

The offset after calibration comes from the offset bench: one calibration at reset release, then a bisection over
the decisions of back-to-back conversions, to 0.1 mV on both edges of the band of timed-out inputs.
`offset_mv` is the input at which the engine's bit changes (a timed-out decision keeps the bit), and `band_mv`
is the width of the band above it. The seeds at tt that had finished in the clean-clone run of commit 0f30c04
when this page was written (11 of 20) gave:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 9 | 11 | 12 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| offset after calibration (mV, limit +-2) | 0.47 | 0.52 | -0.67 | 0.57 | -0.10 | 0.16 | -0.55 | -0.58 | -0.23 | 0.34 | -0.21 |
| band of timed-out inputs (mV) | 0.31 | 0.11 | 0.22 | 0.14 | 0.06 | 0.17 | 0.24 | 0.28 | 0.10 | 0.26 | 0.12 |
| trim code (limit 1 to 30) | 19 | 22 | 19 | 21 | 16 | 15 | 17 | 16 | 18 | 15 | 15 |
| pre-trim offset (mV) | -4.04 | -7.84 | -5.18 | -6.51 | -0.75 | 0.80 | -2.48 | -1.22 | -3.45 | 0.99 | 0.44 |

At ff_hot on nominal devices, `signoff sim signoff/descant.toml offset --corner ff_hot --samples 0` on commit
6400a9b gave 0.57 mV after calibration with trim code 16, no timed-out band and a trim unit of 0.600 mV.

At tt the input-referred trim unit measured by the bench is 0.644 mV, and the top plates take 0.963 of a bottom-plate
step. The other seeds and the nominal tt and ss_cold corners had not finished when this page was written, so their
figures are not given here.

## Using it

`make` builds the engine's cosimulation library and runs the whole converter at typical (tt, 1.8 V, 27 C) with
its default inputs: a calibration at reset release, then six DC conversions at 40 kS/s. It prints the results
table of that run.

`make test` runs the unit tests of the measurement code and then `signoff run` on every configuration in
`signoff/`. This is the command that CI runs (`.ci/run`).

The project needs these tools on the machine: `signoff` (the sign-off command, which runs every bench at every
corner and holds each figure to the specification), ngspice 45 with its XSPICE code models and `vlnggen`,
Verilator, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
a row each with its reason.

### Test time

The whole `signoff run` of the CI check is slow. The clean-clone run of commit 0f30c04 had run for 100 minutes on
8 cores, with the three converter runs and 11 of the 23 offset runs done, when this page was written, so that
commit's whole check would take about 130 minutes. The offset search was then started from a narrower bracket
and given device bypass, which together should bring the check to about 90 minutes. That is still far over the
30 minutes that CI aims at. `make signoff` prints the wall time of each configuration's run. The long runs are the whole converter (about 37 minutes a corner of CPU for
one calibration and six conversions) and the 23 offset runs (20 seeds and three corners, about 25 minutes each).
ngspice spends about 3.5 ms on each Newton iteration of the 350-transistor offset fixture and six to seven
iterations on each time point of a ring transition, so the cost follows the number of comparisons near balance.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `descant_adc.spice` |
| `rtl/` | the SAR engine and its d_cosim wrapper |
| `benches/` | ngspice benches and the scripts that step them and compute their figures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, and planted faults under `tests/faults/` |
| `doc/` | the design review table and the design-failure notes |
| `scripts/` | generators of committed files |
