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

Every figure below comes from the transistor schematics, since no block is drawn yet. All of them come from the
whole `signoff run` of `.ci/run` on a clean clone of commit 53dd05b. The model, the logic bench and the flow are
not built yet, so their rows stand open in `signoff/pending`.

| figure (specification row) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| error of six DC inputs after calibration (`function_tt`, `dc_conversion`) | +-2 LSB | 0, 0, 0, 0, 0, 0 | 0, 0, 0, 0, 0, 0 | 0, 0, 0, 0, 0, 0 |
| clock cycles from reset release to cal_done (`cal_cycles`) | at most 16 | 9 | 9 | 9 |
| power from supply and references at 40 kS/s (`power`) | at most 30 uW, tt | 5.37 uW | 4.20 uW (not bound) | 5.60 uW (not bound) |
| offset after calibration, nominal devices (`offset_after_cal_corners`) | +-2 mV | 0.55 mV | 0.75 mV | 0.48 mV |
| trim code, nominal devices (`trim_in_range_corners`) | 1 to 30 | 16 | 16 | 16 |
| decision time from START to ready at +1 / -1 mV (`decision_time`) | at most 800 ns | 57.2 / 59.5 ns | 78.7 / 77.3 ns | 42.9 / 42.7 ns |
| comparison energy at 0.5 mV over 20 mV, + / - sign (`energy_ratio`, stretch 8) | at least 4 | 9.39 / 10.70 | 11.98 / 13.39 | 7.57 / 7.69, stretch missed |

The six inputs are -455, -230, -57, 0, 141 and 398 LSB (codes 56, 281, 454, 511, 652 and 909), each in the middle
of its code. Power at 40 kS/s is the mean of the calibration and conversion run with the idle cycles of 40 kS/s
added at the energy of an idle cycle measured in the same run. The run itself converts back to back, and its
own mean is 9.85 uW at tt.

The offset bench calibrates once at reset release and then bisects over the decisions of back-to-back
conversions, to 0.1 mV on both edges of the band of timed-out inputs. Its fixture is the comparator with
start_gen, the trim arrays, the top-plate switches, the control drivers and the engine, with one MIM load of a
CDAC half's area on each top plate. `offset_mv` is the input at which the engine's bit changes (a timed-out
decision keeps the bit), and `band_mv` is the width of the band above it. The 20 mismatch seeds at tt
(`offset_after_cal` and `trim_in_range`) gave:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| offset after calibration (mV) | -0.05 | -0.38 | -0.52 | 0.15 | 0.25 | -0.45 | 0.28 | 0.35 | -0.53 | 0.25 | -0.35 | 0.48 | -0.05 | -0.35 | 0.47 | 0.03 | -0.55 | 0.15 | 0.55 | -0.32 |
| band of timed-out inputs (mV) | 0.22 | 0.43 | 0.27 | 0.42 | 0.32 | 0.17 | 0.15 | 0.32 | 0.35 | 0.40 | 0.13 | 0.27 | 0.13 | 0.10 | 0.30 | 0.30 | 0.42 | 0.20 | 0.37 | 0.08 |
| trim code | 19 | 14 | 17 | 18 | 14 | 12 | 17 | 16 | 19 | 16 | 13 | 17 | 18 | 15 | 16 | 14 | 14 | 15 | 20 | 17 |
| pre-trim offset (mV) | -4.56 | 1.55 | -2.46 | -3.07 | 2.18 | 4.05 | -1.66 | -0.30 | -5.04 | -0.40 | 2.87 | -1.45 | -3.28 | 0.29 | -0.17 | 1.96 | 1.38 | 0.80 | -5.23 | -2.25 |

So the offset after calibration lies within -0.55 to +0.55 mV against the +-2 mV limit, from a pre-trim spread
of -5.2 to +4.1 mV, and the trim codes stay within 12 to 20. The bands of timed-out inputs are 0.20 mV wide at
nominal tt, 0.40 mV at ss_cold and 0.08 mV at ff_hot. The input-referred trim unit that the bench measures is
0.644 mV at tt, 0.752 mV at ss_cold and 0.544 mV at ff_hot, and the top plates take 0.962 of a bottom-plate step
at tt. The 20 seeds at ss_cold and ff_hot (`make mismatch-corners`) have not been run yet.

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

The whole `signoff run` of the clean-clone run of commit 53dd05b took 4396 s (73 minutes) on 8 cores, and the
whole of `.ci/run` 74 minutes. That is more than twice the 30 minutes that CI aims at, so the aim stands open in
`signoff/pending`. `make signoff` prints the wall time of each configuration's run. The 20 offset seeds and three
nominal offset runs take most of it, 11 to 27 minutes each with eight runs side by side. Each of them took at
least one timed-out comparison, and a timed-out comparison keeps the ring running for the rest of its cycle, 3 to 5
minutes of CPU with the machine loaded. The three converter runs take 35 to 40 minutes each.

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
