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
kT/C noise of one held reading), and each level starts from its own power-down release. The DC
servo still re-centres for tens of us after its bypass ends (design review R5, open after five
recorded attempts), so every bench that reads a held level refuses its record and gives no figure.

| row | limit | typ | worst | at | bench |
|---|---|---|---|---|---|
| settled gain | >= 30 dB | no figure | | 0 V level moves 0.13 to 0.30 mV | gain |
| full-scale gain of the whole channel after valid | >= 30 dB | no figure | | -5 mV level moves 0.14 to 0.27 mV | channel |
| residual input offset, untrimmed | <= 100 uV | | no figure | 0 V level moves 0.31 to 113 mV in the 30 samples | offset |
| input-referred tone at f_ch | <= 10 uV rms | | no figure | as the offset | offset |
| wake-up to within 1%, 1 mV input, after a -5 mV read | <= 20 us (stretch 10) | no figure | | final level moves 0.71 to 1.20 mV | wakeup |
| input-referred noise at 1 kHz | <= 60 nV/rtHz (stretch 35) | no figure | | its gain level moves | noise |
| power-down current, clock running | <= 300 nA | | 161 nA | fast_hot | powerdown |
| active supply current | <= 150 uA | 63.8 uA | | typ | supply |
| CMFB phase margin, R closed and open | >= 45 deg | 71.7 deg | 71.7 deg | typ | cmfb_loop |
| servo phase margin, low-pass in place | >= 45 deg | | 83.2 deg | fast_hot | dc_loop |
| servo phase margin, low-pass bypassed | >= 45 deg | | 98.0 deg | slow_hot | dc_loop |
| servo loop gain at 1 kHz (project row) | >= 20 dB | | 21.9 dB | slow_cold | dc_loop |
| core window gain at f_ch, extracted (core row) | >= 24 dB | 27.4 dB | 25.1 dB | slow_hot | window |
| held output error when valid rises (project rows, channel and 30 samples) | <= 1% | no figure | | | channel, offset |
| offset and tone over 10 samples at fast_hot and slow_cold (project rows) | <= 100 uV, <= 10 uV | no figure | | | offset |
| wake-up and settled gain over the 30 samples at typ (project rows) | <= 20 us, >= 30 dB | no figure | | | offset |
| model gain against the transistors | <= 0.5 dB | no figure | | 0 V level moves 0.127 mV (typ), 0.18 to 0.34 mV of movement at the four corners | model |

The drawn core has zero DRC errors, matches its schematic (82 devices, 15 ports), covers
74,363 um2 and passes `signoff/core.toml` with SIGNOFF PASS, its planted layout fault caught by
LVS. The channel bench also prints the phase gaps, the common mode of aop and aon, its error
against vcm and the lowest level of aop or aon. The records behind the missing figures are
described in `doc/design_notes.rst`.
Two CI runs of this tree took 235 and 298 CPU-minutes (37 and 43 minutes of wall time on 8
cores), over the aim of about 150.

## Use

Two commands set up a fresh machine and run the work:

| command | what it does |
|---|---|
| `make sim-typ` | synthesises the sequencer, draws the core and runs the whole channel at the typical corner (`signoff sim ... channel --corner typ`), printing its figures, or the reason that its record gives none |
| `make test` | runs the extractor tests (pytest), then `signoff run` on each configuration in `signoff/` |

`make logic` runs the sequencer's logic bench and reset test in Icarus Verilog (on the RTL and on
the gate netlist, `python/fosse_chop/logic.py`), `make layout` draws the amplifier core into `build/layout/core.gds` (`doc/layout.rst`), `make wake`
runs the wake-up bench at typical, `make leakage` prints the leakage of each kit cell
in its power-down state at fast_hot, and `make crossings` runs each block's own bench and the whole
channel at the crossings of the ranges (`benches/crossings.toml`, outside CI; results in
`doc/crossings.rst`), and `make model` runs the model bench at the four corners and prints the
model's linearity, its offset and tone over mismatch draws and its wake-up against N_B and N_V.
CI runs `.ci/run`, which installs the Python packages in a virtual environment under `build/`,
calls `make test` and prints `signoff/pending`.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off. Its last line decides: only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is on the pending list |
| ngspice 45 with the kit's OSDI models | every bench |
| Yosys with `read_slang` | synthesis of the sequencer |
| Icarus Verilog 13 (`iverilog -g2012`, `vvp`) | the sequencer's logic bench and reset test, with the kit's Verilog cell models |
| KLayout's Python module under `$PYTHON_EXE` | the core's layout script |
| Python 3 with numpy and pytest (`requirements.txt`) | the extractors and their tests |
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
| valid | output | high once the held output has settled after wake-up |

## Tree

| path | contents |
|---|---|
| `cells/` | one subcircuit a block: chopper, amp (with the servo in servo.spice), cmfb, core, cds, bias, clockgen, and the top fosse_chop |
| `rtl/sequencer.sv` | the wake-up sequencer |
| `layout/` | the klayout.db script that draws the core, and the one that draws its picture |
| `scripts/` | the sequencer's synthesis script, the netlist writer that turns it into a SPICE subcircuit under `build/`, and the generator of the kit cell leakage bench |
| `benches/` | ngspice benches of the channel, of the feedback loops and of each block (`block_*`), the crossing corners and the model's block decks (`model/`); `benches/logic/` holds the sequencer's SystemVerilog bench around a model of the analog side, and its reset test |
| `python/fosse_chop/` | extractors of gain, offset, tone, wake-up time, phase gaps, loop margins and the noise fold, the channel model with its bench, and the readers of the logic bench and the flow |
| `tests/` | pytest tests of the extractors, self-made cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the channel and of the drawn core, the locked limits and the pending list |
| `doc/` | the design review table, the design notes, the crossings, the core layout and the channel model |
