Design notes
============

Each entry is a failure met while the channel was designed, with its cause and the fix. Figures come from hand runs of single blocks unless an entry names a sign-off run.

Op-amps and bias
----------------

ota_n gain at the top of the swing
   At ss, 125 C and 3.0 V with the output at 2.35 V the gain was 75 dB, because the PMOS cascode had only 55 mV of saturation margin. Headroom was moved from the folding source to the cascode (stronger vbcp diode, cascode 80/1 um) and the input pair was lengthened to 2 um. The gain is now 91 dB or more there.

Integrator noise
   The first ota_n gave 20 uV rms at vint and 4.3 uV per root hertz at 1 Hz, dominated by the folding PMOS. Their gate area was quadrupled at the same W/L (108/4 um) and the pair was given 30 of the 45 uA. The integrator noise at vint fell to 14 uV over the 625 kHz band of the hold input.

S2D first-stage cascode at ff and 125 C
   The output PMOS (40/0.5 um) needed only 0.51 V of gate drive at 18 uA, so the first-stage output rose until the PMOS cascode left saturation. The output device is now 24/1 um.

S2D inverter phase margin
   With the lower gm of the new output device and the pole of the 25 kOhm inverter summing node on 200 um2 gates, the inverter margin fell to 59 degrees at ff and 125 C. The input pair was reduced to 50/2 um, Cc to 4 pF and the nulling resistor raised. The worst margin in range is now above 70 degrees.

Nulling resistor below 1/gm
   A 4 kOhm nulling resistor was below 1/gm of the output device at 18 uA, which put the zero in the right half plane (66 degrees, 11 dB gain margin). It is now 7.9 kOhm of rppd.

ota_n mirror cascode at ff and 125 C
   After the mirror current fell to 7.5 uA the mirror-side cascode was 7 mV out of saturation. The vbcn diode was weakened (4/8 um) and the mirror devices narrowed from 20 to 16 um, which leaves 72 mV of margin.

Input gm for the parked diode
   Light that is still on when the window closes leaves Cd (1/gm + Ron) of its current on the parked diode, where gm is the integrator's input gm and Ron the steering switch. For a 12.8 us pulse of 1.25 uA that must stay under 0.2%, so 1/gm + Ron may be at most about 2.5 kOhm. The first ota_n pair (200/2 um at 15 uA each) was put at 0.3 mS in the review of the plan, and a hand run of the same pair at 30 uA still gave only 0.42 to 0.44 mS at 125 C. The pair is now 200/1 um at 30 uA each (tail 60 uA, folding sources 37.5 uA), which gives 0.54 mS at ff and 125 C, 0.66 mS at tt and 0.76 mS at ss and -40 C (signoff sim of the stability bench, schematic). The steering switch is 16 um wide in each polarity, 260 to 390 Ohm at the locked corners, because an 8 um switch reached 1.2 kOhm at ss and 125 C. The supply current rose from 0.383 to 0.474 mA at tt (signoff sim of the channel bench, schematic), because the P hold buffer uses the same ota_n.

Level shifter
-------------

Unequal output delays
   The fall of out waited for the weak latch PMOS to pull its node up, 5.1 ns against 1.7 ns for the rise at ss. A stronger latch PMOS made it worse, because the pull-down then fought it longer. The driver NMOS was sized up against its PMOS and the common-gate pull-down doubled, which gives 3.3 and 3.7 ns.

Toggling at low dvdd
   The first sizing stopped toggling at dvdd = 0.89 V at ss, on the common-gate path whose source sits on the driving cell. Widening the pull-downs to 6 and 12 um lowered the limit to 0.86 V.

Level shifter at its design point (DR-4)
   A 1 MHz transient with a kit buffer cell on dvdd, 0.5 pF on each output, vdda = 3.6 V and -40 C toggles both outputs at dvdd = 1.08 V, with out rising in 3.32 ns and falling in 3.70 ns at ss (2.58 and 3.35 ns at sf). The lowest dvdd that still toggles is 0.86 V at ss and 0.84 V at sf. The falling input edge, through the common-gate device, fails first.

Undershoot at the latch node
   In the channel bench the largest gate-source voltage of any hv device was 3.87 V at ff, 3.6 V and 125 C (3.93 V at -40 C in the crossings run, 3.63 V at tt with 3.3 V). The node is na of each level shifter. When the input falls, xn1 turns off and pushes its channel charge into na while the latch PMOS xp1 is still off, so na fell 0.25 to 0.32 V below vssa for about a nanosecond and put vdda plus that on the gate of the driver PMOS xp3. A cascode on xn1 alone still left 0.13 V. An NMOS keeper on na gated by nb (2/0.6 um) now holds na until xn2 has pulled nb down, which leaves 16 to 42 mV of undershoot over the corners in hand runs of the shifter with a kit buffer driving it. What remains above vdda is the overshoot of na when the input rises, 55 to 78 mV for less than a nanosecond, which nb couples in through xp1 and the keeper while it follows the input up through xn2. The keeper holds na against the latch while nb is only part way down, so the lowest dvdd that still toggles at ss, -40 C and 3.6 V rose from 0.86 to 0.93 V, which leaves 0.15 V below the 1.08 V design point.

Sample-and-hold
---------------

Hold-node leakage
   With a 2 um wide switch PMOS the N hold node at 0.9 to 1.0 V took 22 pA at ff and 125 C, above the 20 pA budget. The leakage is about 11 pA per um of PMOS width, almost independent of the source voltage, and partly gate-induced. The PMOS is now 1 um wide (10 pA on the N side, 4 pA on the P side), at the cost of a switch resistance up to 16 kOhm beside the 50 kOhm input resistor.

Wire loads counted twice
   The hold inputs and the track lines already carry their estimated wire loads in the single-to-differential stage and the channel, so the copies in the hold block were dropped.

Layout of the core
------------------

Dummies on signal nets
   The first op-amp cells had dummy fingers at the row ends tied to the nets beside them. Magic then counted about 76 um2 of dummy junction on each folding node and 73 um2 on the tail node of ota_n, which the schematic does not have. Every dummy is now tied to vdda or vssa, and the input pair of ota_n is a common-centroid row whose ends are real fingers.

Estimated wire loads in LVS
   LVS refuses the ideal capacitors that stood for the wire loads of the drawn blocks. They were dropped from core, integrator and s2d, whose layout now carries the real loads. The loop benches, which open loops inside the core, add the extracted loads by hand instead (signoff run of signoff/core.toml, pex).

Loads on the integrator outputs
   The extracted core puts 731 fF on vint and 742 fF on vdvcm against the 100 fF first estimated (300 fF with the array's own), and 277 fF of that is coupling between the two outputs along the array's parallel bottom-plate tracks. It is common to both integrators and lowers the integrator's crossover. The summing nodes carry 93 fF each, and 3.1 fF of that to the switch lines together.

Core area
   The core is 431 by 476 um against the 450 by 350 um of the plan. The two rows of op-amps are 73 um tall each and do not fit with the 17-line control and bias bus in the 60 um that the capacitor array leaves.

Benches and sequencer
---------------------

No operating point with a 10 GOhm DC path
   With 10 GOhm from vint to each summing node, ngspice found no operating point once both integrators were present. Gmin and source stepping failed, and ngspice silently took a transient operating point with vint 478 mV above vcm at -40 C. With 10 MOhm the same happened in the 8 pF state, 1.7 V off. Both figures come from signoff sim of the stability bench at tt, on the schematic. The 10 mV guard of the bench caught it. Hot, the junction leakage of the summing node (about 80 pA at ff and 125 C) times 10 GOhm would also have moved vint by most of a volt. The DC path became 1 MOhm, with a nodeset on the summing nodes and outputs, and was later replaced by a 1 TH inductor (DR-15), for which the next entry applies.

No operating point at ss and -40 C with the inductor path
   With the 1 TH inductors as the summing nodes' DC path, Newton's method did not converge at ss and -40 C within ngspice's default 100 iterations, gmin and source stepping failed, and ngspice fell back to a transient operating point. The inductors carry no current in that ramp, so vint landed 436 mV off in the integrating state, and the 10 mV guard stopped the stability bench. The loop fixture first allowed 1000 iterations (itl1), which served at the three locked corners with vint within 0.011 mV of its expected value (signoff sim of the stability bench, schematic). In the crossings run, ss at -40 C with the passives at bcs still fell back in the 8 pF integrating state, 1.44 V off, and once the extracted wire loads were added to the fixture the locked ss corner at -40 C failed even the transient operating point (signoff run of signoff/mitlux.toml). More iterations alone (up to 20000) still needed the fallback in some states. The fixture now allows 5000 iterations and puts ngspice's 1 TOhm shunt (rshunt) on every node, and the operating point then converges directly in all eight states at ss and -40 C (signoff sim of the stability bench, schematic).

Phase margin cross-check by a charge step
   The first transient cross-check of the integrating margin put 0.1 pC on the diode. vint first dipped 7 mV through Cf and then overshot by 11.7%, which a second-order loop would read as 56 degrees against the 70 to 73 degrees of the loop gain. The overshoot came from the feedforward through Cf, a right-half-plane zero at gm/Cf (about 3.3 MHz at 32 pF) below the 9 MHz crossover, which is part of the closed-loop response but not of the loop gain. The bench ``integrator_step`` now steps the op-amp's + input by 1 mV, which has no such path, and reads 3.0% overshoot at 32 pF, equivalent to 67.4 degrees, and none at 8 pF (signoff sim of the crossings configuration at tt, schematic).

Leakage read as overshoot
   In the crossings run at ss and 125 C the step cross-check read 62 degrees at 32 pF and 60 degrees at 8 pF, against 77 degrees and more from the loop gain. The summing node's leakage ramps vint by several microvolts per microsecond at 125 C, so the reading 6 us after the step lay below the peak. The bench now subtracts the same run without the step, and reads 1.2% overshoot (70.4 degrees) at 32 pF and none at 8 pF there.

Run time with the extracted core
   Magic extracts every finger of the drawn core as a device of its own, 440 MOS in place of about 80, so each whole-channel bench ran about four times longer than on the schematic (5.8 against 1.5 minutes for the channel bench at tt). In a clean-clone CI run the linearity bench at ss passed signoff's 30-minute limit and gave no value, so the bench got 60 minutes, and CI took 54 minutes on 8 cores. Magic's own merging of parallel devices writes M copies, which share one mismatch draw in ngspice and would overstate the mismatch rows, so it is not used, and on Magic's netlist the KLU solver made the channel bench only 8% faster. Instead ``make extract`` takes Magic's netlist from ``signoff extract`` and ``layout/merge_fingers.tcl`` writes each group of fingers with the same four nets and length as one device with ng set to the finger count, the summed width and the summed junctions, which is how the schematic gives them, and drops the 40 shorted dummies. The kit's mismatch scales with the whole w times l of a device, so a merged device draws the spread of its fingers together. Every capacitor of the extraction is kept. signoff/mitlux.toml names the merged netlist as the core's extraction, and signoff matches it against the schematic. signoff sim of the settling bench at tt and 125 C gave the same figures on both netlists (0.006 mV, held sides 0.100 and -0.351 against -0.352 mV) in 51 s against 167 s, with other runs sharing the machine.

KLU on the merged netlist
   On the merged netlist KLU ran the channel bench at ss in 96 s against 228 s for the default sparse solver, with every printed figure the same (signoff sim of the channel bench, both runs side by side), so the whole-channel and core fixtures now select it. The stability bench ran slower with KLU, and .noise must not use it, so the loop fixture keeps the sparse solver.

CI time
   With the merged netlist, KLU in the transient fixtures, gmin stepping first in the loop fixture and the core's configuration run beside the channel's, a clean-clone CI run took 21 minutes on 8 cores (commit 088033a), against 54 minutes before. The sign-off of the channel took 16 minutes for its rows and 5 minutes for its three planted faults.

Operating point time in the loop benches
   With 5000 Newton steps allowed, the operating point of the loop fixture ran all of them in most states before dynamic gmin stepping found the point, about 11 s each time. The stability bench solves the operating point 40 times (8 states and two injections for each loop), so each run took 7 to 8 minutes, and the planted Miller fault ran it six more times. The fixture now starts with gmin stepping (ngspice's noopiter), which takes 2.6 s. signoff sim of the stability bench at every corner and temperature gave the same margins to the last digit as before, with no transient fallback, in 2 min 23 s on 6 cores.

Single co-simulation run
   d_cosim with Icarus runs once per ngspice session. A deck with both a .tran line and a run command simulated twice and lost every port on the second pass. The whole-channel benches run exactly one transient from their control block.

Start of the first frame
   A two-flop synchroniser releases rst_n, so the first frame starts on the third rising clock edge after rst_n rises (10.5 us in the benches), one cycle later than first assumed. The light and dark steps of the dark and linearity benches were moved into the reset phases that follow from it, and each bench now stops if a step falls outside a reset phase.

Noise analysis with no input
   .noise aborted because the input current source had no AC value. The light source of the fixture now takes an AC magnitude from a parameter, set only by the noise bench, so that the loop-gain runs see no second excitation.

Control-language traps
   In an ngspice if, a ``|`` is read as an output redirect, so conditions use ``or``, and comparisons inside a let use ``gt`` and ``lt``. String comparison in if does not work, so the stability bench numbers its states and loops. A variable inside a vector name is written ``const.$figure``, because ``const.{$figure}`` is not expanded in an expression.

Model bench
   The model bench runs four block decks through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, with a start-up file written into its run folder from the kit's, one thread and ten printed digits. The integrator deck runs a dark ramp at 32 pF and light ramps at 32 and 8 pF, so the effective capacitance comes out as a bank value plus a part common to every setting, which carries the finite loop gain. With ngspice's default six digits the dark ramp of 27 C read exactly zero and the two ramps gave a common part of exactly zero, so the start-up file asks for ten. The hold deck first started tracking 2 us into the run, which left the hold node without a DC path at the operating point, and the supply deck had track low for the same reason. Both failed gmin and source stepping, so both now track from the start.

Model against the extracted core
   The model reads full scale 0.18% above the channel on transistors at tt (0.99821 against 0.99638 V, signoff sim of the model bench). The model takes Cf from the schematic integrator, while the drawn core runs vint's bottom-plate bus beside the bank plates, which puts 73 fF of wiring from vint to the four banks and the summing node in parallel with 32 pF, 0.23% of it. The replica carries the same, so the dark rows do not see it.

Model frame testbench and PWM light before power-up
   The first model record of PWM light read 6.4% low with the pulse split across the window's close. The frame testbench powers the model up at 5 us and set the light there, which cancelled a pulse that had started at 3.5 us and whose tail falls inside the window. The testbench now leaves the light to the PWM source once one is given.

Model decks and control-language strings
   The first integrator deck chose its three runs with string comparisons in an if, which ngspice does not support, so every run was the dark one and the bench stopped on ramps that did not rise. The runs are numbered now, with their names set as string variables.

Icarus and the kit's cell models
   The gate-level runs of the sequencer bench read the kit's standard-cell Verilog, whose ``ifnone`` lines Icarus refuses. The bench works from a copy in its run folder without those lines, which changes no function because every delay there is zero. Icarus also reads ``$isunknown`` of a bit-select with a computed index as 1 whatever the bit holds, so the reset test copies each bit into a variable first.

Crossings
---------

``make crossings`` ran each block's shortest bench once at the crossings that the specification's ranges allow, outside CI. The level shifter and integrator benches and the stability bench simulate schematic blocks (the stability bench with the wire loads of the extracted core), and the channel and settling benches simulate the extracted core. Every figure below comes from that run (``build/crossings``), except the three step cross-checks and the stability case at ss, -40 C and bcs, which were run again by hand with ``signoff sim crossings/crossings.toml`` after the fixes in the entries above. The rows that the specification gives at typical alone (full_scale_typical, supply_current, dynamic_range) are not judged at a crossing.

.. list-table::
   :header-rows: 1
   :widths: 22 16 44 18

   * - Case
     - Bench
     - Figure
     - Outcome
   * - Level shifter, ss, -40 C, vdda 3.6 V, dvdd 1.08 V
     - level_shifter
     - Both outputs toggle at 1 MHz into 1 pF, rise 5.58 ns, fall 4.18 ns, skew 1.40 ns
     - Works
   * - Level shifter, sf, -40 C, vdda 3.6 V, dvdd 1.08 V
     - level_shifter
     - Both outputs toggle, rise 4.26 ns, fall 3.79 ns, skew 0.47 ns
     - Works
   * - Integrating margin by step, tt, 27 C
     - integrator_step
     - 3.0% overshoot at 32 pF (67.4 degrees equivalent), none at 8 pF. The loop gain gives 70.5 to 73.5 degrees at tt.
     - Agrees within the second-order estimate
   * - Integrating margin by step, ss, 125 C
     - integrator_step
     - 1.2% overshoot at 32 pF (70.4 degrees), none at 8 pF, against 77.2 degrees from the loop gain
     - Agrees. The first run read leakage drift as overshoot, see above.
   * - Integrating margin by step, ff, -40 C
     - integrator_step
     - 4.6% overshoot at 32 pF (65.2 degrees), none at 8 pF, against 66.2 degrees from the loop gain
     - Agrees
   * - Integrator alone, ff, 8 pF, zero light, 27 C and 125 C
     - integrator_leak
     - vint drifts -0.08 mV at 27 C and -8.82 mV at 125 C over the 128 us window, about 550 pA out of the summing node hot
     - Recorded, see below
   * - Stability with the parked states, ss, 3.0 V, 125 C
     - stability
     - Integrator 77.2, follower 91.3, inverter 82.9, buffers 72.1 degrees, input gm 0.52 mS
     - Met
   * - Stability, ff, 3.0 V, 125 C
     - stability
     - 74.1, 80.5, 76.0 and 70.0 degrees, gm 0.54 mS
     - Met
   * - Stability with the parked states, ff, 3.6 V, -40 C
     - stability
     - 66.2, 92.9, 80.8 and 68.3 degrees, gm 0.80 mS
     - Met
   * - Stability, tt, passives at wcs
     - stability
     - 72.0, 100.9, 86.8 and 71.1 degrees
     - Met
   * - Stability, tt, passives at bcs
     - stability
     - 71.1, 86.6, 78.4 and 69.4 degrees
     - Met
   * - Stability, ss, -40 C, passives at bcs
     - stability
     - First run stopped at the operating-point guard. After the fix, 75.0, 91.3, 80.4 and 68.7 degrees
     - Mended, then met
   * - Stability, ff, 125 C, passives at wcs
     - stability
     - 71.7, 93.0, 83.5 and 71.8 degrees
     - Met
   * - Settling at the seven process, supply and passive crossings above
     - settling
     - Worst held-output error 2 us after the sample edge 0.009 mV (ff, 125 C, wcs), the others 0.0004 to 0.0078 mV
     - Met
   * - Full scale at the same seven crossings
     - channel
     - 0.906 V (ss at 125 C, tt with wcs, ff at 125 C with wcs) to 1.107 V (ff at 3.0 V and at -40 C, tt with bcs, ss at -40 C with bcs), supply current 0.472 to 0.476 mA
     - Met
   * - Gate stress at ff, 3.6 V, -40 C
     - channel
     - max_gate_source_v 3.93 V, max_drain_source_v 3.66 V, from the level-shifter drivers
     - Recorded for the datasheet (DR-6)

Summing-node leakage at ff and 125 C
   The integrator-alone case shows about 550 pA leaving each summing node at 8 pF, seven times the 80 pA that the first transistor run measured. At 8 pF three deselected bank switches, the parking switch and the reset switch are off with vdda on their PMOS gates, 36 um of PMOS on the node, and their leakage is partly gate-induced. The drift is common to both integrators, so it cancels in Vdiff to the matching of the two summing nodes, and no row misses it. It is 1.8% of the 0.5 V swing at 8 pF and 128 us, so the datasheet must state it as the hot limit of the longest window at the smallest capacitor.

Findings for the plan
---------------------

Inverter output range
   With 17 uA through R1 (vint at 2.35 V and vdvcm at 1.5 V) outn reaches 0.65 V, below the 0.9 V that the plan gives. The inverter keeps 67 degrees and 83 dB of loop gain there at ff and 125 C, and the N hold buffer covers 0.9 to 1.85 V only, so such a reading is beyond the hold's range.

Hold lag
   The S2D and hold lags make the held Vdiff 3.0 mV low at tt and 4.3 mV low at ss and 125 C for a full-scale ramp, which uses most of the -0.5% budget for the window shortening.
