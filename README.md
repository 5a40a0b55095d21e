# fosse-chop

fosse-chop is a chopper-CDS telemetry amplifier for the IHP SG13G2 kit. It reads the microvolt drop
across an on-die metal shunt, so that a processor's power manager can read the current of each core.
A transmission-gate chopper moves the input to 500 kHz, a fully differential folded-cascode amplifier
gains it, and a series-capacitor correlated double sampler brings it back to baseband onto a hold
capacitor once per period. The amplifier's offset and 1/f noise pass through 1 - z^-1 and cancel,
while the chopped signal passes through 1 + z^-1. A split-source coupling capacitor and a low-pass
DC servo keep the amplifier's DC gain low, so that its own offset cannot saturate it. A wake-up
sequencer in sg13g2_stdcell holds the CDS reset and bypasses the low-pass for a set number of clocks
after power-down release, then asserts `valid`.

```
 shunt -100R- inp -+                 +------------ core ------------+           +---- cds ----+
                   +- chopper - ap/an -+ amp: pair, C_s, servo + LPF   +- aop/aon -+ C_cds  X  H +- outp/outn
 shunt -100R- inn -+   phi1 phi2      | cmfb: senses aop/aon vs vcm   |           | R to vcm    |
                                      +-------------------------------+           +-- C_hold ---+
 iref, pd - bias - vbn, vbp, vpc, vnc, vcm
 clk, pd - clockgen - phi1 phi2 R H      sequencer (gated rail vdd_dig) - cds_hold, lpf_bypass, valid
```

## Results

All figures below come from the clean-clone CI run of this tree (`signoff run` on
`signoff/fosse_chop.toml` and `signoff/core.toml`) at the corners of the specification: typ (tt,
1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C), slow_hot (ss, 1.08 V, 100 C) and fast_hot (ff, 1.32 V,
100 C). The amplifier core is the extracted layout (capacitance only, `doc/layout.rst`), and the
other blocks are schematics with estimated wire loads. The loop benches break their loops inside
the core, so they run its schematic. Each level that a bench reads is the mean of four clock
periods, which must agree with each other and with the two periods after them within 0.12 mV (the
kT/C noise of one held reading). Each level starts from its own power-down release and, except in
the offset bench, is read about 40 us after it, because the DC servo still re-centres for tens of
us after its bypass ends (design review R5, open after five recorded attempts). The full
datasheet is `doc/datasheet.rst`.

| row | limit | typ | worst | at | bench |
|---|---|---|---|---|---|
| settled gain | >= 30 dB | 35.35 dB | 33.65 dB | slow_hot | gain |
| full-scale gain of the whole channel after valid | >= 30 dB | 35.35 dB | no figure | +-5 mV levels move 0.15 to 0.30 mV at the other corners | channel |
| held output error when valid rises, -5 mV, first release after power-up | <= 1% | 0.36% | no figure | as the full-scale gain; fails after an earlier read (+1 mV after a -5 mV read) | channel |
| wake-up to within 1%, +1 mV after a 23 us read at -5 mV and 1 us of power-down | <= 20 us (stretch 10) | fails, 25.98 us | fails | 25.98 us at slow_hot, against the level 41 to 53 us after the release, which after an earlier read is not yet the settled +1 mV level; fails at slow_cold and fast_hot, where that level still moves 0.14 and 0.26 mV; longer after a longer read | wakeup |
| input-referred noise at 1 kHz, estimate | <= 60 nV/rtHz (stretch 35) | 24.4 nV/rtHz | 31.0 nV/rtHz | fast_hot | noise |
| residual input offset, untrimmed | <= 100 uV | fails | fails | typ, slow_cold and fast_hot, where in some samples the held 0 V level is beyond 100 uV referred to the input while it still moves (0.31 to 113 mV at the output, up to 1.9 mV at the input, over the 30 samples at typ) | offset |
| input-referred tone at f_ch | <= 10 uV rms | | no figure | read only from a settled 0 V level | offset |
| power-down current, clock running | <= 300 nA | | 161 nA | fast_hot | powerdown |
| active supply current | <= 150 uA | 63.8 uA | | typ | supply |
| CMFB phase margin, R closed and open | >= 45 deg | 71.7 deg | 71.7 deg | typ | cmfb_loop (schematic core) |
| servo phase margin, low-pass in place | >= 45 deg | 85.6 deg | 83.2 deg | fast_hot | dc_loop (schematic core) |
| servo phase margin, low-pass bypassed | >= 45 deg | 98.8 deg | 98.0 deg | slow_hot | dc_loop (schematic core) |
| servo loop gain at 1 kHz (project row) | >= 20 dB | 25.2 dB | 21.9 dB | slow_cold | dc_loop (schematic core) |
| model gain against the transistors | <= 0.5 dB | 0.13 dB | 0.20 dB | slow_hot | model |
| core window gain at f_ch (core row) | >= 24 dB | 27.4 dB | 25.1 dB | slow_hot | window, core alone |
| sequencer testbench and reset test | 0 failures | 0 and 0 | | | logic |
| sequencer setup and hold slack, 5% derate | >= 0 ns | | 19.37 ns and 0.133 ns | slow and fast | flow |
| sequencer routing and DRC violations | 0 | 0 | | | flow |
| wake-up and valid error over mismatch (project rows) | as above | fails | | in some samples the held +1 mV output is still more than 1% from its final value when valid rises and 20 us after the release | offset |
| gain over mismatch (project row) | >= 30 dB | no figure | | read only from settled levels | offset |

The drawn core has zero DRC errors, matches its schematic (82 devices, 15 ports), covers 74,363 um2
and passes `signoff/core.toml` with SIGNOFF PASS. The four planted faults are caught: the chopper's
crossed gate phase by function_typ (-10.7 dB), a narrow bias reference diode by the supply current
(213 uA), the sequencer's bypass decoded one count late by the logic bench, and C_s halves drawn the
same way round by LVS. The two-path CDS that design review R12 to R20 asks for has been built and
run at typ but is not in the channel yet (design notes, Two-path CDS). The records behind the
missing figures are described in `doc/design_notes.rst`, and every row without a figure or below its
limit stands in `signoff/pending`. Two clean-clone CI runs of these circuits took 204.5 and 230.5
CPU-minutes (12,271 and 13,832 s user) and 30 and 34 minutes of wall time on 8 cores, against the
aim of about 150, and an earlier one took 461. The 50 offset samples take most of it, and the later
reads made the other channel transients up to 70% longer.

## Use

Two commands set up a fresh machine and run the work:

| command | what it does |
|---|---|
| `make sim-typ` | synthesises the sequencer, draws the core and runs the whole channel at the typical corner (`signoff sim ... channel --corner typ`), printing its figures, or the reason that its record gives none |
| `make test` | runs the extractor tests (pytest), then `signoff run` on each configuration in `signoff/` |

Other targets, outside CI:

| command | what it does |
|---|---|
| `make layout` | draws the amplifier core into `build/layout/core.gds` (`doc/layout.rst`) |
| `make wake` | runs the wake-up bench at typical |
| `make logic` | runs the sequencer's testbench and reset test in Icarus Verilog (on the RTL and on the gate netlist), then its flow |
| `make flow` | runs the sequencer through the kit's OpenROAD flow to detailed route and times it at the slow and fast corners (`flow/run.sh`, work in `build/flow`) |
| `make model` | runs the model bench at the four corners and prints the model's linearity, its offset and tone over 1,000 mismatch draws and its wake-up against N_B and N_V (`doc/model.rst`) |
| `make datasheet` | draws the datasheet's plots from the records of the last sign-off run (`RECORDS=...` to take another) |
| `make leakage` | prints the leakage of each kit cell in its power-down state at fast_hot |
| `make crossings` | runs each block's own bench and the whole channel at the crossings of the ranges (`benches/crossings.toml`, results in `doc/crossings.rst`) |

CI runs `.ci/run`, which installs the Python packages in a virtual environment under `build/`,
calls `make test` and prints `signoff/pending`.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off. Its last line decides: only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is on the pending list |
| ngspice 45 with the kit's OSDI models | every bench |
| Yosys with `read_slang` | synthesis of the sequencer |
| Icarus Verilog 13 (`iverilog -g2012`, `vvp`) | the sequencer's logic bench and reset test, with the kit's Verilog cell models |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD | the sequencer's place and route and its timing |
| KLayout's Python module under `$PYTHON_EXE` | the core's layout script |
| Python 3 with numpy, pytest and matplotlib (`requirements.txt`) | the extractors, the model and their tests, and the datasheet plots |
| IHP SG13G2 under `$PDK_ROOT` | devices, standard cells and corners |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one supply for analog and logic |
| inp, inn | input | shunt sense, common mode 0.6 to 0.7 V, up to +-5 mV differential, from 100 ohm each |
| clk | input | 500 kHz, 50% duty, running in power-down |
| iref | input | 5 uA sunk into the IP, off in power-down |
| pd | input | power-down, active high, asynchronous, high while vdd ramps |
| outp, outn | output | held CDS output around vcm, outp - outn = +G (inp - inn) |
| valid | output | asserted N_V = 6 counted clocks after a release; the held output can still be more than 1% from its final value then (datasheet, Wake-up) |

## Tree

| path | contents |
|---|---|
| `cells/` | one subcircuit a block: chopper, amp (with the servo in servo.spice), cmfb, core, cds, bias, clockgen, and the top fosse_chop |
| `rtl/sequencer.sv` | the wake-up sequencer |
| `layout/` | the klayout.db script that draws the core, and the one that draws its picture |
| `scripts/` | the sequencer's synthesis script, the netlist writer that turns it into a SPICE subcircuit under `build/`, the generator of the kit cell leakage bench and the datasheet's plot script |
| `benches/` | ngspice benches of the channel, of the feedback loops and of each block (`block_*`), the crossing corners and the model's block decks (`model/`); `benches/logic/` holds the sequencer's SystemVerilog bench around a model of the analog side, and its reset test |
| `python/fosse_chop/` | extractors of gain, offset, tone, wake-up time, phase gaps, loop margins and the noise fold, the channel model with its bench, and the readers of the logic bench and the flow |
| `tests/` | pytest tests of the extractors, self-made cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the channel and of the drawn core, the locked limits and the pending list |
| `doc/` | the datasheet and its plots, the design review table, the design notes, the crossings, the core layout and the channel model |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and its constraints |
