Design review
=============

The plan of the channel was read by reviewers who had only the specification and the plan, and who worked concrete cases through it. A second reading of the plan and the specification added three cases (R-1 to R-3). The revision that added the stop phase and the steering swaps was read in the same way and added DR-11 to DR-15. The table keeps each fault with the run or test that covers it. A case is *covered* when that run or test exists and passes, and *open* when the part of the work that will cover it is named instead.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR-1
     - While integrating, the summing node has no DC path, so the operating point puts vint at a rail and the noise and integrator phase-margin figures are taken around a saturated stage.
     - Breaks a locked row
     - The noise and stability benches add a bench-only DC path from vint to each summing node and stop unless vint is within 10 mV of its expected value. The path is now a 1 TH inductor (DR-15). The first transistor run used 1 MOhm, because ngspice found no operating point with two integrators and 10 GOhm.
     - Covered: both benches print ``vint_offset_mv`` in every state, and the test ``dc_path_guard`` runs the noise bench through ``signoff sim`` without the path and sees it stop. The integrating margin is cross-checked by the bench ``integrator_step`` in the crossings run (``make crossings``), which reads the overshoot of a 1 mV step on the op-amp's + input.
   * - DR-2
     - A block diagram that joins pd_lit to pd_dark, vint to vdvcm and vcm to ibias gives Vdiff = 0 if wired from the figure.
     - Breaks the function
     - The diagram in the README gives each diode and each integrator output its own block, and vcm, vdda and ibias their own lines.
     - Covered by reading the diagram against ``channel.spice`` and ``core.spice``, and by the LVS of the drawn core in ``signoff/core.toml``.
   * - DR-3
     - The held value was said to last T + 1 cycles, and valid rose half a cycle after the sample edge, before the hold had settled.
     - Costs margin
     - valid rises two cycles after the sample edge and falls when track rises. With the stop phase the held value lasts T - 2 cycles and valid is high for T - 4 of them.
     - Covered: the whole-channel benches read Vdiff at the valid edge through the sequencer RTL in co-simulation, and the row ``sequencer_bench`` checks every phase cycle by cycle, valid lasting T - 4 cycles, at T = 16, 64, 96 and 128 us and every cap_sel, with tint_sel and cap_sel changed in every phase and rst_n asserted in every phase, on the RTL and on its synthesised netlist.
   * - DR-4
     - With dvdd at 1.08 V and vdda at 3.6 V the PMOS latch of a level shifter sized at 3.0 V is too strong, so no switch moves.
     - Breaks the function
     - The level shifter is sized at ss, -40 C, dvdd 1.08 V and vdda 3.6 V, with its complement taken by a common-gate pull-down.
     - Covered by the bench ``level_shifter`` in the crossings run (``make crossings``) at ss and sf, -40 C, vdda 3.6 V and dvdd 1.08 V, recorded with its figures in the design notes. The lowest dvdd that still toggles (0.86 V at ss and 0.84 V at sf) comes from an earlier hand run. The case is not part of CI.
   * - DR-5
     - Not a fault. Off switches sit well beyond cut-off, so the hold and summing nodes leak only through junctions.
     - None
     - Plain transmission gates. Simulation shows the hv PMOS junction leaks about 11 pA per um of width at ff and 125 C, more than the plan assumed, so the hold switch PMOS is 1 um wide.
     - Covered: the droop bench at 125 C, driven from the core, and the bench ``integrator_leak`` in the crossings run, which compares the zero-light drift of vint over a 128 us window at 8 pF at 27 C and 125 C, ff. Both figures are in the design notes.
   * - DR-6
     - At vdda = 3.6 V the level shifters, drivers and switch gates see the full supply, beyond the 3.3 V gate rating.
     - Costs margin (reliability)
     - Those devices use L of at least 0.6 um (NMOS) and 0.5 um (PMOS), and the datasheet states the gate stress.
     - Covered: the channel bench prints ``max_gate_source_v`` and ``max_drain_source_v``, the largest voltages across the level-shifter drivers, the switch gates and the op-amp outputs, from saved nodes, and the datasheet states them at ff and 3.6 V with the crossing at -40 C.
   * - DR-7
     - A single-stage hold buffer puts 46 to 66 uV into Vdiff when it drives only the 5 pF ADC load.
     - Costs margin
     - Each buffer carries its own 10 pF beside the 5 pF load.
     - Covered: the noise bench prints the hold-buffer share of each side, in track (27 uV on the P side and 33 uV on the N side at tt, schematic, signoff sim of the noise bench).
   * - DR-8
     - Two 100 kOhm resistors alone exceed the noise budget of the whole single-to-differential stage.
     - Costs margin
     - R1 and R2 are 50 kOhm, and the hold input is 50 kOhm with 8 pF.
     - Covered: the noise bench prints the S2D op-amp and resistor shares apart.
   * - DR-9
     - With no flicker entry in the budget and 20 um2 devices, the noise reaches 165 uV (75.7 dB).
     - Breaks the 74 dB row below about 11 um2 per device
     - Noise is counted from 1 Hz, and every input, folding and mirror device has at least 100 um2 of gate.
     - Covered: the noise bench prints the flicker share and the total from 7.8 kHz beside the total from 1 Hz.
   * - DR-10
     - Reset noise was taken as kT/Cf, but the summing node holds Cf + Cd + Cin.
     - Costs margin
     - Reset noise is kT (Cf + Cd + Cin) on the summing node. Since the steering swap parks the diode through reset, the parking capacitor stands in for Cd.
     - Covered: the noise bench adds kT (Cf + Cpark + Cin) with Cin taken as 1 pF and cross-checks it with .noise of the summing node in reset over all frequencies. It also adds the steering term, kT (Cd + Cpark) frozen at the two window edges.
   * - R-1
     - A PWM-driven LED whose pulse straddles the sample edge reads up to 4.7% differently with phase, because the hold path lags vint by about 0.6 us and nothing stops the integration first.
     - Costs accuracy with pulsed light
     - A stop phase of 4 cycles ends the window before the sample edge, with both diodes steered to vcm, and the row ``pulsed_light`` holds the phase error of a 12.8 us pulse to 0.2%.
     - Covered by ``pulsed_light`` at every corner (bench ``pwm_phase``: mid-window, ending at the close, split across both edges and starting at the open).
   * - R-2
     - The phase margin of the S2D op-amps was measured only at zero light, where R1 and R2 carry no current.
     - Could hide a missed 60 degree row
     - The stability bench also sets vint 0.5 V above vcm with light through the DC path, checks the operating point against that value, and reports the worse margin of the two.
     - Covered: the stability bench runs every loop at zero light and at full scale.
   * - R-3
     - No configuration holds the drawn core to DRC, LVS and extraction, so a layout fault on the summing nodes would not move any row.
     - Leaves the dark rows unchecked on the layout
     - A second configuration of kind analog for the core, and the core's layout key in the channel's configuration, so the dark rows run on the extracted netlist.
     - Covered: ``signoff/core.toml`` (DRC, LVS, extraction and the row ``core_dark``) and the dark rows of ``signoff/mitlux.toml`` on the extracted core. The planted layout fault (a bank unit tapped from the other integrator's output) is caught by LVS.
   * - DR-11
     - With the diode parked and all banks selected, the summing node holds only about 0.5 pF, so the integrator closes with a feedback factor near one and its margin falls to 35 to 45 degrees, in the stop and in reset.
     - Breaks the phase-margin row
     - A steering swap puts a parking capacitor of 8 pF (four cmim units, returned to vcm) on the summing node whenever the diode is parked.
     - Covered: the stability bench runs reset at 32 and 8 pF and the parked state at 32 and 8 pF beside the integrating states, at every corner and both temperatures of the row. The crossings run repeats it at ss and 125 C and at ff and -40 C.
   * - DR-12
     - A pulse still on when the window closes leaves Cd (1 + CL/Cf)/gm of its current on the parked diode, 0.27 to 0.37% of a 12.8 us pulse with 0.3 mS.
     - Breaks the row ``pulsed_light``
     - The integrators' input pair is 200/1 um at 30 uA each, and the steering switch 16 um wide in each polarity, because its on-resistance adds to 1/gm.
     - Covered: ``pulsed_light`` at every corner, and the stability bench prints ``integrator_gm_ms`` in every corner and temperature.
   * - DR-13
     - With the diode on the summing node through reset, its current flows in the reset switch and Cf opens holding I Ron, so the reading depends on T and late light in reset is partly counted.
     - Costs margin
     - The diodes stay parked through reset and the settle cycle, and integrate opens and closes the window on the same switch.
     - Covered: the channel and linearity benches run the revised frame, and the row ``model_agreement`` compares one full-scale frame at T = 128 us on transistors, with the extracted core, against the model, whose window counts only while integrate is high.
   * - DR-14
     - The summing nodes leak about 80 pA each at ff and 125 C, which cancels in Vdiff only as far as they leak alike, and the steering swap adds one more junction to each.
     - Costs margin
     - Every summing-node switch, the steering swap included, has the same size in both integrators, and the layout draws the two integrators' switches mirrored.
     - Covered: the ``dark_hot`` stretch row at 125 C, the LVS of the drawn core, and the bench ``integrator_leak`` in the crossings run.
   * - DR-15
     - A 1 MOhm bench DC path closes the loop resistively below a few kilohertz, so the flicker noise there is counted at a noise gain of one.
     - Costs margin on the stretch row
     - A bench-only 1 TH inductor, with a series DC source for the full-scale state, is the DC path of each summing node in the noise and stability benches.
     - Covered: both benches print ``vint_offset_mv`` in every state, and ``dc_path_guard`` removes the inductors and sees the noise bench stop.
