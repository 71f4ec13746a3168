Design review
=============

The plan of the channel was read by reviewers who had only the specification and the plan, and who worked concrete cases through it. A second reading of the plan and the specification added three cases (R-1 to R-3). The revision that added the stop phase and the steering swaps was read in the same way and added DR-11 to DR-15. A review of the drawn channel added DR-16 to DR-30, and a reading of the plan's answer to it DR-31 to DR-35. DR-36 to DR-40 concern the converter behind the hold, which is not built yet. A review of the channel whose figures were made true added DR-41 to DR-45. The table keeps each fault with the run or test that covers it. A case is *covered* when that run or test exists and passes, and *open* when the part of the work that will cover it is named instead.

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
     - Covered by the bench ``level_shifter`` in the crossings run (``make crossings``) at ss and sf, -40 C, vdda 3.6 V and dvdd 1.08 V, recorded with its figures in the design notes. The lowest dvdd that still toggles was 0.86 V at ss and 0.84 V at sf in an earlier hand run, and 0.93 V at ss once the latch node got its keeper (DR-20). With the keeper, signoff sim of the bench at those two crossings reads rise and fall delays of 5.63 and 4.51 ns at ss and 4.30 and 4.09 ns at sf. The case is not part of CI.
   * - DR-5
     - Not a fault. Off switches sit well beyond cut-off, so the hold and summing nodes leak only through junctions.
     - None
     - Plain transmission gates. Simulation shows the hv PMOS junction leaks about 11 pA per um of width at ff and 125 C, more than the plan assumed, so the hold switch PMOS is 1 um wide.
     - Covered: the droop bench at 125 C, driven from the core, and the row ``summing_node_leak``, whose bench ``integrator_leak`` reads the zero-light drift of vint over a 128 us window at 8 pF at every corner. The premise held for the hold but not for the summing nodes, whose PMOS halves leaked about 500 pA at ff and 125 C, so the integrator array became NMOS-only (DR-33).
   * - DR-6
     - At vdda = 3.6 V the level shifters, drivers and switch gates see the full supply, beyond the 3.3 V gate rating.
     - Costs margin (reliability)
     - Those devices use L of at least 0.6 um (NMOS) and 0.5 um (PMOS), and the datasheet states the gate stress.
     - Covered: the channel bench prints ``max_gate_source_v`` and ``max_drain_source_v``, the largest voltages across the level-shifter drivers, the switch gates and the op-amp outputs, from saved nodes, and the datasheet states them at ff and 3.6 V with the crossing at -40 C.
   * - DR-7
     - A single-stage hold buffer puts 46 to 66 uV into Vdiff when it drives only the 5 pF ADC load.
     - Costs margin
     - Each buffer carries its own 10 pF beside the 5 pF load.
     - Covered: the noise bench prints the hold-buffer share of each side in track, 23.9 uV on the P side (ota_hold_n) and 27.2 uV on the N side (ota_p) at tt (the sign-off run of commit 81f31c7, schematic with wire loads).
   * - DR-8
     - Two 100 kOhm resistors alone exceed the noise budget of the whole single-to-differential stage.
     - Costs margin
     - R1 and R2 are 50 kOhm, and the hold input is 50 kOhm with 16 pF (8 pF until DR-16 was mended).
     - Covered: the noise bench prints the S2D op-amp and resistor shares apart, 22.5 and 21.2 uV at tt (the sign-off run of commit 81f31c7).
   * - DR-9
     - With no flicker entry in the budget and 20 um2 devices, the noise reaches 165 uV (75.7 dB).
     - Breaks the 74 dB row below about 11 um2 per device
     - Noise is counted from 1 Hz, and every input, folding and mirror device has at least 100 um2 of gate.
     - Covered: the noise bench prints the flicker share and the total from 7.8 kHz beside the total from 1 Hz.
   * - DR-10
     - Reset noise was taken as kT/Cf, but the summing node holds Cf + Cd + Cin.
     - Costs margin
     - Reset noise is kT (Cf + Cpark + Cin) on the summing node, because the parking capacitor is on it through reset while the diode rests on the op-amp output (DR-41).
     - Covered: the noise bench takes Cin where vint over the summing node is flat (DR-42, 2.26 pF at tt) and checks the term against the noise of the reset switch and the switches in series with the frozen capacitors, frozen as reset opens, from 1/128 us to the switch edge (33.5 uV against 37.0 uV at tt, the sign-off run of commit 81f31c7). The diode's join and leave are counted with their own checks (DR-43).
   * - R-1
     - A PWM-driven LED whose pulse straddles the sample edge reads up to 4.7% differently with phase, because the hold path lags vint by about 0.6 us and nothing stops the integration first.
     - Costs accuracy with pulsed light
     - A stop phase (4 cycles, 8 since DR-31) ends the window before the sample edge, with both diodes steered to vcm, and the row ``pulsed_light`` holds the phase error of a 12.8 us pulse to 0.2%.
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
     - The integrators' input pair carries 30 uA on each side (400/2 um since DR-41, 200/1 um before), and the steering switch is an NMOS of 30 um, because its on-resistance adds to 1/gm.
     - Covered: ``pulsed_light`` at every corner, 0.153% at worst (ff, the sign-off run of commit 81f31c7), and the stability bench prints ``integrator_gm_ms`` in every corner and temperature, at least 0.50 mS.
   * - DR-13
     - With the diode on the summing node through reset, its current flows in the reset switch and Cf opens holding I Ron, so the reading depends on T and late light in reset is partly counted.
     - Costs margin
     - The diodes rest off the summing node through reset, so none of their current flows in the reset switch. They were parked on vcm through reset and a settle cycle until DR-41. Since then they rest on their op-amp outputs through a 5-cycle reset, and the window opens on the edge on which reset falls and integrate rises.
     - Covered: the channel and linearity benches run the frame through the sequencer RTL. The model has no term that depends on T, and two rows hold it to the transistors with the extracted core at every corner: ``model_agreement`` at 32 pF and T = 128 us and ``model_agreement_small`` at 8 pF and T = 16 us with 5 nA of dark current, so a reading that moved with T would part them. Each bounds such a term only to its limit of 1%; the former Ron Cf / T would be 0.12% at 8 pF and 16 us. Light that is on as the window opens leaves the op-amp's input error of carrying it on the summing node: ``pulsed_light`` sees it in its pulse split across both edges, and the model now counts it per ampere of light on through the end of reset, from the edge runs of its core deck.
   * - DR-14
     - The summing nodes leak about 80 pA each at ff and 125 C, which cancels in Vdiff only as far as they leak alike, and the steering swap adds one more junction to each.
     - Costs margin
     - Every summing-node switch, the steering swap included, has the same size in both integrators, and the layout draws the two integrators' switches mirrored.
     - Covered: the ``dark_hot`` stretch row at 125 C, the LVS of the drawn core, and the rows ``summing_node_leak`` and ``leak_mismatch``.
   * - DR-15
     - A 1 MOhm bench DC path closes the loop resistively below a few kilohertz, so the flicker noise there is counted at a noise gain of one.
     - Costs margin on the stretch row
     - A bench-only 1 TH inductor, with a series DC source for the full-scale state, is the DC path of each summing node in the noise and stability benches.
     - Covered: both benches print ``vint_offset_mv`` in every state, and ``dc_path_guard`` removes the inductors and sees the noise bench stop.
   * - DR-16
     - The noise estimate counted one kT C at each window edge, the capacitor that joins the summing node. The one that leaves takes kT C too, with the op-amp noise on the summing node frozen in it, and the integrator op-amps' flicker sees a gain of 1 + (Cd + Cpark)/Cf over the frame. Counted in full the estimate was 109.3 uV, 79.23 dB, not 80.2 dB.
     - A stated figure is untrue, and the 80 dB stretch is not shown
     - The noise bench prints kT C for each of the four moves, the frozen op-amp share from .noise of the summing node between 7.8 kHz and the switch edge (100 MHz for the diode, set by the 5 ns gate edge, 60 MHz for the parking capacitor, set by its switch on 8 pF), and the integrator op-amps' flicker scaled to the frame's gain. The dynamic range was earned back on the hold side: 16 pF hold capacitors, which halve the noise band of the S2D stage and the hold (with the 8-cycle stop of DR-31), and hold buffers whose input pairs carry most of their noise current (ota_p re-sized, the P buffer on its own op-amp ota_hold_n).
     - Covered: the row ``dynamic_range`` at tt judges the full estimate. It read 79.2 dB counted in full before the hold changes and 80.2 dB after them (CI run of commit 626b671). With the steering of DR-41 and the checks of DR-43 it reads 81.1 dB, and the other end of the method's spread 81.8 dB (the sign-off run of commit 81f31c7). The parking capacitor stays at 8 pF (DR-32).
   * - DR-17
     - The reset cross-check integrated .noise of the summing node to 10 GHz (106 uV, most of it above any switch edge) and was never compared with the kT C term.
     - A check that checks nothing
     - Every cross-check integrates .noise only up to the switch edge and compares it with its own term in ``benches/noise_shares.tcl``, which fails beyond 30%. 30% still catches a lost integrator or move (41%). Since DR-43 each check takes only its own switches' noise.
     - Covered: the tests ``reset-check-high``, ``reset-check-low``, ``diode-joins-check-high``, ``leaving-plate-higher`` and their neighbours in ``tests/noise_shares.test`` feed the script disagreeing pairs and see it fail.
   * - DR-18
     - The integrators' offset difference reaches Vdiff times 2 (1 + (Cd + Cpark)/Cf), 6.5 at 8 pF against 3.1 at 32 pF, and the offset row ran at 32 pF only.
     - An unmeasured row
     - The row ``offset_small`` judges the zero-light Vdiff at cap_sel 0 beside ``offset`` at 32 pF, both over 32 mismatch samples since DR-41.
     - Covered: both rows at tt (DR-41 gives the figures). The first run, on the transmission-gate switches, read 22.06 mV in one of 8 samples.
   * - DR-19
     - Each summing node leaked about 500 pA at ff and 125 C from the PMOS halves of its switches, and ngspice's mismatch does not vary junction leakage, so a 20% difference between the halves (3.5 mV of Vdiff at 8 pF and 128 us) was never seen.
     - Costs accuracy hot, unstated
     - Every switch of the integrator array is an NMOS alone (DR-33). The residual leak and the Vdiff error of a 20% leak difference are stated in the datasheet.
     - Covered: the row ``summing_node_leak`` judges the net leak of one summing node at 8 pF (bench ``integrator_leak``, -4.03 pA at ff) and the row ``leak_mismatch`` the Vdiff error of a dark frame at 8 pF and 128 us with 20% more leak on the replica, applied by the bench as a current (-0.024 mV at ff), both at every corner of ``signoff/mitlux.toml`` (the sign-off run of commit 81f31c7).
   * - DR-20
     - The largest gate-source voltage reached 3.87 V at ff, 3.6 V and 125 C (3.93 V at -40 C), from the latch node na of the level shifters undershooting vssa when the input falls.
     - Reliability
     - An NMOS keeper on na, gated by nb, holds na until the common-gate pull-down has moved nb. The undershoot fell to 16 to 42 mV in hand runs of the shifter and to 82 mV in the channel at ff, 3.0 V and 125 C (crossings run). An overshoot of na when the input rises, 55 to 78 mV for less than a nanosecond, remains, and the lowest dvdd that toggles at ss rose from 0.86 to 0.93 V.
     - Partly covered: the channel bench prints ``max_gate_source_v`` and names the device, 3.68 V at ff, 3.6 V and 125 C on a level shifter's driver NMOS, its gate na above vdda for less than a nanosecond (the sign-off run of commit 81f31c7). The remaining excursion beyond the rails, at most 83 mV over the crossings, is stated in the datasheet's gate-stress section. Three ways were tried on it (keeper sizes, a cascode on the input pull-down, more capacitance on na), and none brought it to zero, because nb follows the input edge up through the common-gate pull-down and couples into na.
   * - DR-21
     - The supply row counted the level-shifter inputs on dvdd, but the co-simulated sequencer draws no current.
     - A stated figure leaves a part out
     - The flow writes the sequencer's power at its slow and fast corners, and the flow bench prints it as current from dvdd. The datasheet adds it to the supply row.
     - Covered: ``dvdd_current_ua`` of the flow bench, with tests of its reading in ``tests/flow_figures.test``.
   * - DR-22
     - settling compared each held output 2 us after the sample edge with the same output at 10 us, and printed the error against the hold's input without judging it.
     - The bench judges the output against itself
     - error_mv is the worse of the drift between 2 and 10 us and the error of the 2 us read against the hold's input at the sample edge.
     - Covered: the row ``settling`` at every corner, -40 and 125 C.
   * - DR-23
     - The two integrators' summing-node switches sit 332 um apart, so a 1 K difference between them moves Vdiff by 0.87 mV at 8 pF and 128 us through their leakage.
     - Costs dark rejection under a thermal gradient
     - Both switch blocks back to back at the core's axis, the diode pins side by side near it.
     - Open, for the core's redraw. With the NMOS-only switches the leak per node is a few picoamperes (DR-33), which shrinks the gradient's effect by about a hundred.
   * - DR-24
     - No junction of the core has a light shield or guard ring, and light on the replica's summing-node junctions is read as dark current.
     - Breaks dark rejection in light
     - A vssa-tied shield of two metal layers with offset slots over every junction, and a ring round the summing-node switches.
     - Open, for the core's redraw.
   * - DR-25
     - The halves' bottom-plate tracks are not mirrored, vbn runs beside en3b, and the S2D pair is not common centroid.
     - Costs matching
     - A vssa track between the halves, a shield between bias and switch lines, common-centroid pairs with dummies.
     - Open, for the core's redraw.
   * - DR-26
     - The model's input error was fitted at 32 pF and reads 0.28% off at 8 pF and 16 us.
     - The model is wrong at 8 pF
     - A time constant over Cf, fitted from both ramps.
     - Covered: the model's input error is INPUT_TAU I / Cf, the mean of the 32 and 8 pF ramps of the integrator deck, and the row ``model_agreement_small`` holds a frame at 8 pF and 16 us to 1% at every corner. The test ``model_parameters`` (known-input) derives 52 ns from errors of 50 and 54 ns.
   * - DR-27
     - The 32 pF dark leak corrects the 8 pF ramp, so the model's stray capacitance goes negative at ff.
     - The model is wrong at 8 pF hot
     - A dark run at 8 pF, the leak as a summing-node and a bank term, a failure on a negative stray capacitance.
     - Covered: the integrator deck runs dark at 32 and 8 pF, and each light ramp is corrected by its own setting's dark ramp. The model's leak is LEAK_NODE_A plus LEAK_BANK_A for each bank selected. The model takes its capacitance from its core deck, and a negative stray capacitance of either deck fails the bench. The tests ``model_parameters`` known-capacitance and known-leak derive both settings, and negative-stray and negative-stray-integrator fail on 7.9 pF against banks of 8.1 pF.
   * - DR-28
     - The block decks measure absolute voltages, which meas rounds to 1 uV.
     - Block figures are rounded
     - Measure deviations.
     - Covered: the integrator, core and hold decks read vint, vdvcm and the held outputs less vcm, and the swing less vdda, so their figures resolve 0.1 uV at full scale. The dark ramp of the integrator deck reads non-zero at every corner. The deck prints the span it measures and droop is taken over it, 48 us. The design note on the ten printed digits is corrected.
   * - DR-29
     - The agreement row sees little of the model at T = 128 us and no dark current.
     - The agreement row sees little of the model
     - A second agreement frame at 8 pF and 16 us with 5 nA of dark current.
     - Covered: the row ``model_agreement_small``, at most 1% at every corner on Vdiff and on each held output in % of its half of Vdiff, with the frame's window-edge charges, leak and light at the edges in play. DR-13 says what each agreement row covers.
   * - DR-30
     - The hold deck holds its inputs still, so a conducting hold switch barely moves the model's parameters.
     - The planted model fault does not reach the model
     - Swing the hold deck's inputs after the sample edge, and name the model row in the fault.
     - Covered: the hold deck takes its inputs back to vcm 1 us after the sample edge and up again over the next window, as the next frame does, and reads the held value where valid rises. The planted fault ``hold_switch_gate_on_track.patch`` stands in two entries, ``hold_switch_droop`` for ``spec:hold_droop`` and ``hold_switch_model`` for ``spec:model_agreement``, and the configuration's comment says so.
   * - DR-31
     - Halving the hold band doubles the hold path's lag, which a 4-cycle stop no longer lets die out (0.9 to 1.9 mV on settling, 0.23 to 0.47% on pulsed light).
     - Breaks settling and pulsed_light at ss
     - The stop phase is 8 cycles, so a frame is T + 14 cycles and the held time stays T - 2. The sequencer, its bench and every bench's frame times follow.
     - Covered: ``settling`` at every corner, -40 and 125 C, at most 0.296 mV (ff, -40 C, the sign-off run of commit 81f31c7), and ``pulsed_light`` at every corner. The crossings run repeats settling at seven crossings, at most 0.296 mV (``make crossings`` on commit 0bf14c1). A hand run of ``pwm_phase`` at ss and 125 C read 0.138% on the circuit of commit 626b671 and has not been run again.
   * - DR-32
     - 40 uV of steering noise needs a parking capacitor of at most 2.9 pF, while the reset and parked loops fall under 60 degrees below about 5.5 pF, and correlated double sampling adds more noise than it removes.
     - The noise budget cannot be met as first written
     - Steering budgeted at 44 uV with a parking capacitor near 6 pF, correlated double sampling dropped.
     - Not adopted here: the parking capacitor stays at four 2 pF units, because three units cannot be centred in the core's array. Since DR-41 its plate floats through the window and brings back the charge it took, so its two moves add no noise, and steering reads 35.3 uV at tt with 8 pF (the sign-off run of commit 81f31c7). It still counts in the reset term. The stability bench keeps reset and parked at 8 and 32 pF, worst 63.9 degrees at ff and -40 C. Open for the core's redraw, which may size the parking group anew.
   * - DR-33
     - Balancing the PMOS leak into the summing node with NMOS drains would need thousands of square micrometres and holds at one supply only.
     - A balance that cannot hold
     - Every switch of the integrator array is an NMOS alone, since all its conducting terminals sit at vcm. The steering switch is 30 um wide, 255 Ohm at ss and -40 C.
     - Covered: ``integrator_leak`` prints the net leak of a summing node at every corner, -4.03 pA at ff and 125 C (the sign-off run of commit 81f31c7) against +501 pA with the transmission gates, and the LVS of the drawn core in ``signoff/core.toml`` holds the layout to the NMOS-only array.
   * - DR-34
     - Interleaving the lit and covered diodes lets carriers from deep red and near-infrared light reach the covered fingers.
     - The covered diode reads light
     - Diodes side by side on one isotherm, not interleaved, the covered one ringed and covered 20 um past its junction, said in the datasheet.
     - Open, for the core's redraw, which brings pd_lit and pd_dark out side by side.
   * - DR-35
     - The settling and droop rows run on the core and hold joined by schematic wiring, while the macro will route ten switch lines past the hold.
     - Sign-off misses the macro's own wiring
     - settling and droop on the extracted macro once it is LVS clean, density rules on the macro.
     - Open, for the channel macro.
   * - DR-41
     - At cap_sel 0, tt and zero light the 8 samples of ``offset_small`` had a standard deviation of 9.0 mV against the 20 mV limit, so about 3% of parts would fail. The integrators' offset difference reached Vdiff at 2 (1 + (Cd + Cpark)/Cf), 6.5 at 8 pF, because the diode joined the summing node from vcm as the window opened and the parking capacitor as it closed.
     - Yield loss on the offset row
     - Reset lasts 5 cycles and each diode rests on its op-amp's output through it, at the summing node's own level, so it joins the node with no step as the window opens on the edge on which reset falls. The parking capacitor's plate floats through the window and brings back the charge it took. The integrators' offset now reaches Vdiff at 2 at every setting. The integrator op-amp's pair is 400/2 um and the single-to-differential op-amps' pair 200/2 um, four times the area each, and the latter's Miller capacitor 6 pF.
     - Covered: ``offset`` and ``offset_small`` judge 32 fixed-seed samples each on a 16 us window. At tt they read a mean of -0.66 mV, a standard deviation of 2.76 mV and at worst 8.60 mV at 32 pF, and -0.65, 2.76 and 8.62 mV at 8 pF (the sign-off run of commit 8a3f5b1, extracted; the run of commit 81f31c7 drew another set of samples on the drawing before, and read -0.37, 2.21 and 6.52 mV at 32 pF), against 0.91, 4.40 and 11.22 mV and 1.97, 7.35 and 17.56 mV on the circuit before (signoff sim of both benches with 32 samples on commit 1f546da's circuit). The aim of a standard deviation of at most 2 mV and a worst sample of at most 5 mV is not reached. Split over 32 samples at 8 pF before the S2D pair changed, the integrators gave 1.26 mV and the hold 0.91 mV, and the S2D stage alone now gives 1.49 mV (scratch runs, signoff sim at tt).
   * - DR-42
     - The noise bench took the summing node's own capacitance from vint over the summing node at 1 kHz (1.456), where the op-amp's inner nodes add to it, and not where the ratio is flat (1.343 from 1 MHz), so it gave 4.6 pF in place of about 1.0 pF.
     - A stated figure is false
     - The bench reads the ratio at 1 and 4 MHz, stops when the two differ by more than 1%, and takes Cin from the flat value. The 1 kHz ratio is kept only as the gain that .noise applies to the flicker.
     - Covered: the noise bench prints ``summing_node_gain_1meg``, ``summing_node_gain_4meg`` and ``summing_node_cin_pf``, 1.383, 1.380 and 2.26 pF at tt with the pair of DR-41 (the sign-off run of commit 81f31c7).
   * - DR-43
     - The reset cross-check integrated the whole summing node in reset (64% the op-amp, 27% the parking-side switch, 0.07% the reset switch), and the steering switch's channel was counted both in its kT/C term and in the summing-node noise frozen with the diode.
     - A check that cannot show its term
     - Each kT/C term is checked against the noise of its own switches alone, frozen at its own edge from 1/128 us to the switch edge, and the larger of a term and its check counts. The frozen op-amp noise takes the op-amp's own devices only, and the steering switches' live noise is left out of the window's share. The reset check and the join and leave checks of the diode are the three checks left, since the parking capacitor's moves cancel. The diode's checks read well below kT/Cd, because its wide switches have their corner beyond the op-amp's band, so they fail only on an excess. The estimate is printed with the other end of the method's spread, each term and check at the smaller and the flicker at the window's gain.
     - Covered: the noise bench at tt (reset check 33.5 uV against 37.0 uV, the diode's join 7.80 uV and leave 4.80 uV against 18.0 uV, 81.1 to 81.8 dB, the sign-off run of commit 81f31c7), and the tests ``reset-check-high``, ``reset-check-low``, ``reset-check-counts``, ``diode-joins-check-high``, ``diode-joins-check-lower``, ``leaving-plate-higher`` and ``no-switch`` in ``tests/noise_shares.test``.
   * - DR-44
     - The review table's DR-7, DR-8, DR-10 and DR-12, the dark-current curve, the over-range prose, the design notes' model figures and the hold fault's comment described older circuits.
     - A stated figure is false
     - Each figure regenerated from the run of the circuit that lands, or withdrawn.
     - Covered: the README and the datasheet quote the sign-off run of commit 8a3f5b1. The dark-current curve (``make curves``) and the model records (``make records``) were run again on that circuit, and the datasheet's curves drawn from those runs (``make plots``).
   * - DR-45
     - Eleven review cases were open while the README called every row built and met, and the datasheet said that dark current cancels up to 125 C with no caveat.
     - Open cases hidden from the user
     - A section "Known limitations" in the README and in the datasheet gives each open case in one line with what closes it.
     - Covered by the two documents.
