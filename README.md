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

RESULTS_TABLE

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

SIGNOFF_TIME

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
