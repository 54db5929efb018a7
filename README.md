# Korwa

Korwa is a W-band LO quadrupler macro on IHP SG13G2 for an automotive radar transceiver. It
takes the 19 to 20.25 GHz chirp from the synthesizer and delivers 76 to 81 GHz into the 50 ohm
LO port of the mixers. Two push-push doublers are stacked on one supply current: a class-C
common-emitter pair with a 2f0 reflector and a cascode makes 2f0, and a series balun carries it
into the emitters of a common-base pair stacked on top, which makes 4f0. A cascode buffer drives
the output. A bias generator with a trimmed Vtune, power-down switches with fast charge and a
400 MHz wake-up sequencer let the macro sleep between radar frames.

```
 rf_in ─ input balun ─┬─ Q1 ┐                           ┌ Q4 ┐ (vb_cb)
  (f0)   ct1 (vb_ce)  └─ Q2 ┘─ cas_e ─ Q3 ─ mid ─ series ┤    ├─ quad ─ interstage ─ Q6/Q7 ─ output ─ rf_out
         2f0 reflector  class C      (vb_cas)  balun    └ Q5 ┘ (vtune)            buffer    network   (4f0)
                                                  ctr ─ centre tap, bypassed
 bias_gen, vtune_dac (trim[4:0]) and pd_switch feed every base; wake_sequencer drives bias_en and fast_charge
```

## Blocks

| Block | File | Contents |
|---|---|---|
| stack_core | `circuits/stack_core.sp`, drawn by `layout/stack_core.py` | Q1/Q2 class-C CE pair (four Nx=1 units a side), Q3 cascode, Q4/Q5 CB pair, base bypass MIMs |
| output_buffer | `circuits/output_buffer.sp` | Q6 common emitter, Q7 cascode |
| bias_gen | `circuits/bias_gen.sp` | npn mirror rail from iref, replica references, megohm R-C filters, MOS followers, fast-charge copies, base pull-downs |
| vtune_dac | `circuits/vtune_dac.sp` | Vtune follower on the vb_cb filter, offset from five binary npn sinks into a resistor pair, static trim level shifters |
| pd_switch | `circuits/pd_switch.sp` | 1.2 V to VCC level shifters for bias_en and fast_charge, ctr and cascode discharge switches |
| networks | `circuits/networks.sp` | lumped baluns (k = 0.75, asymmetric capacitances), chokes, matching, 2f0 reflector and trap, damped decoupling |
| korwa | `circuits/korwa.sp` | top level wiring |
| wake_sequencer | `rtl/wake_sequencer.sv`, placed and routed by `flow/` | SystemVerilog sequencer, 400 MHz, clock held by the kit's OR2 while enable is low |
| model | `model/korwa.va` | Verilog-A model of the whole macro, compiled with OpenVAF and fitted at each corner by `benches/model.py` |

Inductors and baluns are lumped models with Q = 12 at the centre of their own band. Every
transistor, resistor and capacitor of the blocks is a device of the IHP SG13G2 kit; plain
capacitors appear only as marked wire-load estimates and inside the inductor and balun models.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| rf_in | in | 0 dBm, 50 ohm | f0, 19 to 20.25 GHz |
| rf_out | out | at least -8 dBm, 50 ohm | 4f0, 76 to 81 GHz |
| vcc | supply | 2.7 to 3.0 V | stack, buffer, bias |
| vddd | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| gnd | supply | 0 V | one ground |
| iref | in | 50 uA, at most 100 fF to ground | bias reference, off in power-down, back with enable |
| clk, rst_n, enable | in | 1.2 V CMOS | sequencer clock, reset, frame enable |
| trim[4:0] | in | 1.2 V CMOS, static | Vtune code, 15 for this design |
| ready | out | 1.2 V CMOS | 4f0 is settled |

## Results

The tables are signoff's own (`build/signoff/NAME/spec/table.md`) from the clean-clone CI run
of 24 December 2026 on commit 2481696 (`.ci/run`, 37.4 min and 264 CPU-min on 8 cores), at
the four corners of the specification (typical, slow, slow_hot, fast). In `signoff/korwa.toml`
the stacked doubler core is its capacitance-only extraction from the drawn layout, with its DC
paths strapped for current density, and every other block is its transistor schematic. The
status column reads "on the schematic" even so; the run's notes name the blocks simulated from
their netlists with no layout extracted, every block but stack_core. The Verilog-A model's row
compares the model with the whole macro on that netlist; the sequencer's rows come from Icarus
(RTL and the synthesised netlist) and from the routed block of the stock OpenROAD flow. That
run ended `SIGNOFF OPEN`: the two rows that miss, filter_charge_error and driven_vce_least, are
on the pending list with their three recorded attempts, and the stretch row on added phase
noise, which gates nothing, is missed at -146.1 dBc/Hz. The specification's rows come first;
the project's own rows start at the most negative base-emitter voltage in power-down. The five
planted faults of the macro (two circuit faults, one that moves the model, one in the sequencer
and one that narrows the drawn core's quad strap) were each caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 4f0 output into 50 ohms at 76, 78.5 and 81 GHz, extracted core | at least -8 | -2.8187 | dBm | slow_hot fin=19e9 | -2.8187 | 5.5867 | met on the schematic |
| f0, 2f0, 3f0 and 5f0 each below 4f0, extracted core | at least 20 | 29.944 | dBc | slow fin=20.25e9 | 29.944 | 97.018 | met on the schematic |
| f0, 2f0, 3f0 and 5f0 each below 4f0 at 78.5 GHz, under mismatch | at least 20 | 31.719 | dBc | typical fin=19.625e9 sample 10 | 31.719 | 75.692 | met on the schematic |
| DC power from every supply, driven, at 78.5 GHz | at most 60 | 55.659 | mW | typical fin=19.625e9 | 55.659 | 55.659 | met on the schematic |
| current from every supply in power-down, sequencer clocked, drive on, reference current off | at most 5 | 2.4194 | uA | fast | 2.4194 | 2.4194 | met on the schematic |
| from enable until 4f0 stays within 1 dB and 10 degrees of an always-on run, with the sequencer | at most 20 | 10.344 | ns | fast | 7.8981 | 10.344 | met on the schematic |
| whole macro with the sequencer, woken from power-down, 4f0 at 78.5 GHz | at least -8 | 4.8029 | dBm | typical | 4.8029 | 4.8111 | met on the schematic |
| whole macro with the sequencer, woken from power-down, 4f0 at 78.5 GHz | at least -8 | -2.3641 | dBm | slow_hot | -2.3641 | 4.8111 | met on the schematic |
| spot noise at 1 MHz at each bias and Vtune node | at most 15 | 12.059 | nV/rtHz | slow_hot | 3.6416 | 12.059 | met on the schematic |
| Verilog-A model against the extracted transistors, 4f0 output at 78.5 GHz | at most 1 | 0.50528 | dB | slow_hot | 0.10651 | 0.50528 | met on the schematic |
| self-checking bench of the wake-up sequencer in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| outputs that are unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| violations after detailed routing in the stock OpenROAD flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| setup slack at the slow and fast library corners with 5% derate | at least 0 | 1.0121 | ns | typical | 1.0121 | 1.5878 | met |
| hold slack at the slow and fast library corners with 5% derate | at least 0 | 0.1236 | ns | typical | 0.1236 | 0.2924 | met |
| 4f0 output power over DC power at 78.5 GHz | at least 0.5 | 5.4484 | % | typical fin=19.625e9 | 5.4484 | 5.4484 | met on the schematic (stretch) |
| added phase noise at 1 MHz offset, estimated from bias-node noise | at most -150 | -146.13 | dBc/Hz | typical | -146.13 | -146.13 | missed on the schematic (stretch) |
| most negative base-emitter voltage of every npn over the power-down edge and hold | at least -0.5 | -0.24962 | V | slow_hot | -0.24962 | 0.7124 | met on the schematic |
| from enable falling until the current from every supply stays within 5 uA of its settled value | at most 15 | 11.758 | ns | slow_hot | 2.9211 | 11.758 | met on the schematic |
| the model's own 4f0 at 78.5 GHz from 0 dBm | at least -8 | -2.8392 | dBm | slow_hot | -2.8392 | 4.6762 | met on the schematic |
| the model's own 4f0 at 78.5 GHz from 0 dBm, at typical, where the model's planted fault is judged | at least -8 | 4.6762 | dBm | typical | 4.6762 | 4.6762 | met on the schematic |
| ready rises no earlier than 4f0 has settled, for both enable phases | at least 0 | 9.7523 | ns | fast | 9.7523 | 14.559 | met on the schematic |
| f0, 2f0, 3f0 and 5f0 each at least 26 dBc below 4f0 where the trim code is chosen | at least 26 | 46.294 | dBc | typical fin=19.625e9 | 46.294 | 69.273 | met on the schematic |
| 4f0 power of the last two harmonic windows agree, so the stack has settled thermally | at most 0.1 | 0.0085026 | dB | slow_hot fin=19.625e9 | 0.00020132 | 0.0085026 | met on the schematic |
| 4f0 phase of the last two harmonic windows agree | at most 1 | 0.081935 | deg | slow_hot fin=19.625e9 | 0.038643 | 0.081935 | met on the schematic |
| each bias driver's headroom to both rails | at least 0.3 | 0.30723 | V | fast | 0.30723 | 1.3792 | met on the schematic |
| DC collector-emitter voltage of each level of the stack and the buffer, Q1 to Q7 | at most 1.5 | 1.3628 | V | slow | 0.60395 | 1.3628 | met on the schematic |
| DC collector-emitter voltage of the input pair Q1/Q2, drive off | at least 0.6 | 0.60395 | V | slow | 0.60395 | 0.94093 | met on the schematic |
| VCE of each replica sink and, with fast charge held on, of its copy's sink | at least 0.3 | 0.42201 | V | slow | 0.42201 | 1.6089 | met on the schematic |
| each fast-charged filter node 20 ns after enable against the always-on run, both enable phases | at most 3 | 5.1042 | mV | slow_hot | 0.099752 | 5.1042 | missed on the schematic |
| woken 4f0 power at the end of the record against the always-on run, both enable phases | at most 0.1 | 0.083303 | dB | fast | 7.4037e-05 | 0.083303 | met on the schematic |
| woken 4f0 phase at the end of the record against the always-on run, both enable phases | at most 1 | 0.80174 | deg | slow | 0.013282 | 0.80174 | met on the schematic |
| current from every supply in power-down, with 20% margin on the specification's limit | at most 4 | 2.4194 | uA | fast | 2.4194 | 2.4194 | met on the schematic |
| current from every supply 20 to 25 ns after enable falls from the biased state, with the iref pin's capacitance swept, reference off, drive off | at most 5 | 1.5777 | uA | fast cpin=1p | 0.53161 | 1.5777 | met on the schematic |
| from enable until 4f0 stays within 1 dB and 10 degrees of an always-on run, woken by the sequencer after a settled frame and 10 ns of power-down, 100 fF on the iref pin | at most 20 | 8.2038 | ns | typical | 6.5732 | 8.2038 | met on the schematic |
| least VCE of Q1/Q2 under drive, after thermal settling | at least 0.4 | 0.45677 | V | slow fin=20.25e9 | 0.45677 | 0.76719 | met on the schematic |
| least VCE of Q3 to Q7 under drive, after thermal settling | at least 0.3 | 0.28984 | V | typical fin=20.25e9 | 0.28984 | 1.1387 | missed on the schematic |
| greatest VCE of every level under drive, after thermal settling | at most 2.5 | 1.8555 | V | fast fin=20.25e9 | 0.62108 | 1.8555 | met on the schematic |
| Edwards-Sinsky mu of the interstage, buffer and output network from quad to rf_out, 1 to 240 GHz, biased macro | at least 1 | 1.0014 |  | fast | 1.0014 | 1.0024 | met on the schematic |
| impedance of the 2f0 trap at quad at 38, 39.25 and 40.5 GHz | at most 8.7 | 6.7708 | ohm | slow_hot | 3.1016 | 6.7708 | met |
| emitter 2f0 phase moved from the chosen trim code down to code 0 | at least 10 | 24.613 | deg | typical | 24.613 | 24.613 | met on the schematic |
| emitter 2f0 phase moved from the chosen trim code up to code 31 | at least 10 | 24.697 | deg | typical | 24.697 | 24.697 | met on the schematic |
| worst DC current over half the kit's current-density limit in the drawn core's wires and vias, driven | at most 1 | 0.7817 |  | fast | 0.005306 | 0.7817 | met on the schematic |

`signoff/stack_core.toml`, the drawn core alone (DRC with zero errors in the kit's deck, LVS
matched, capacitance-only extraction, the planted layout fault caught), ended `SIGNOFF PASS`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 4f0 output into 50 ohms at 78.5 GHz, with the drawn core extracted | at least -8 | -2.3304 | dBm | slow_hot fin=19.625e9 | -2.3304 | 4.818 | met |

The crossings of the specification's ranges (fast and hot at 2.7 V, passives against
transistors) were run once outside CI; their figures are in the design notes.

## Running it

The project needs ngspice 45 with XSPICE `d_cosim`, Icarus Verilog 13, Yosys with `read_slang`,
OpenVAF, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, the klayout Python module (the machine's
`$PYTHON_EXE`) for the drawn core, and the `signoff` command, which judges every
row of the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off; a run
that ends `SIGNOFF OPEN` has every failure on the list in `signoff/pending`.

On a fresh machine of this kind, set up and run the whole check, as CI does:

```
bash .ci/run
```

That installs the Python packages and runs the test command, `make check`, which builds the
sequencer, runs the unit tests (`make test`), draws the stacked doubler core (`make layout`) and
then `signoff run` on every configuration in `signoff/` at once, each one's output printed whole
when it ends: `korwa.toml` for the whole macro and `stack_core.toml` for the drawn core's DRC,
LVS, extraction and its own output row.

The main job for a first look is `make sim`: one run of the whole macro at typical, 78.5 GHz and
0 dBm, which prints the output spectrum (f0 to 5f0 in dBm and dBc) and the DC power and leaves
a plot of the output waveform and spectrum in `build/sim/output.png`. Other targets: `make bench
BENCH=name CORNER=corner` runs one bench at one corner through signoff, `make wakeup` the
wake-up bench, `make trim` the whole Vtune trim search (not part of CI; its table is
`doc/trim_search.txt`), `make model-sweeps` the model's input-power and frequency sweeps at
every corner (not part of CI; `doc/model_sweeps.md`), `make flow` the sequencer's place and
route, and `make layout-png` and `make wakeup-png` redraw the datasheet's plots.

## Layout of the repository

- `circuits/`: one SPICE subcircuit a block, with the reasons for the sizes beside the devices.
- `benches/`: ngspice decks of the benches, the command benches (wake-up, power-down, power-down
  with the iref pin's capacitance swept, trim, model, phase noise, current density in the drawn
  core, flow, sequencer) and the sequencer's Icarus testbenches in `benches/sequencer/`. The
  power-down bench runs the sequencer on the kit's cells first (`powerdown_sequencer.sp`), then
  the macro with the drive on and 1 pF on the iref pin, fed with the sequencer's outputs
  (`powerdown.sp`), and adds their supply currents. The wake-up bench's case after a settled
  frame runs the sequencer alone (`wakeup_frame_sequencer.sp`), then the macro from its biased
  state with the sequencer's outputs (`wakeup_frame.sp`).
- `measure/`: the harmonic, wake-up, supply-current and phase-noise measurement in Python, with
  its tests in `tests/`.
- `rtl/`: the wake-up sequencer.
- `flow/`: the sequencer's configuration for the stock OpenROAD flow (`make flow`).
- `model/`: the Verilog-A model.
- `signoff/`: the sign-off configuration, the locked limits and the pending list.
- `layout/`: the klayout.db script that draws the stacked doubler core, and its plot script.
- `tools/`: the sequencer's synthesis (`synth_sequencer.py`) and the netlist writer for its
  cells, the resistive mesh of the drawn core's nets for the `em` bench (`em_mesh.py`), the ngspice set-up and run shared by the command benches, the Vtune trim search, the
  model sweeps, the wake-up plot and the one-run `make sim` job.
- `doc/`: the datasheet, the design review table, the design notes, the trim table and the model
  sweeps.
