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

## 2 Wake-up sequence

The controller runs from a 5 MHz clock. EN low powers every block down at once, and the rise of EN is synchronised in two stages. The sequence, in cycles of 200 ns, is given in the following table.

| Step | Cycles | Action |
|---|---|---|
| Synchronise | 2 | EN crosses into the clock domain |
| Start | 11 | BIAS_EN high, TRIM at 10000; for 9 cycles CS is on neither column (pixel reset window), then 2 cycles of reset on VREFC |
| Autozero | 2 | comparator inputs on VCM, preamp offset stored |
| SAR, 5 bits | 25 | each bit: trial code, 2 reset, 2 amplify with CS on VREFC, 1 latch and decide |
| Sample | 12 | 2 reset on VREFC, then amplify on COL, READY after 10 cycles |
| Total | 52 | 10.4 µs |

The pixel row, with its own reset drain VRST, is reset by a flush: VRST is held low for the first 0.3 µs of a 1.3 µs RST pulse, and the soft reset then runs for 1 µs. RST must be high only while BIAS_EN is high, at least 0.3 µs after BIAS_EN rises, and while RSTPH, AMP and CAL are low, which the start window provides. The trim code is not kept across power-down.

## 3 Results

RESULTS_TABLE

## 4 Use

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its `vlnggen` script, Verilator, Python 3.10 or later, and `signoff`, the sign-off tool that judges every bench against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, signoff/pending, which `make test` prints.

Set up the Python package and run the main job, the whole column's wake-up and full-light sample at the typical corner:

    python3 -m pip install -e ".[test]"
    make wakeup

Pass the tests (cosimulation build, pytest, and `signoff run` on every configuration in signoff/):

    make test

`.ci/run` installs what the tests need and runs `make test`.

## 5 Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| rtl/ | controller and its d_cosim wrapper |
| benches/ | ngspice testbenches, their shared pieces in benches/lib and their post scripts |
| hailux/ | Python measurements of settling, offset and wake-up time |
| tests/ | pytest tests of the measurements and of generated netlist lines |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
