# Mitlux

Mitlux is a photocurrent-to-voltage channel for the RGB ambient-light sensor of an automotive lighting controller, on the IHP SG13G2 process. The lit photodiode and a covered twin sit on the summing nodes of two identical capacitive transimpedance integrators, both held at Vcm, so both diodes see the same reverse bias at every temperature. The replica integrator collects only dark current, and its output becomes the common mode of a single-to-differential stage, so the dark ramp is common to both halves of Vdiff and drops out in the analog path up to 125 C. Outside the window a steering swap takes each diode off its summing node and puts a parking capacitor there, so the integrators stand still while the single-to-differential stage and the hold settle, and a pulse of PWM light counts the same wherever it falls in the window. Through reset each diode rests on its op-amp's output, which then sits at the summing node's own level, offset included, so it joins the summing node with no step when the window opens, and through the stop it rests on Vcm. A two-sided sample-and-hold keeps the result for the ADC while the next window integrates.

A 128 us window on 32 pF turns 125 nA into 0.5 V at the integrator and 1.0 V of Vdiff. The window (16 to 128 us) and the feedback capacitor (8 to 32 pF) are set by pins, so full scale runs from 31 nA to 1 uA.

```
                +---------------------+   vint    +-------------+  outp
 pd_lit o-------| active integrator   |---------->| follower    |---+------>[ hold P ]---o out_p
 lit diode      | steer, ota_n, + vcm |           +-------------+   |
                +---------------------+                            R1
                                                                    |
                +---------------------+   vdvcm   +-------------+   | mid
 pd_dark o------| replica integrator  |---------->| + inverter  |<--+ (- input)
 covered diode  | identical to active |           +-------------+   |
                +---------------------+                  |         R2
                                                         | outn     |
                                                         +----------+------>[ hold N ]---o out_n

 ibias ------> bias ------> vbn, vbp, vbcn, vbcp to every op-amp
 vcm --------> + inputs of both integrators, park side of the banks and of the steering swaps
 vdda, vssa -> every analog block
 clk, rst_n, tint_sel, cap_sel --> sequencer (dvdd) --> six level shifters (vdda)
     reset, integrate -> both integrators   en[3:1] -> capacitor banks   track -> holds   valid -> ADC
```

## Results

Every figure below comes from the sign-off run of commit 8a3f5b1 (`make signoff`), that is `signoff run signoff/mitlux.toml`, with the whole channel on transistors and the sequencer RTL in co-simulation, and `signoff run signoff/core.toml` for the drawn core alone. Each row holds at the three locked corners: tt at 3.3 V and 27 C, ss at 3.0 V and -40 C with the passives at wcs, and ff at 3.6 V and 125 C with the passives at bcs. The settling and phase-margin rows also run each corner at -40 and 125 C, and the droop row at 125 C. Every whole-channel bench and the settling, droop and leak-difference benches simulate the extracted core (Magic's extraction of `build/layout/core.gds`, capacitance only, with parallel fingers merged into one device each by `layout/merge_fingers.tcl`) with the other blocks as schematics. signoff marks these figures "on the schematic" in its table, while its run folder holds the extraction of the core (`netlists/core.spice`) that they simulate. The noise and stability benches open loops inside the core, so they simulate its schematic blocks with the wire loads of the extraction.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Full-scale Vdiff, typical | 0.97 to 1.03 V | 0.996 V | tt | extracted core |
| Full-scale Vdiff, every corner | 0.87 to 1.15 V | 0.906 V (1.106 V at ff) | ss | extracted core |
| Dark rejection, 0 to 5 nA | at most 1 mV | 0.005 mV | ff | extracted core |
| Dark rejection, 8 mismatch samples | at most 1 mV | 0.0096 mV | tt, sample 8 | extracted core |
| Integral nonlinearity, 2 to 100% | at most 0.2% of full scale | 0.0024% | ss | extracted core |
| Dynamic range at zero light | at least 74 dB | 81.1 dB | tt | schematic with extracted wire loads, estimate from .noise plus every kT C |
| Settling 2 us after the sample edge, against the output at 10 us and the hold's input at the edge | at most 0.5 mV | 0.296 mV | ff, -40 C | extracted core |
| Hold droop over 100 us | at most 2 mV | 0.044 mV | ff, 125 C | extracted core |
| Phase margin, integrator | at least 60 deg | 63.9 deg | ff, -40 C | schematic with extracted wire loads |
| Phase margin, follower | at least 60 deg | 79.5 deg | ff, 125 C | schematic with extracted wire loads |
| Phase margin, inverter | at least 60 deg | 68.2 deg | ff, 125 C | schematic with extracted wire loads |
| Phase margin, hold buffers | at least 60 deg | 66.9 deg | ff, -40 C | schematic with extracted wire loads |
| Supply current | at most 0.6 mA | 0.453 mA, 0.455 mA with the sequencer | tt | extracted core, sequencer from the flow's power report |
| Model against the extracted core, full-scale Vdiff at 32 pF and 128 us | at most 1% | 0.069% | ss | model against extracted core |
| Sequencer bench and reset test | 0 failures, 0 unknown outputs | 0 and 0 | no corner | RTL and synthesised netlist in Icarus |
| Sequencer flow, routing violations | none | 0 | slow and fast logic corners | OpenROAD flow |
| Sequencer flow, setup and hold slack with a 5% derate | at least 0 ns | 499.46 ns setup, 0.102 ns hold | slow (setup), fast (hold) | OpenROAD flow |
| Dynamic range, stretch | at least 80 dB | 81.1 dB | tt | as the dynamic range row |
| Dark rejection 0 to 20 nA at 125 C, stretch | at most 2 mV | 0.020 mV | ff, 125 C | extracted core |

The project's own configuration adds these rows, at every corner unless stated:

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Pulsed light, a 12.8 us PWM pulse against the same pulse mid-window | at most 0.2% | 0.153% | ff | extracted core |
| Over-range recovery, two full-scale readings after one at four times full scale | at most 0.5 mV | 0.0017 mV | ss | extracted core |
| Offset, zero-light Vdiff at 32 pF, 32 mismatch samples at tt, T = 16 us | at most 20 mV | 8.60 mV (mean -0.66, standard deviation 2.76 mV) | tt, sample 20 | extracted core |
| Offset, zero-light Vdiff at 8 pF, 32 mismatch samples at tt, T = 16 us | at most 20 mV | 8.62 mV (mean -0.65, standard deviation 2.76 mV) | tt, sample 20 | extracted core |
| Summing-node leak at 8 pF, zero light | -10 to 10 pA | -4.03 pA | ff | integrator schematic |
| Vdiff error of a 20% leak difference at 8 pF and 128 us | -1 to 1 mV | -0.024 mV | ff | extracted core |
| Model against the extracted core at 8 pF and 16 us, 5 nA of dark current on both diodes, Vdiff and each held output | at most 1% | 0.087% | ss | model against extracted core |
| Dark rejection of the core alone (signoff/core.toml) | at most 1 mV | 0.0022 mV | tt | extracted core, Magic's netlist before the finger merge |

The noise figure is an estimate. ngspice has no periodic noise analysis, so the noise bench runs .noise of the integrating and tracking circuit from 1 Hz and adds, for both integrators, every charge that a frame freezes on the summing node: kT C of reset with the op-amp noise on the node, kT C of the diode joining at the window's open and leaving at its close with the op-amp noise that it takes along, and the integrator op-amps' flicker at a bound of the gain it sees over a frame. Each kT C term is checked against the noise of its own switches, and the larger counts. The estimate reads 81.1 dB, and the other end of its method's spread 81.8 dB. The offset rows run 32 fixed-seed mismatch samples each. ngspice draws each device's mismatch in the order of the netlist, and Magic writes the core's devices in an order that follows the drawing, so a change to the layout that leaves the circuit as it is still draws another set of samples. The design notes (Mismatch draws and the netlist's order) compare two such sets. Because each diode now rests on its op-amp's output through reset and the parking capacitor's plate floats through the window, the integrators' offset difference reaches Vdiff at 2 at every setting, and not at 6.5 at 8 pF as it did in the circuit before, whose 32 samples at 8 pF had a standard deviation of 7.35 mV. The model bench takes the model's parameters at each corner from block runs: the drawn core, extracted, for Cf, the window-edge charges of each setting and the charge of light on at each edge; the integrator alone for its leak, input error and swing; the single-to-differential stage and the hold as schematics; and the noise deck at 32 and 8 pF for the model's reading noise. It runs the real-number model `model/channel.sv` with them in Icarus and compares two frames with the channel on transistors with the extracted core: full scale at 32 pF and 128 us, and full scale at 8 pF and 16 us with 5 nA of dark current on both diodes, the second on Vdiff and on each held output. `signoff/pending` is empty: every row is built and met, and both configurations ended SIGNOFF PASS in the sign-off run of commit 8a3f5b1, with the layout fault of the core and the channel's three planted faults caught, the hold switch's slip by both the droop row and the model row. The datasheet, `doc/datasheet.rst`, gives every figure with its corner and source, and `doc/model_records.rst` holds the model's parameters at each corner and the records that run on the model (linearity over 50 levels, full scale at all 32 settings, PWM light over a whole period of phase and the reading noise of 1,000 frames). The section Known limitations below lists the review cases that are still open.

PWM light reads the same wherever its pulse falls in the window, because the window closes eight cycles before the sample edge and the held value is taken from integrators that stand still. The bench `pwm_phase` reads a 12.8 us pulse of 1.25 uA mid-window, ending at the window's close, split across both edges and starting at the open. The pulse that ends at the close reads lowest, because the light still on leaves its input error on the parked diode, and the split one highest, because light on as the window opens leaves the op-amp's input error of carrying it through reset on the summing node.

## Known limitations

These cases of the design review (`doc/design_review.rst`) are still open. Each line gives what closes it.

- No light shield (DR-24). No junction of the core is under metal and the summing-node switches have no guard ring, so light on the replica's summing-node junctions is read as dark current and subtracted. The core's redraw puts a vssa-tied shield of two metal layers over every junction.
- The covered diode can read light (DR-34). Red and near-infrared light makes carriers deep below the lit diode that diffuse tens of micrometres. Place the covered diode beside the lit one on one isotherm, not interleaved, ring it with a vdda n-well and cover it at least 20 um past its junction. The core's redraw brings pd_lit and pd_dark out side by side near its axis.
- The two halves sit apart (DR-23, DR-25). The two integrators' summing-node switches are about 330 um apart, so a temperature difference between them moves their leaks apart by about 7% a kelvin, and their bottom-plate tracks, a bias line beside a switch line and the S2D pair are not drawn for matching. The core's redraw puts both switch blocks back to back at its axis.
- Gate overshoot at 3.6 V (DR-20). The latch node of each level shifter goes up to 83 mV beyond a rail for less than a nanosecond, so a driver sees up to 3.68 V across gate and source. No fix is planned beyond the datasheet's gate-stress section.
- The parking capacitor is 8 pF (DR-32), not the 6 pF of the plan's noise budget, because three 2 pF units cannot be centred in the core's array. The core's redraw may size it anew.
- Not yet one macro (DR-35). Only the core is drawn. The hold, the bias and the level shifters are schematics with estimated wire loads, there is no LEF, and the settling and droop rows do not see the switch lines that will cross the macro. The channel's assembly as one shielded macro closes it.
- The offset is above its design aim (DR-41). Over 32 samples at tt its standard deviation is 2.8 mV and its worst sample 8.6 mV, against an aim of 2 and 5 mV, while the project's limit of 20 mV holds in every sample. Larger folding and mirror devices in the op-amps and larger pairs in the hold buffers would close it.

## Layout

![Drawn core](doc/core_layout.png)

The core, both integrators and the single-to-differential stage, is drawn by the Magic Tcl scripts in `layout/` from the kit's device generators, and measures 431 by 486 um. The 40 capacitor units of the two integrators (four banks and a parking capacitor each, 2 pF a unit) sit in an 8 by 5 array in which every bank and parking capacitor is centred on the array's centre, inside a ring of 30 dummy units. The two integrators' switches and op-amps below the array are mirrored about the core's axis, and so are the follower and the inverter at the bottom, with R1 and R2 interleaved between them. `signoff/core.toml` holds the drawn core to the kit's DRC, to LVS against its schematic, and to the row `core_dark` on its extraction, and `signoff/mitlux.toml` simulates the extracted core in every whole-channel bench. The kit's deck judges its latch-up rules LU.a and LU.b by whole shapes, and passes a diffusion of which any part lies within 20 um of a tie. A KLayout run of both rules on every part of the diffusion, outside CI, finds every part within 20 um of a tie on the layout of commit 8a3f5b1, where ota_n has a substrate tie between its input pair, whose fingers are 20 um long, and its tail. The picture is written by `layout/plot.py` from `build/layout/core.gds`.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdda, vssa | supply | 3.0 to 3.6 V | Analog supply and ground, vssa is the substrate and the photodiode anodes |
| dvdd | supply | 1.08 to 1.32 V | Logic supply of the sequencer and the level-shifter inputs |
| vcm | input | 1.5 V | Common mode, loads only gates and park switches |
| ibias | input | 10 uA | Bias current sunk by the channel |
| pd_lit, pd_dark | analog | 1.5 V | Summing nodes, cathodes of the lit and the covered photodiode |
| clk | input | dvdd | 1 MHz clock |
| rst_n | input | dvdd | Sequencer reset, active low |
| tint_sel[2:0] | input | dvdd | Window T = 16 (n + 1) us |
| cap_sel[1:0] | input | dvdd | Feedback C = 8 (n + 1) pF |
| out_p, out_n | output | 0.9 to 2.4 V | Held outputs into 5 pF each |
| valid | output | dvdd | High while out_p and out_n hold a settled result |

The first frame starts on the third rising clock edge after rst_n rises. A frame is T + 14 cycles: 5 cycles of reset, the window of T cycles in which integrate is high and which opens on the edge on which reset falls, 8 stop cycles with both diodes parked, the sample edge (track falls) and one gap cycle. track rises 8 cycles before the window closes. valid rises two cycles after the sample edge and falls when the next track rises.

## Files

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block: bias, ota_n, ota_p, ota_hold_n, opamp_s2d, integrator, s2d, sample_hold, level_shifter, core and channel |
| rtl/ | The sequencer in SystemVerilog |
| model/ | The real-number model of the channel, its frame testbench, the sequencer's self-checking testbench and reset test, and the script of the model records |
| flow/ | The OpenROAD flow script of the sequencer, its settings and constraints |
| layout/ | Magic Tcl scripts that draw the core, the finger merge of its extraction, and the script that plots it |
| benches/ | ngspice benches and command benches, one for each bench of the sign-off configurations, and their fixtures |
| signoff/ | The sign-off configurations of the channel (kind models) and of the drawn core (kind analog), the locked rows, and the list of open items |
| crossings/ | The configuration and script of the crossings run, which is not part of CI |
| curves/ | The configuration of the dark-current curve of the datasheet, which is not part of CI |
| tests/ | Tests of the project's own measurement scripts and bench guard, their cases, and the planted faults |
| doc/ | Datasheet and its curves, model records, design review and design notes, and the script that draws the curves |

## Tools

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME`, Magic, Netgen, KLayout with its Python module (found through `$PYTHON_EXE`), Tcl 8.6 and GNU Make. Drawing the datasheet's curves needs a Python with matplotlib (`PLOT_PYTHON`, default `python3`), which is not used in CI. The sign-off command `signoff` is a tool the project needs: it runs the benches at every corner and judges each figure against the locked rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

## Use

Build the sequencer, draw the core into `build/layout/core.gds` and extract it with its fingers merged:

```
make extract
```

Run the project's tests and then the whole sign-off on every configuration in `signoff/`. This is what CI runs:

```
make test
```

Run one bench while you work, for example the channel at the typical corner with the extracted core (`make channel`), or the sequencer's flow alone (`make flow`):

```
signoff sim signoff/mitlux.toml channel --corner tt_3v3_27c
```

The records that are too long for CI are make targets, and each writes its results whether they pass or fail. `make records` runs the model records into `doc/model_records.rst` (about 19 minutes, beside a sign-off run). `make curves` runs the dark-current curve on transistors at three temperatures (about 5 minutes on 8 cores). `make plots` then draws the datasheet's curves from the last sign-off run, the records and the curves. `make crossings` runs each block's shortest bench once at the crossings of the corners (about 35 minutes on 8 cores) and writes its summary to `build/crossings/summary.txt`.
