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

The comparator core is drawn, and every bench now simulates its Magic extraction (capacitance only) beside the
schematics of the other blocks. The first table gives each figure as schematic; extracted. The extracted
figures come from the whole `signoff run` of `.ci/run` on a clean clone of commit 9345d4d, run with nothing else
on the machine, where every comparator deck and both fixtures lower the simulator's charge floor to 1e-17 C
(section "Simulator tolerance"), every bench that stands in for a CDAC half loads it with 1024 kit units, and
the adc bench simulates calibration once and forks one run a conversion (sections "Loads of 1024 units",
"Calibration simulated once" and "Using it"). That commit's engine samples each decision in one register and
takes ready through the ready delay cell (section "Logic"). The schematic ones come from the clean-clone run of commit aa99e35, at the
default tolerance, whose fixtures limited every step to 1 ns, read the idle cycle one cycle earlier and started
the offset search two cycles later. The model's figures are in section "Model", and the logic's in section "Logic". What the loads moved against the earlier
clean-clone run of commit bc0babb is in section "Loads of 1024 units", and what the forked conversions moved in
section "Calibration simulated once".

| figure (specification row) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| error of six DC inputs after calibration (`function_tt`, `dc_conversion`) | +-2 LSB | all 0; all 0 | 0, 0, -1, 0, 0, 0; 0, 0, 0, -1, 0, 0 | all 0; all 0 |
| clock cycles from reset release to cal_done (`cal_cycles`) | at most 16 | 9; 10 | 9; 10 | 9; 10 |
| power from supply and references at 40 kS/s (`power`) | at most 30 uW, tt | 5.50; 6.05 uW | 4.17 (reads low); 7.09 uW (not bound) | 5.61; 7.10 uW (not bound) |
| offset after calibration, nominal devices (`offset_after_cal_corners`) | +-2 mV | 0.54; -0.63 mV | 0.73; 0.83 mV | 0.54; -0.54 mV |
| trim code, nominal devices (`trim_in_range_corners`) | 1 to 30 | 16; 15 | 16; 16 | 16; 15 |
| pre-trim offset, nominal devices (`pretrim_offset`, the project's own) | +-3 mV | -0.11; +0.01 mV | -0.02; +0.14 mV | -0.01; +0.07 mV |
| decision time from START to ready at +1 / -1 mV (`decision_time`) | at most 800 ns | 57.2 / 59.5; 74.7 / 71.6 ns | 78.7 / 77.3; 97.3 / 97.2 ns | 42.9 / 42.7; 54.5 / 51.6 ns |
| comparison energy at 0.5 mV over 20 mV, + / - sign (`energy_ratio`, stretch 8) | at least 4 | 9.39 / 10.70; 10.43 / 9.78 | 11.98 / 13.39; 12.78 / 12.79 | 7.57 / 7.69; 7.90 / 7.19, stretch missed |
| MSB bottom plate settled to a quarter LSB, from vrefp / vrefn (`sample_settling`, the project's own) | at most 1500 ns | 67.8 / 31.8 ns | 381.8 / 210.0 ns | 30.3 / 21.5 ns |
| model SNDR, 19 kHz full-scale sine, nominal devices (`model_sndr_corners`, stretch 59) | at least 56 dB | 61.948 dB | 61.849 dB | 61.948 dB |
| model code less transistor code on the six DC inputs (`model_agreement`) | +-1 LSB | all 0 | all 0 | all 0 |
| comparator input noise, race of a 1 mV decision (estimate from `.noise` of the schematic ring cell, not bound) | | 78 uV rms | 61 uV rms | 100 uV rms |

`sample_settling` has no extracted block in its bench, so it has one figure a corner. The model's rows come from
the model with its parameters from block runs on the extracted core and the other blocks' schematics, so they
too have one figure a corner (section "Model"). The adc bench's fourth
input lies 0.02 LSB above the transition from code 684 to 685, so either code is right there: it converts to 685
at tt and ff_hot and to 684 at ss_cold. `signoff/epc.toml` holds the extracted core alone to three rows on the
epc_delay bench at the same corners: the decision time above, no decision of the wrong sign at +1 and -1 mV
(none at any corner), and the difference of the two decision times over the shorter within 20% (4.4% at tt,
0.1% at ss_cold, 5.5% at ff_hot).

What moved with the drawing and with the charge floor, and why:

- The ring is slower, by 20 to 30% at +-1 mV. Each ring node now carries 3.1 to 3.8 fF of extracted wiring (its
  link, the stubs in the two cells and the tap), where the schematic had 1.5 fF of estimate on out.
- The comparison energy about doubled (38.2 against 19.2 pJ at +0.5 mV and tt, 3.7 against 2.0 pJ at +20 mV).
  The largest new load is the detector's: the ten inverter outputs n0 to n9 carry 9.0 to 11.8 fF of wiring each
  (106 fF in all, against 34 fF on the ten ring nodes, from `build/extracted/epc.spice`), because each runs the
  whole width of the array and on to the logic block, and every one of them switches at each edge that passes
  its node. No run has split the energy by net. The energy ratio stays at 7.2 to 7.9 at ff_hot, where the stretch
  of 8 is still missed.
- The power at tt is 6.05 uW on the extracted core (clean-clone run of commit 9345d4d). It was 5.98 uW before
  the ready delay cell and the engine's change (commit 896453c) and 6.00 uW with back-to-back conversions (commit
  0116a1f). At ss_cold and ff_hot it rose from 6.81 and 6.94 to 7.09 and 7.10 uW with the same codes. No run has
  split that rise by block. The likeliest share is the ready delay cell, whose 2 um stages hand a slow edge to a
  short-channel output stage at every rise and fall of ready. At the default charge floor the extracted converter read 8.33 uW (clean-clone run
  of commit f8f5bf5), mostly because near-balance trim trials timed out falsely and kept the ring racing for the rest of
  their cycle. With the floor at 1e-17 no trial of the nominal runs timed out, and the power rests on resolved
  races, the long one on the fourth input included. At ss_cold the power went from 6.77 uW (commit bc0babb) to
  7.33 uW (commit 0116a1f), which held one decision that raced for 903 ns, and to 6.81 uW once every conversion
  follows the idle cycle (section "Calibration simulated once"); no run has split that difference by decision,
  and the row binds the power at tt only.
- At ss_cold the power reading is no longer low. The adc bench reads its idle cycle once the top plates are back
  on vcm (the design-failure note on the idle cycle).
- The nominal pre-trim offsets stay within 0.2 mV of zero, since row B is row A turned about the centre of the
  array. Calibration ends on code 15 or 16, and the offset after calibration is the pre-trim offset moved by
  that code, within about one trim unit of zero. At ss_cold it took code 16, which leaves +0.83 mV where code 15
  would have left about -0.54 mV; the +-2 mV row still holds.

The offset bench calibrates once at reset release and then bisects over the decisions of back-to-back
conversions. Its fixture is the comparator with start_gen, the trim arrays, the top-plate switches, the control
drivers and the engine, with one MIM load of a CDAC half's area on each top plate. `offset_mv` is the input at
which the engine's bit changes (a timed-out decision keeps the bit), bracketed to 0.1 mV. A timed-out trial
costs a whole cycle of ring activity, so the search bisects only that edge. `band_mv` is the width of the band
of timed-out inputs above it, with its upper edge taken from the trials that the search made anyway, and
`band_resolution_mv` is the width of that bracket. The 20 mismatch seeds at tt (`offset_after_cal` and
`trim_in_range`) on the extracted core, from the same clean-clone run, gave:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| offset after calibration (mV) | 0.05 | -0.24 | 0.05 | -0.05 | -0.54 | -0.05 | -0.15 | 0.15 | 0.63 | 0.15 | 0.63 | 0.34 | 0.44 | -0.05 | -0.54 | 0.05 | -0.15 | 0.15 | 0.63 | -0.34 |
| trim code | 19 | 18 | 22 | 16 | 12 | 21 | 16 | 18 | 18 | 19 | 19 | 20 | 18 | 15 | 15 | 17 | 17 | 16 | 19 | 17 |
| pre-trim offset (mV) | -4.47 | -3.47 | -8.34 | -0.69 | 3.98 | -7.13 | -0.79 | -3.08 | -2.59 | -4.37 | -3.88 | -5.46 | -2.79 | 0.60 | 0.11 | -1.89 | -2.08 | -0.50 | -3.87 | -2.28 |

So the offset after calibration lies within -0.54 to +0.63 mV against the +-2 mV limit, and the trim codes stay
within 12 to 22. Every run took six trials, none timed out, and `band_mv` is 0 for every seed, where the run of
commit f8f5bf5 at the default charge floor had measured bands of 0.15 to 1.32 mV (the design-failure note on the
charge floor). The pre-trim offsets spread from -8.34 to +3.98 mV. Against the clean-clone run of commit 896453c,
seeds 1, 6 and 10 moved by 0.1 mV, one step of the search, because a trial within 0.1 mV of their trip point
decided the other way, and every trim code stayed. On the schematic (run of commit aa99e35) the
same seeds gave -0.54 to +0.54 mV after calibration, trim codes 12 to 20 and pre-trim offsets of -5.25 to +4.07
mV; a seed draws other values for the extracted netlist, whose devices are named and ordered otherwise, so seed
by seed the two runs do not compare.

The pre-trim offsets of these seeds lean negative (mean -2.66 mV, against +0.01 mV for the nominal core), and
the lean is the draw's. `make lean` ran the offset bench on 20 other seeds (`--seed 3`, `runs/lean_seed3/`,
commit 4f4b644, extracted core, alone on the machine), and listed the threshold draw of every ring device of
every seed with a parse-only ngspice run of that seed's own offset deck (`runs/pretrim_lean/`, `draws.csv` and
`regression.md`, over the seeds above and those 20):

| draw | mean pre-trim offset | mean threshold of the inp-side nfet limiters less the inm side |
|---|---|---|
| seeds 1 to 20 (clean-clone run of commit bc0babb) | -2.66 mV | -2.33 mV |
| seeds of `--seed 3` | +0.44 mV | +0.15 mV |

Regressed over the 40 seeds, the pre-trim offset follows the nfet pull-down limiters' inp-less-inm threshold
difference at 1.01 mV per mV, the pfet switches' at 0.20, the nfet switches' at 0.06 and the pfet limiters' at
0.03, with an intercept of 0.00 mV and a residual of 0.17 mV rms. So seeds 1 to 20 happen to draw the inp-side
pull-down limiters low, and the circuit and the bench add nothing; the other draw's mean lies within one
standard error (0.70 mV, from a spread of 3.1 mV over 20 seeds) of the nominal. The trim absorbs both, and no row is missed. The
input-referred trim unit is 0.645 mV at tt, 0.753 mV at ss_cold and 0.544 mV at ff_hot, and the top plates take
0.960 of a bottom-plate step at tt. The second draw gave offsets after calibration of -0.63 to +0.63 mV and trim
codes 11 to 19.

### Loads of 1024 units

Every bench that stands in for a CDAC half (the comparator decks, the offset fixture and the model's comparator
session) now loads each top plate with the kit's MIM at the unit's size, `w=1.75 l=1.75 m=1024 mult=1024`, in
place of one 60.6 um square. `m` repeats the unit's capacitor, so the load follows every cap corner as the
half's 1024 units do, and `mult` gives the mismatch of 1024 units (design-failure note "Comparator loads that did
not follow the CDAC half"). The square had been 0.91 of the half at ss_cold and 1.10 at ff_hot. Commit 0b6694b
first made the change but wrote `mf=1024`, which the kit's model set that the sign-off includes does not read, so
until commit 0116a1f the loads had the mismatch of one unit in the runs with mismatch (the tt seeds of the offset
and model benches). Commit 0116a1f also runs the adc bench as two runs side by side (section "Using it"). Its
clean-clone run, with an empty HOME and nothing else on the machine, was green and gave, on the extracted core:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset after calibration, nominal devices | -0.63 mV (code 15) | +0.83 mV (code 16) | -0.54 mV (code 15) |
| pre-trim offset, nominal devices | +0.01 mV | +0.14 mV | +0.07 mV |
| trim unit at the input, offset bench (extracted core) / model's CDAC run (schematic CDAC, comparator in reset) | 0.6447 / 0.6440 mV | 0.6852 / 0.6844 mV | 0.6013 / 0.6005 mV |
| top plates' share of a bottom-plate step (offset bench) | 0.960 | 0.966 | 0.953 |
| decision time at +1 / -1 mV | 74.7 / 71.6 ns | 97.3 / 97.2 ns | 54.5 / 51.6 ns |
| energy ratio, + / - sign | 10.43 / 9.78 | 12.78 / 12.79 | 7.90 / 7.19, stretch missed |
| model SNDR, nominal devices (model, parameters from block runs on the extracted core) | 61.948 dB | 61.849 dB | 61.948 dB |
| converter: errors on the six inputs | all 0 | 0, 0, -1, -1, 0, 0 | 0, 0, 0, 0, 0, +1 |
| converter: codes | 2 199 511 685 864 1020 | 2 199 510 684 864 1020 | 2 199 511 685 864 1021 |
| converter: cycles to cal_done, trim code, power at 40 kS/s | 9, 15, 6.00 uW | 9, 16, 7.33 uW | 9, 15, 7.01 uW |
| converter: longest race from START to ready, per input | 59, 123, 63, 93, 64, 104 ns | 272, 69, 175, 122, 903, 72 ns | 43, 77, 44, 64, 49, 92 ns |
| converter: timed-out decisions, per input (of 10 each) | 0, 0, 0, 0, 0, 0 | 0, 0, 0, 0, 0, 0 | 0, 0, 0, 0, 0, 0 |
| model code less converter code, model trim code | all 0, 15 | 0, 0, +1, 0, 0, 0, 16 | 0, 0, 0, 0, 0, -1, 15 |

The two trim units agree within 0.2% at every corner, where they differed by about 10% at ss_cold and ff_hot
with the square. The offset after calibration moved with the unit at the outer corners (+0.93 to +0.83 mV at
ss_cold, -0.44 to -0.54 mV at ff_hot), and the decision times at +-1 mV moved by less than 0.3%. At ss_cold the
nominal part still ends on code 16: its pre-trim offset (+0.14 mV) lies near the midpoint between codes 15 and 16,
since one code moves trim_p and trim_n in opposite directions, two trim units, and a calibrated part sits within
about one trim unit of zero. These rows have no mismatch, and equal those of commit 0b6694b.

In the converter, the offset of +0.83 mV at ss_cold nearly cancels the quarter LSB (0.88 mV) by which five of the
inputs sit from the middle of their codes, so some decisions there race near balance: the fifth input's fifth
decision took 903 ns and still ended before its cycle did, and the first input's ninth took 272 ns. The
third and fourth inputs convert one code low at ss_cold, 510 on -0.25 LSB and 684 on the transition input, both
within the row's 2 LSB; the model gives 511 and 684. At ff_hot the sixth input converted to 1021, one code
high, where the single run of commit 0b6694b gave 1020 and the model gives 1020; the second of the two runs
converts it after other history, and its races differ (design-failure note on CI time). At tt every code and the
power (6.00 against 5.99 uW) equal the single run's.

The 20 tt seeds gave offsets after calibration of -0.54 to +0.63 mV, trim codes 12 to 22 and pre-trim offsets of
-8.33 to +3.98 mV (mean -2.66, sigma 2.78 mV). Seed 9, whose pre-trim offset (-2.59 mV) lies near a code
midpoint, ends on code 18 at +0.63 mV, as it did before commit 0b6694b. The model's pre-trim offsets lie within
-0.22 to +0.35 mV of the offset bench's seed by seed (mean +0.02, sigma 0.15 mV), and the two find the same trim
code on 19 of the 20 seeds; on seed 9 the model finds 17. The model's SNDR over the seeds is 61.81 to 61.95 dB.
The fixtures' time points lie 91 to 93% inside the races (START high, ready low) in the offset runs and 73 to
82% in the converter runs (both runs of each counted).

### Calibration simulated once

From commit 3b5241b the adc bench simulates calibration once and forks one run a conversion from the paused
transient, and each conversion follows the idle cycle instead of another conversion (section "Using it"). The
CDAC half also became one kit MIM instance a bit with `m` and `mult` (`m=512 mult=512` for the MSB), which has
the capacitance and mismatch of its separate units and costs less a time point. The clean-clone run of commit
896453c, with an empty HOME and nothing else on the machine, was green and gave, on the extracted core:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| converter: errors on the six inputs | all 0 | 0, 0, 0, -1, 0, 0 | all 0 |
| converter: codes | 2 199 511 685 864 1020 | 2 199 511 684 864 1020 | 2 199 511 685 864 1020 |
| converter: cycles to cal_done, trim code, power at 40 kS/s | 9, 15, 5.98 uW | 9, 16, 6.81 uW | 9, 15, 6.94 uW |
| converter: longest race from START to ready, per input | 59, 128, 57, 92, 56, 100 ns | 283, 70, 305, 117, 326, 67 ns | 44, 73, 49, 69, 42, 56 ns |
| converter: timed-out decisions, per input (of 10 each) | 0, 0, 0, 0, 0, 0 | 0, 0, 0, 0, 0, 0 | 0, 0, 0, 0, 0, 0 |
| model code less converter code, model trim code | all 0, 15 | all 0, 16 | all 0, 15 |
| model SNDR, nominal devices | 61.948 dB | 61.849 dB | 61.948 dB |

The codes at tt equal those of the back-to-back conversions. At ss_cold the third input now converts to 511 and
the 903 ns race of the fifth input is gone (326 ns), since each conversion starts from the plates of the idle
cycle and not from the kickback that earlier conversions left; at ff_hot the sixth input converts to 1020, as the
model has it. The model now agrees with the transistors on every input at every corner. The offset bench does
not hold a CDAC half, and its figures equal those of commit 0116a1f above. The model's 20 seeds draw the new
CDAC instances differently, and its SNDR over them is 61.85 to 61.95 dB; its trim codes and pre-trim offsets
did not move, and agree with the offset bench's as before (19 of 20 codes, seed 9 17 against 18).

### Mismatch at the extreme corners

`make mismatch-corners` ran the 20 seeds of the offset bench at ss_cold and ff_hot on commit 208e815, with the
extracted core and the charge floor of 1e-17, alone on the machine (`runs/mismatch_corners/`, where `runs.txt`
has every seed's figures and `source.txt` the commit and core). Every seed met both rows.

| corner | offset after calibration | worst seed | pre-trim spread (mean) | trim codes | nominal devices |
|---|---|---|---|---|---|
| ss_cold | -0.54 to +0.63 mV | seed 11, +0.63 mV | -7.12 to +2.31 mV (-2.36) | 14 to 20 | +0.93 mV, code 16 |
| ff_hot | -0.44 to +0.54 mV | seed 6, +0.54 mV | -8.60 to +4.46 mV (-2.75) | 11 to 23 | -0.44 mV, code 15 |

Only two ss_cold seeds had any band of timed-out inputs (at most 0.15 mV) and no ff_hot seed had one, where the
run of commit f8f5bf5 at the default tolerance had timed out on most seeds. The pre-trim offsets lean negative
as at tt, for the reason given under the offset bench. An offset run took 644 to 905 CPU-seconds at ss_cold and
444 to 578 at ff_hot, eight at a time on the 8 cores. The earlier run of commit f8f5bf5 (default tolerance,
beside CI) lost 8 ss_cold seeds to the run limit, and the schematic run of commit e3927e2 gave -0.63 to +0.83 mV
at ss_cold and -0.44 to +0.83 mV at ff_hot.

### Crossings

`make crossings` ran each block's shortest bench on commit a3ac186, with the extracted core and the charge floor
of 1e-17, alone on the machine, at the corners where the specification's ranges cross (`runs/crossings/`, with
each run's figures in `runs.txt`). The first three keep the res and cap corner of the locked corner they leave,
and the last two set passives against transistors. Every row holds at every crossing except the energy ratio's
stretch of 8, which ff_hot_low (on its - sign) and ff_rc_high_hot miss as ff_hot does.

| figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low_cold | ff_rc_high_hot |
|---|---|---|---|---|---|
| devices, temperature, supply, res and cap | ss, 85 C, 1.71 V, high | ff, 85 C, 1.71 V, low | ff, -40 C, 1.89 V, low | ss, -40 C, 1.71 V, low | ff, 85 C, 1.89 V, high |
| decision time at +1 / -1 mV | 84.5 / 84.6 ns | 66.8 / 64.4 ns | 64.4 / 60.0 ns | 96.9 / 96.8 ns | 54.7 / 51.8 ns |
| energy ratio, + / - sign | 8.71 / 8.76 | 8.08 / 7.60 | 12.71 / 11.13 | 12.73 / 12.76 | 7.87 / 7.17 |
| offset after calibration, nominal devices | +0.83 mV, code 16 | -0.54 mV, code 15 | -0.44 mV, code 15 | +0.54 mV, code 16 | -0.73 mV, code 15 |
| pre-trim offset, nominal devices | +0.08 mV | +0.01 mV | +0.11 mV | -0.01 mV | +0.02 mV |
| errors of the six DC inputs (LSB) | 0, 0, 0, 0, 0, 0 | 0, 0, 0, 0, 0, 0 | 0, 0, 0, 0, 0, 0 | 0, 0, 0, -1, 0, 0 | 0, 0, 0, 0, 0, 0 |
| power at 40 kS/s | 6.30 uW | 6.59 uW | 5.85 uW | 5.81 uW | 7.63 uW |

The fourth input, 0.02 LSB above the transition from code 684 to 685, converts to 684 at ss_rc_low_cold and to
685 elsewhere; either is right. Every offset run took six trials with no timed-out trial (`band_mv` 0), and the
calibration ended in 9 cycles on trim code 15 or 16 at every crossing. A converter run took 2884 to 4030
CPU-seconds and an offset run 448 to 738, with at most eight runs at a time on the 8 cores (the five
converter runs beside three of the comparator curve). The schematic run
of commit fc685c3, at the default tolerance, had met the same rows, with powers of 3.62 to 9.99 uW and
offsets after calibration of +0.05 to +0.83 mV; the earlier failures at two crossings are in the design-failure
notes on top-plate leakage and long time steps.

### Comparator resolution within a cycle

`make crossings` also runs the comparator alone (bench `epc_curve`, the epc_delay fixture with start_gen on a 4
us period) at one input a run, from 20 uV to 20 mV of both signs, at tt, ss_cold and ff_hot, with the top plates
driven through their switches and again released 50 ns before START as in the converter. The table is
`runs/epc_curve/curve.csv` (commit a3ac186, extracted core, charge floor 1e-17), and a run that never raised
ready before the next reset would be marked timed out. None was. Times are + / - input with the plates driven; a
sign in brackets is a decision against the input's sign.

| input | tt | ss_cold | ff_hot |
|---|---|---|---|
| +-20 mV | 12.1 / 12.1 ns, 3.6 pJ | 14.4 / 14.4 ns, 2.5 pJ | 10.5 / 10.4 ns, 4.8 pJ |
| +-1 mV | 75 / 72 ns | 97 / 96 ns | 54 / 52 ns |
| +-0.5 mV | 108 / 100 ns, 38.1 / 35.4 pJ | 149 / 147 ns, 32.2 / 31.8 pJ | 74 / 67 ns, 37.9 / 34.3 pJ |
| +-0.2 mV | 167 / 144 ns | 259 / 254 ns | 107 / 88 ns |
| +-0.1 mV | 232 / 177 ns | 384 / 374 ns | 147 / 102 ns |
| +-50 uV | 351 / 208 ns | 560 / 535 ns | 183 (-) / 113 ns |
| +-20 uV | 326 (-) / 236 ns | 877 / 821 ns | 143 (-) / 123 ns |

The core's own offset is a few tens of uV: at tt it decides +20 uV as negative and +50 uV as positive, and at
ff_hot it trips between +50 and +100 uV, which the trim absorbs. With the plates floating every time lies within
15% of the driven one (ss_cold +20 uV: 1001 against 877 ns). A 1 MHz cycle leaves the race the time from START
to the next edge, 877 ns at ss_cold in the converter run of commit 27d5e29 (the datasheet's section "Comparator
resolution within a cycle"), and the ready delay takes 4.3 ns of it. So with its plates released as in the
converter, the extracted comparator resolves 20 uV within a cycle at tt and ff_hot and 50 uV at ss_cold, where
+20 uV took 1001 ns. The energy ratio of 0.5 to 20 mV is 10.6 / 9.9 at tt,
12.7 / 12.8 at ss_cold and 7.9 / 7.2 at ff_hot from these runs, where the stretch of 8 is still missed.

### Simulator tolerance

Every comparator deck and both transient fixtures run at ngspice's default reltol (1e-3) with the charge floor
of the truncation-error test, `chgtol`, lowered from its default 1e-14 C to 1e-17 C. At the default floor the
extracted comparator timed out at +-20 to +-200 uV for the whole 3.9 us of the epc_curve deck, while tighter
settings decide the same inputs within 400 ns at tt and about 1 us at ss_cold. `make tolerance` records the
study (`runs/tolerance/convergence.md`, with each setting's decision times and its verdict against the next
tighter one; commits 8f33a57, d46dc41 and fe48645, extracted core, epc_curve at tt and ss_cold, plates driven
and floating, +-20, 50, 100 and 200 uV and +-1 mV). In brief:

| setting | against | largest move of a decision time | within 5% from, tt / ss_cold |
|---|---|---|---|
| reltol 1e-3, floor 1e-14 (the default) | reltol 3e-4 | 31 of 32 runs below 1 mV timed out | no input |
| reltol 3e-5, floor 1e-14 | reltol 1e-5 | 27.7% (ss_cold, floating, +20 uV) | 20 uV / 1 mV |
| reltol 1e-3, floor 1e-16 | floor 1e-17 | 17.6% (ss_cold, driven, -20 uV) | 100 / 200 uV |
| reltol 1e-3, floor 1e-17 (chosen) | reltol 1e-4, floor 1e-17 | 9.6% (ss_cold, driven, +20 uV) | 20 / 50 uV |
| reltol 1e-4, floor 1e-17 | reltol 1e-6, floor 1e-14 | 2.0% (ss_cold, driven, +20 uV) | 20 / 20 uV |

No decided comparison changed sign at any setting. The chosen setting misses the study's rule only at +-20 uV
at ss_cold, where it decides about 9% early (877 against 970 ns at +20 uV, plates driven). The setting that
meets the rule everywhere, reltol 1e-4 with the same floor, cost about 2.5 times as much per comparator run.
The design-failure note on the charge floor gives the cause and the whole study.

`make tolerance-race` then tried a step control gated on the race in place of the floor: a sine on a node of
its own while START is high and ready is low, at the default floor (`runs/tolerance_race/convergence.md`,
commit fbee2ef, extracted core with the CDAC-half loads of 1024 kit units, the same cases, nothing else on the
machine but the study's runs). Against the reference, reltol 1e-4 with the floor of 1e-17:

| setting | largest move against the next tighter | CPU seconds, 40 cases |
|---|---|---|
| gate, 300 ps period | 6.3% against 100 ps (ss_cold, floating, -20 uV) | 1836 |
| gate, 100 ps period | 13.3% against the reference (ss_cold, floating, +20 uV) | 4838 |
| gate, 30 ps period, +-20 uV only | 8.1% against 100 ps and 17.1% against the reference (ss_cold, driven, -20 uV); both floating ss_cold runs passed the 30-minute run limit | 1261 to 1293 a run at ss_cold, driven (the floor: 199 to 224) |
| reltol 1e-3, floor 1e-17 (kept) | 9.5% against the reference (ss_cold, driven, -20 uV) | 3683 |
| reltol 1e-4, floor 1e-17 (reference) | | 9778 |

At tt the 100 ps gate lies within 0.5% of the reference everywhere, but at ss_cold the gate makes decisions late,
by more than the floor makes them early, and a shorter period moves them further from the reference at several
times the floor's cost. No gated setting meets the rule, so the floor stays.

## Model

`model/descant_model.py` is the converter in equations, in numpy. Each top plate holds its sampled charge, so a
conversion's trial code moves it by

    top_p - vcm = sum_i w_i^P (V_i - vinp) + vrefp sum_j t_j^P trim_p,j
    top_n - vcm = sum_i w_i^N (vrefp - V_i - vinm) + vrefp sum_j t_j^N trim_n,j

where w_i is the top plate's share of a step on the bottom plate of bit i (the dummy included, always on vrefn),
V_i is vrefp for a one and vrefn for a zero, and t_j is the share of trim bit j. Each plate also carries the
kT/C of its own capacitance, drawn when the top switch opens. The comparator keeps the bit when top_n - top_p
lies above its offset, or when the input lies inside its band of timed-out inputs, and its noise is added to
the input first. The engine is modelled as the RTL runs it: the trim search tries trim_p = t and trim_n = 32 - t
with both halves holding the first trial, conversions apply trim_p = code and trim_n = 31 - code, and a timeout
keeps the bit.

Every parameter comes from block runs that `model/blocks.py` makes through signoff's header and netlist at the
corner and mismatch seed of the run, with the same cells that the converter uses (the extracted comparator core
and the schematics of the others):

| parameter | block run |
|---|---|
| bit weights w_i of each half, with the seed's capacitor mismatch | CDAC run (`benches/model_cdac.sp`): both CDAC halves with their top switches, trim arrays, drivers and the comparator held in reset; each bit's bottom plate steps to +0.45 V and then to -0.45 V about vcm with the top plates floating, and the weight is the top plate's change over the bottom plate's |
| trim weights t_j | the same run; each trim bit's driver steps its plate from vrefn to vrefp |
| top-plate capacitance, for kT/C | the same run; the charge through each top switch while both halves' bottom plates step by 10 mV |
| comparator offset and decision-time law | comparator run (`benches/model_comparator.sp`, the offset fixture's top plates with start_gen and no engine): four or more decided comparisons on both sides of the offset, fitted to t = t0 + c / sqrt(abs(v - offset)) |
| band of timed-out inputs | the fitted law, where it reaches the time from START to the next clock edge |
| comparator noise (estimate) | `.noise` of a ring stage at its switching point (`benches/model_noise.sp`, Sparse solver), the `epc_cell` of the schematic `cells/epc.spice` with the ring node's 1.7 fF of extracted wiring, because the extracted core is flat (LVS matches its devices to the drawn ones), one branch for each edge direction with its input on a rail and its output at mid-supply; the ring averages the stages' noise over its own race |

The comparator run never waits out a timed-out comparison. It first compares +-8 mV. Where both decide alike,
the bracket steps 16 mV further out on that side and keeps its inner end. It estimates the offset from the
bracket's two decision times, or takes the input of a bracket end that timed out, and then compares 3 mV either
side of the estimate. Decisions further than 20 mV from the estimate stay out of the fit. The offset follows
from the asymmetry of the decision times. The law's form comes from the comparator's curve
(`runs/epc_curve/curve.csv`): fitted to the curve's times from 0.5 to 20 mV with its exponent held at one half, it
leaves residuals of at most 1.3 ns at tt and 3.9 ns at ss_cold (a fit made while designing, not kept). In the
model runs below it left at most 0.41 ns on the comparisons of each run.

A decided comparison takes 12 to 21 CPU-seconds with the idle cycle after it, most of it the race, and a model run with four comparisons 82
CPU-seconds at tt when it runs alone (`signoff sim` of commit b598eed with nothing else running). A comparison is
given 360 ns after START, and one that lands within about 0.2 mV of the offset runs out that time. That happened
to the -8 mV bracket end of seed 3 (offset -8.2 mV at the plates), whose run took 339 CPU-seconds in CI.

The model bench (`benches/model.py`) calibrates the model and converts a coherent sine of 1945 cycles in 4096
samples at 40 kS/s (18.994 kHz) with an amplitude of 511 LSB, full scale less one LSB so that no sample clips,
and prints `sndr_db` from an FFT without a window. The adc bench runs the same block runs and model on its own
six inputs at its corner, and prints `model_error_lsb`, the model's code less the transistors'. The figures
below come from the model with its parameters from the extracted comparator core and the schematics of the
other blocks, in the clean-clone run of commit b598eed (`.ci/run` with an empty HOME and nothing else running):

| figure (specification row) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| SNDR, 19 kHz full-scale sine, nominal devices (`model_sndr_corners`, stretch 59) | at least 56 dB | 61.948 dB | 61.840 dB | 61.945 dB |
| SNDR over 20 mismatch seeds (`model_sndr`, `model_sndr_stretch`) | at least 56 dB, stretch 59 | 61.81 to 61.95 dB | | |
| model code less transistor code, six DC inputs (`model_agreement`) | +-1 LSB | all 0 | 0, 0, +1, 0, 0, 0 | all 0 |
| trim code found by the model | 1 to 30 | 15 | 16 | 15 |
| comparator input noise over the race of a 1 mV decision (estimate from `.noise` of the schematic ring cell) | not bound | 78 uV rms | 61 uV rms | 100 uV rms |

An ideal 10-bit quantiser gives 61.97 dB on the same record, so the model's SNDR is set by quantisation, and
the comparator's noise estimate is about 0.02 LSB.
The one model error, +1 at ss_cold on the input 0.25 LSB below zero, comes from the offset that calibration
leaves: the transistors left +0.93 mV on code 16 (offset bench; +0.83 mV since the loads of 1024 units) and
the model +0.68 mV on the same code, so
the converter reads 510 and the model 511 where the input lies 0.25 LSB (0.88 mV) below the middle of 511.

The model's planted fault, `tests/faults/cdac_bit3_on_bit2_driver.patch`, wires the eight units of CDAC bit 3
to the bottom plate of bit 2 in `cells/cdac_half.spice`, which the CDAC run reads. The model's SNDR then falls
to 40.8 dB at tt, and `model_sndr_corners` must fail. It did in the faults check of the same clean-clone run, and a
faults run of the tree before commit 9b79a83 read 40.82 to 40.83 dB at the three corners.

### Model against the transistors

The model's comparator parameters are checked against the offset bench, which measures them on the calibrated
transistors:

| figure | model | offset bench |
|---|---|---|
| pre-trim offset, 20 seeds at tt | -8.55 to +4.02 mV, mean -2.65, sigma 2.81 mV | -8.33 to +3.98 mV, mean -2.66, sigma 2.78 mV |
| trim codes, 20 seeds at tt | 12 to 22 | 12 to 22 |
| pre-trim offset, nominal devices, tt / ss_cold / ff_hot | +0.04 / +0.00 / +0.08 mV | +0.01 / +0.17 / +0.11 mV |
| band of timed-out inputs, nominal devices, tt / ss_cold | 0.015 / 0.026 mV | 0 / 0 mV, bracketed to 0.097 mV |
| trim unit at the input, tt / ss_cold / ff_hot | 0.644 / 0.684 / 0.601 mV | 0.645 / 0.753 / 0.544 mV |

Both columns come from the clean-clone run of commit b598eed, on the extracted core. The spreads of the pre-trim
offset agree within 2%, and so do the seeds one by one: the comparator is the first block of both fixtures, so a
seed draws the same comparator devices in both, and the model's pre-trim offset lies within -0.22 to +0.36 mV of
the offset bench's on every seed (mean +0.02 mV, sigma 0.15 mV). The two find the same trim code on 19 of the 20
seeds, and seed 9 ends on 17 in the model and 18 on transistors. The band cannot be
compared by ratio: the offset bench bisects only the band's lower edge and brackets its upper edge within
0.097 mV, and it found no band wider than that at any corner. The comparator's curve bounds it further: with the
plates floating the bare core decided +-20 uV within 300 ns at tt and within 1.0 us at ss_cold, against the
880 to 920 ns that a cycle leaves after START, so the band reaches about 20 uV either side of the trip point at
ss_cold and less at tt, as the model has it. In this run the trim unit agreed at tt and differed by about 10% at
ss_cold and ff_hot, in opposite directions. The cause was the offset bench's load, one MIM square sized to the
half at tt, whose capacitance did not follow the cap corners as the half's 1024 units do. With loads of 1024 kit
units (clean-clone run of commit 0b6694b, section "Loads of 1024 units") the two units agree within 0.2% at all
three corners: 0.6447 / 0.6440 mV at tt, 0.6852 / 0.6844 mV at ss_cold and 0.6013 / 0.6005 mV at ff_hot (offset
bench / model).

## Drawn core

The comparator core (`epc`) is drawn by `layout/epc.py`, a klayout.db script that `make` runs into
`build/gds/epc.gds`. It measures 41.11 by 28.24 um (1160.9 um2, the `epc.area_um2` figure of `signoff run
signoff/epc.toml`). Every other block is still simulated from its schematic.

![epc layout: diffusion, poly, lvt implant, met2 to met4](doc/epc_layout.png)

The ring is folded into two rows of five stages at a 2.61 um pitch, with a dummy stage at each end of each row.
Row A (top) holds positions 0 to 4 and row B (bottom) positions 5 to 9. Row B is row A turned by 180 degrees
about the centre of the array, which maps position i onto position i + 5 and the inp limiters onto the inm ones,
so the two racing edges meet the same devices and wiring at every point of the ring. Across the rows the
limiters alternate, and each column of the array holds one inp and one inm stage, so a gradient along the rows
moves both sets alike. Between the rows lie two rows of detector inverters, one for the nodes of each ring row,
and the logic block (pair XORs, collapse detector, hand-off filter with its 3 by 3 um MIM, ready gate, output
sampler and dummy latch) sits on the right. The picture shows diffusion, poly, the lvt implant of the fourteen
pull-up limiters, the met2 links, the met3 detector lines and lim buses, and the met4 start tree.

| group | how it is matched |
|---|---|
| stage-to-stage links | each is 0.14 um met2 of the same length, 13.29 um plus its two pin pads. A link inside a row dips into the detector rows as a U, and the turn from position 4 to 5 and the wrap from 9 to 0 run straight across. Each taps its detector inverter through the same via on the leg that leaves the driving stage. |
| detector lines | each inverter output runs on met3 across the whole width of the array, so every link crosses the five lines of its own row |
| inp and inm | met3 buses over the pull-up half of each row, outer bus inp and inner inm in row A and the other way round in row B, joined by met2 verticals at the two ends; they cross no ring node |
| start | a met4 tree from the centre of the array to the two injectors, each branch the turned image of the other |
| sampler and dummy latch | the sampler's master on n5 and the dummy master on n0 are mirror images in the logic block |

`signoff run signoff/epc.toml` checks the drawn core: zero errors in the kit's KLayout deck (one thread) and in
Magic's full rules, a netgen match with device sizes within 1%, the Magic extraction (capacitance only) that
every bench of both configurations then simulates, and the three rows of the comparator alone at tt, ss_cold and
ff_hot. Its bench, epc_delay, makes START with the converter's start_gen, which is not drawn; `epc.toml` takes
that schematic in as part of the stimulus, so it judges the extracted core and nothing else drawn. Its planted layout fault, `tests/faults/missing_lvt_implant.patch`, starts the implant loop one ring
position late, so that the injector at position 0 gets a plain pfet as its pull-up limiter, and LVS must fail.

## Logic

The SAR engine (`rtl/sar_engine.sv`) runs calibration and conversions from one state machine. ready and comp
reach it asynchronously, so one register samples the decision (comp or not ready) at each rising edge of a
comparison cycle, and the next trial word, trim_p and trim_n are decoded from that register and the word of the
comparison it holds. They settle a few nanoseconds after the edge, well inside the ring's reset. data and done
are registered from the same sample one edge later, and so are the trim code, cal_done and cal_fail at the end
of calibration:

| event | rising edge |
|---|---|
| start taken (state IDLE) | 0 |
| smp falls, MSB trial applied | 2 |
| ten decisions, each sampled at the edge that ends its cycle | 3 to 12 |
| data updated, done high for one cycle | 13 |
| cal_done after rst_n rises, reset synchroniser included | 10th |

If start is still high at the tenth decision's edge, the next conversion starts there, so back-to-back
conversions take 12 cycles each. The comparator's output sampler latches comp on ready's own edge, so comp
settles after ready, 0.43 ns later at ss_cold (a scratch copy of the epc_delay deck on the extracted core). The
`ready_delay` cell, four inverters between the comparator and the engine's bridge that are not part of the drawn
core, passes ready on 4.3 ns later at ss_cold and 2.9 ns later at ff_hot (scratch runs of its schematic with 3
fF of load), so the engine never sees ready before comp is valid. Neither scratch run was kept
(design-failure note "Decision sampled by every register").

The rtl bench (`verif/run.py`, no process corner) runs the engine's testbench (`verif/engine_bench.sv`) in
Verilator, first on the RTL at zero delay and then on the engine's Yosys netlist of generic gates with 0.3 ns a
gate. A bit-true reference of the search follows the engine cycle by cycle beside a behavioural comparator with
an offset, a band of timed-out inputs and a decision time that grows as the residue shrinks. The bench converts
inputs across the range, times out decisions in calibration and in conversion, drives the trim search to both
end codes, holds start high, raises start during calibration, and pulls rst_n in the middle of a conversion. On
every cycle it checks trim_n against trim_p, the trial word against the decisions taken so far and the results
against the reference. On the timed netlist it also changes ready and comp in both orders from 40 ns before to
3 ns after the edge, and then every output must follow one decision, whichever the register took. The Icarus
reset test (`verif/reset_test.sv`) starts with every register unknown and a comparator whose ready and comp stay
unknown until the ring's first reset, and samples every output at every rising edge from the release of rst_n
through calibration and one whole conversion. `bench_failures` and `reset_unknown_outputs` count what failed.

The flow bench (`flow/run.py`, no process corner) takes the engine through the stock OpenROAD flow on
sky130hd, repairing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries with a 5% derate,
and then times the routed design with its extracted parasitics at each library alone. Every output must settle
within 10 ns of the clock edge that launches it, before start_gen begins the ring's reset. smp_top, which also
falls at the falling edge, is timed against both edges. The paths from ready and comp to the sampling register
are held within 2 ns, below the ready delay, and rst_n reaches only the reset synchroniser.

The clean-clone run of commit 9345d4d gave, from the RTL and its gate netlist, and from the engine routed by the
flow with its extracted parasitics:

| figure (specification row) | limit | value |
|---|---|---|
| failed checks of the engine bench (`logic_bench`) | 0 | 0: 245 conversions and calibrations and 9383 cycle checks on the RTL, 12054 cycle checks and 839 races and results of the order test on the gate netlist, 320 of those races inside its 2.7 ns deepest path |
| unknown output bits after reset (`logic_reset`) | 0 | 0, in 61 samples of every output over 30 rising edges from the release |
| setup slack, slow library (`setup_slack_slow`) | at least 0 ns | 0.83 ns, on the 2 ns bound from ready and comp |
| hold slack, slow library (`hold_slack_slow`) | at least 0 ns | 0.41 ns |
| setup slack, fast library (`setup_slack_fast`) | at least 0 ns | 1.58 ns |
| hold slack, fast library (`hold_slack_fast`) | at least 0 ns | 0.19 ns |
| detailed-route violations (`route_violations`) | 0 | 0 |

Two planted faults aim at the rtl bench: `trim_search_without_half_step` drives trim_n = ~trial in the trim
search, and `engine_samples_decision_in_every_register` restores the earlier engine's sampling, in which every
register that a decision updates reads ready and comp at the edge itself. The second passes every functional
check and fails only the order test on the timed netlist.

## Using it

`make` builds the engine's cosimulation library and the comparator's GDS, and runs the whole converter at typical (tt, 1.8 V, 27 C) with
its default inputs: a calibration at reset release, then six DC conversions at 40 kS/s. It prints the results
table of that run. The adc bench loads ngspice as a library, simulates calibration once with the first input
held, and pauses the transient a quarter cycle before the idle cycle. It then forks one process a conversion.
Each carries on from the pause with the whole circuit state, sets its own input there and converts it after the
idle cycle, as a converter paced at 40 kS/s does, so a converter run keeps up to seven cores busy with the
model's block runs beside them. The power counts calibration and the idle cycle once, from the first run, and
each conversion from the run that made it.

`make test` runs the unit tests of the measurement code and then `signoff run` on every configuration in
`signoff/`: `descant.toml`, the converter against the specification, and `epc.toml`, the drawn comparator core
alone. This is the command that CI runs (`.ci/run`). `make plots` redraws `doc/epc_layout.png` from the GDS.
`make rtl` and `make flow` run the rtl and flow benches outside signoff, into `build/verif` and `build/flow`.

Longer sweeps run outside CI and keep their records under `runs/`, with the commit that they simulated and
the command's own output, which names the netlist of each block (schematic or extracted). They commit nothing,
and each is meant to run with the machine to itself.

| target | runs | record |
|---|---|---|
| `make mismatch-corners` | the offset bench's 20 seeds and its nominal run at ss_cold and ff_hot | `runs/mismatch_corners/` |
| `make crossings` | epc_delay, epc_energy, the nominal offset run and the adc bench at the five crossing corners of `sweeps/crossings.toml` | `runs/crossings/` |
| `make crossings` | the comparator's decision time and energy from 20 uV to 20 mV, both signs, at tt, ss_cold and ff_hot (bench `epc_curve`) | `runs/epc_curve/curve.csv` |
| `make tolerance` | the comparator's decision time near balance against reltol, the charge floor and a step limit, at tt and ss_cold, with the verdicts of `make tolerance-table` | `runs/tolerance*/`, `runs/tolerance/convergence.md` |
| `make tolerance-race` | the same cases with a sine gated on the race at 300, 100 and 30 ps, beside the floor of 1e-17 and the reference, with the verdicts and CPU seconds of `make tolerance-race-table` | `runs/tolerance_race*/`, `runs/tolerance_floor/`, `runs/tolerance_race/convergence.md` |
| `make lean` | the offset bench on the 20 seeds of `--seed 3` at tt, then `make lean-table`: every seed's threshold draws regressed against its pre-trim offset, beside the seeds of the signoff run in `LEAN_BASE` | `runs/lean_seed3/`, `runs/pretrim_lean/` |

The project needs these tools on the machine: `signoff` (the sign-off command, which runs every bench at every
corner and holds each figure to the specification), ngspice 45 with its XSPICE code models and `vlnggen`,
Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout with its Python module
and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
a row each with its reason.

### Test time

`make signoff` prints the wall time and CPU time of each configuration's run, and then each bench's CPU minutes
(user plus system), summed from the `cpu_seconds` figure that every bench run prints. Clean-clone runs on 8
cores, each with an empty HOME and nothing else running, gave:

| configuration | bench | runs | CPU minutes, commit 9b79a83 | CPU minutes, commit b598eed | CPU minutes, commit 0b6694b | CPU minutes, commit 0116a1f, first run | CPU minutes, commit 896453c, first run | CPU minutes, commit 27d5e29, second run | CPU minutes, commit 9345d4d |
|---|---|---|---|---|---|---|---|---|---|
| descant | adc | 3 | 150.1 | 212.1 | 185.1 in tt and ff_hot; ss_cold stopped at its 110-minute limit | 347.5 | 241.3 | 181.7 | 343.3 |
| descant | offset | 23 | 219.9 | 256.0 | 308.4 | 279.4 | 277.4 | 247.2 | 404.3 |
| descant | model | 23 | 39.7 | 46.9 | 63.9 | 50.8 | 36.0 | 34.4 | 45.9 |
| descant | epc_delay | 3 | 2.1 | 2.4 | 3.1 | 3.0 | 2.2 | 2.3 | 3.1 |
| descant | epc_energy | 3 | 3.2 | 3.9 | 5.3 | 5.1 | 3.5 | 3.6 | 4.5 |
| descant | bp_settle | 3 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| descant | rtl | 1 | not built | not built | not built | not built | not built | not built | 0.4 |
| descant | flow | 1 | not built | not built | not built | not built | not built | not built | 2.4 |
| epc | epc_delay | 3 | 2.2 | 2.5 | not reached | 3.5 | 2.3 | 2.1 | 2.6 |
| all | | 61, and 63 from commit 9345d4d | 417.2 | 523.8 | 565.8 in the runs that printed, and the stopped ss_cold converter run | 689.5 | 562.6 | 471.3 | 806.6 |

The whole of `.ci/run` took 61 minutes and 421 CPU-minutes for commit 9b79a83 and 90 minutes and 528 CPU-minutes
for commit b598eed. Between the two only the model's offset search changed, so the converter and offset decks
were the same, and yet the converter runs took 29 to 49% more CPU in the second (at ss_cold 5219 against 3495
CPU-seconds) and the offset runs 16% more in all (487 to 961 CPU-seconds a run, against 435 to 755). The machine itself ran slower during the
second run, and a quiet run's cost here can move by that much. A converter run took 2497 to 3495 and 3605 to
5219 CPU-seconds in the two runs, and a model run 77 to 168 and 89 to 339. The ss_cold converter run, 87 minutes
of wall time in the second run, sets the wall time of CI.

The clean-clone run of commit 0b6694b (CDAC-half loads of 1024 kit units, and the converter's race figures),
again with an empty HOME and nothing else on the machine, failed: its ss_cold converter run passed the bench's
110-minute limit, and CI stopped after `descant.toml` at 112 minutes of wall time (6730 s) and 572 CPU-minutes as
`time` counts them, which leaves out the stopped run. Every bench ran slower than in the earlier runs, by 1.4 to
1.9 times, the converter runs too (tt 5953 and ff_hot 5154 CPU-seconds, against 3114 and 2746 in the clean-clone
run of commit 834315f), although nothing in the converter's deck or circuit changed; the comparator decks,
whose cost the loads could change, took 1.6 times as long as well. No cause on the machine was found. The offset bench at tt on the extracted core (nominal devices and seeds 1 and
2, three runs side by side, nothing else running) took 786 to 826 CPU-seconds a run on commit a84cb05 against
598 to 677 on commit 834315f right after it, with the same trials and codes, but the loads themselves cost no
more: one comparator deck run with the new loads and with the old square side by side took the same 221,400
and 221,201 iterations and 165 and 164 CPU-seconds (design-failure note on the comparator loads), so that
difference too was most likely the machine's speed.

Commit 0116a1f runs the converter bench as two ngspice runs side by side with the model's block runs beside
them (section "Using it"), and it was run twice on a clean clone, one run after the other, each with an empty
HOME and nothing else on the machine. The first was green: the whole of `.ci/run` took 102 minutes (6137 s)
and 696 CPU-minutes by `time`, and the converter runs 56, 72 and 98 minutes of wall time at ff_hot, tt and
ss_cold (5095, 6543 and 9214 CPU-seconds); the ss_cold run set CI's wall time, under its limit of 110 minutes.
The second, started right after the first, ran slower: its ff_hot converter run took 78 minutes and 6720
CPU-seconds for the same codes (56 minutes and 5095 in the first), at 82 minutes its model runs had not
started (the first's had by 71), and its ss_cold converter run stood at 3530 CPU-seconds a run against 3640
to 3800 in the first at the same time. It failed: its ss_cold converter run passed the bench's 110-minute limit
at about 5050 CPU-seconds in each of its two runs, so CI is not safe on a slow day. The
split costs about 1.3 times the converter's CPU (6749 against 5154 CPU-seconds at ff_hot in a scratch pair of
runs, design-failure note on CI time), and each converter job keeps about three processes busy, so about eleven
processes share the 8 cores while the offset and model runs last.

Commit 896453c simulates the converter's calibration once and forks one run a conversion, with the CDAC half
as one kit instance a bit (section "Calibration simulated once"). Its first clean-clone run, with an empty HOME
and nothing else on the machine, was green: the whole of `.ci/run` took 73 minutes (4399 s) and 567 CPU-minutes
by `time`, and the converter runs 34, 41 and 56 minutes of wall time at ff_hot, tt and ss_cold (4607, 5024 and
4845 CPU-seconds, against 5095, 6543 and 9214 in the first run of commit 0116a1f). The ss_cold converter run
spent 39 minutes of it in calibration, up to the fork, and up to about twenty processes shared the 8 cores while
the three converter runs had forked. The offset runs, whose decks did not change, made the same trials and
codes as in the first run of commit 0116a1f. Those that ended while the conversions ran (up to 56 minutes
into the run) took 1.13 to 1.44 times their CPU-seconds of that run for seeds 1 and 5 to 11, and those that ran
after them 0.66 to 0.84 times (seeds 16 to 20 and the three nominal runs). So CPU time here grows with the
number of processes on the machine, and the forked conversions add to that while they last. CI's wall time is
now set by the offset and model runs, which ended 18 minutes after the last converter run.

The second clean-clone run, of commit 27d5e29, which changed only the README and the notes, also alone on the
machine and right after the first, was green as well and ran faster: 62 minutes (3696 s) and 476 CPU-minutes by
`time`, the converter runs 3247, 3538 and 4119 CPU-seconds at ff_hot, tt and ss_cold, ending 24, 30 and 43
minutes into the run, and the offset runs 435 to 812 CPU-seconds. Every figure of every bench equalled the
first run's.

The clean-clone run of commit 9345d4d (the engine's one sampling register, the ready delay cell, the rtl and flow
benches and two logic faults), with an empty HOME and nothing else on the machine, was green, and both
configurations ended on `SIGNOFF PASS`. The whole of `.ci/run` took 106 minutes (6378 s) and 815 CPU-minutes by
`time`, the converter runs 6727, 7686 and 6185 CPU-seconds at tt, ss_cold and ff_hot. The rtl and flow benches
took 0.4 and 2.4 CPU-minutes and 25 and 107 s of wall time. They started 99 minutes into the run and the flow
ended 32 s after the last transistor run, and the two logic faults ran inside the faults check's 201 s, so the
logic adds about 4 CPU-minutes and well under 5 minutes of wall time. The rest of the rise is the machine's: the
converter took 3.6% more time points at tt (459,713 against 443,755, the extra cycle before data is read), while
decks that did not change ran slower too. The epc_delay deck of `epc.toml`, which runs last with nothing beside
it, took 45, 56 and 56 CPU-seconds at ff_hot, ss_cold and tt against 37, 43 and 45 in the run of commit 27d5e29, and the nominal offset
run at tt took 802 against 599 CPU-seconds for 210,457 against 210,015 time points. No run has measured the old
and new converter side by side.

CI misses both the 30 minutes of wall time and the 140 CPU-minutes that it is held to with the model, so
`ci_time` stands open in `signoff/pending`. A 2-core machine would need about four to four and a half hours, past CI's two. The
charge floor of 1e-17, which resolves the comparator's races (section "Simulator tolerance"), costs most of this:
a resolved race near balance takes steps of about 5 ps, and the same run at the default floor took 96
CPU-minutes and 14 minutes (commit 71be7c3, measured the same way). The model adds about a tenth. The
design-failure note on CI time gives the profile and what is left to try.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `descant_adc.spice` |
| `layout/` | the klayout.db script of the drawn comparator core (`epc.py`) with its stage, logic and kit modules, and the script of its picture (`plot.py`) |
| `rtl/` | the SAR engine and its d_cosim wrapper |
| `verif/` | the engine's testbench, its Icarus reset test and the script of the rtl bench |
| `flow/` | the engine's OpenROAD configuration, constraints and the script of the flow bench |
| `benches/` | ngspice benches and the scripts that step them and compute their figures |
| `model/` | the converter model, its block runs, the comparator noise estimate and the measurement code (SNDR, decision-time fit, records) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code and the model, their inputs under `tests/cases/`, and planted faults under `tests/faults/` |
| `doc/` | the datasheet and its plots, the design review table, the design-failure notes and the layout picture |
| `scripts/` | generators of committed files (the CDAC half, the datasheet), the recorder of a signoff run and the CPU-time summary of a signoff run |
| `sweeps/` | the crossings configuration and the recorder of the sweeps outside CI |
| `runs/` | records of those sweeps, with the commit that made them |

## Reading the datasheet

`doc/datasheet.md` and its plots under `doc/` are generated by `make datasheet` from the records under `runs/`,
and are never edited by hand. The datasheet opens with the records that it read, each with its command, commit
and comparator core, and every figure names its run and whether it comes from the transistors, the logic or the
model. The results table gives each row's limit, its distinct values at every corner, the spread and worst seed of
the rows with mismatch, and the status that signoff gave it. The comparator's curve and the seeds at the outer
corners come from the sweeps outside CI, and the model's spectrum, DNL and INL from the model rebuilt with the
parameters of the sign-off run's model bench at tt.

To bring it up to date, on a clean tree:

    make signoff          # every configuration, into build/signoff/
    make record-signoff   # its tables, each run's figures and the model's tt parameters into runs/signoff/
    make datasheet        # doc/datasheet.md and doc/datasheet_*.png

For a sign-off run in another clone, `make record-signoff SIGNOFF_BUILD=<clone>/build SIGNOFF_TREE=<clone>`
records it from there. `make datasheet` fails if a record, a row or a figure that it needs is missing or
unreadable.
