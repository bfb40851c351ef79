# Hailux

Hailux is a self-calibrating column readout channel for a duty-cycled, always-on vision sensor, on SKY130 at 1.8 V (1.62 to 1.98 V, −20 to 85 °C). A 3T pixel drives the column line against a current sink. A switched-capacitor stage amplifies the column against a dark reference column by four, so the 250 mV pixel swing becomes a 1 V step into the next stage's 1 pF. Its OTA is a two-stage Miller amplifier whose input pair and second stage are composite cascodes. At every wake-up a SAR loop trims the OTA offset through a 5-bit current DAC, using a preamp-latch comparator with output offset storage, and delivers a calibrated, settled sample within 12 µs of enable at a 5 MHz clock.

The circuits are hand-written ngspice netlists on the SKY130 PDK, the controller is synthesisable SystemVerilog cosimulated in ngspice through d_cosim and Verilator, and the measurements are Python.

## 1 Block diagram

```
             VDDA
  PD ──┤ pixel3t ├── COL ──┬── column_load
   (VRST, RST, SEL)        │
                           ▼
  VREFC ─────────────▶ sc_network ── X ──▶ ota ──────────┬── OUT ──▶ next stage (1 pF)
  VCM ───────────────────────────────────▶ (+)   ▲        │
                                                 │        ▼
                                  trim_dac ──────┘   comparator ◀── VCM
                                     ▲                    │ COMP
                                     │ TRIM[4:0]          ▼
  CLK, EN, RST_N ──────────────────────────────────▶ hailux_ctrl (SAR and sequencer)
  IREF ──▶ bias_gen ──▶ bias currents to column_load, ota, trim_dac, comparator
```

The output follows OUT = VCM + 4 (VREFC − COL) + offset, with VCM = 0.30 V. The blocks are listed in the following table.

| Block | File | Content |
|---|---|---|
| pixel3t | circuits/pixel3t.spice | lvt reset and follower, select switch, own reset drain for a flushed reset |
| column_load | circuits/column_load.spice | weak-inversion 1.5 µA sink, switched off at its gate |
| bias_gen | circuits/bias_gen.spice | composite-cascode mirror from IREF, IREF opened in power-down |
| ota | circuits/ota.spice | composite-cascode lvt pair and second stage, Miller capacitor with nulling resistor |
| trim_dac | circuits/trim_dac.spice | 5-bit binary current steering with half-unit cell and common-mode cancellation |
| sc_network | circuits/sc_network.spice | CS (4 × 250 fF) and CF on MIM, switches and their drivers |
| comparator | circuits/comparator.spice | preamp with output offset storage, latch, hold stage |
| gain_stage | circuits/gain_stage.spice | parent of ota, trim_dac and sc_network |
| hailux_channel | circuits/hailux_channel.spice | parent of bias_gen, column_load, gain_stage and comparator |
| hailux_ctrl | rtl/hailux_ctrl.sv | SAR and sequencer |

## 2 Results

RESULTS_TABLE

## 3 Use

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its `vlnggen` script, Verilator, Python 3.10 or later, and `signoff`, the sign-off tool that judges every bench against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, signoff/pending, which `make test` prints.

Set up the Python package and run the main job, the whole column's wake-up and full-light sample at the typical corner:

    python3 -m pip install -e ".[test]"
    make wakeup

Pass the tests (cosimulation build, pytest, and `signoff run` on every configuration in signoff/):

    make test

`.ci/run` installs what the tests need and runs `make test`.

## 4 Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| rtl/ | controller and its d_cosim wrapper |
| benches/ | ngspice testbenches, their shared pieces in benches/lib and their post scripts |
| hailux/ | Python measurements of settling, offset and wake-up time |
| tests/ | pytest tests of the measurements and of generated netlist lines |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
