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
   With the lower gm of the new output device and the pole of the 25 kOhm inverter summing node on 200 um2 gates, the inverter margin fell to 59 degrees at ff and 125 C. The input pair was reduced to 50/2 um, Cc to 4 pF and the nulling resistor raised, which gave above 70 degrees in range. The pair grew again for offset, with 6 pF (S2D pair for offset, below).

Nulling resistor below 1/gm
   A 4 kOhm nulling resistor was below 1/gm of the output device at 18 uA, which put the zero in the right half plane (66 degrees, 11 dB gain margin). It is now 7.9 kOhm of rppd.

ota_n mirror cascode at ff and 125 C
   After the mirror current fell to 7.5 uA the mirror-side cascode was 7 mV out of saturation. The vbcn diode was weakened (4/8 um) and the mirror devices narrowed from 20 to 16 um, which leaves 72 mV of margin.

Input gm for the parked diode
   Light that is still on when the window closes leaves Cd (1/gm + Ron) of its current on the parked diode, where gm is the integrator's input gm and Ron the steering switch. For a 12.8 us pulse of 1.25 uA that must stay under 0.2%, so 1/gm + Ron may be at most about 2.5 kOhm. The first ota_n pair (200/2 um at 15 uA each) was put at 0.3 mS in the review of the plan, and a hand run of the same pair at 30 uA still gave only 0.42 to 0.44 mS at 125 C. The pair then became 200/1 um at 30 uA each (tail 60 uA, folding sources 37.5 uA, and 400/2 um since DR-41), which gave 0.54 mS at ff and 125 C, 0.66 mS at tt and 0.76 mS at ss and -40 C (signoff sim of the stability bench, schematic). The steering switch is 16 um wide in each polarity, 260 to 390 Ohm at the locked corners, because an 8 um switch reached 1.2 kOhm at ss and 125 C. The supply current rose from 0.383 to 0.474 mA at tt (signoff sim of the channel bench, schematic), because the P hold buffer uses the same ota_n.

Integrator pair for offset (DR-41)
   Once the steering no longer multiplied it, the integrators' offset reached Vdiff at 2. The pair of ota_n became 400/2 um (20 fingers of 20 um), four times the area at the same W/L, so the input gm stays near weak inversion (at least 0.50 mS at 125 C). A scratch run of each op-amp as a unity-gain follower over 32 fixed-seed samples at tt (signoff sim, schematic) read a spread of 0.733 mV before and 0.376 mV after. The longer pair has a higher output resistance, so the Miller part of its gate-drain overlap raises the summing node's capacitance below about 300 kHz. vint over the summing node at 1 kHz rose from 1.46 to 1.75, while the flat part from 1 MHz reads 1.38 (Cin of 2.26 pF). The core grew by 10 um to 431 by 486 um, and the integrator's worst margin fell from 65.9 to 63.9 degrees (ff, -40 C).

S2D pair for offset (DR-41)
   With the integrators' part down, the single-to-differential stage set the offset. Driven from ideal sources at vcm it read a spread of 3.45 mV in Vdiff over 32 samples, each op-amp about 1.0 mV unloaded, since both offsets reach Vdiff at 2 (scratch runs, signoff sim at tt, schematic). The pair became 200/2 um, 20 fingers of 10 um in the drain order of ota_n's pair. In those runs the draws of a pair with an even finger count did not follow those with an odd count (a correlation of 0.3 to 0.4, against 0.98 for the same parity), so the two pairs are compared on their spreads, and at the same parity the new pair reads 0.54 times the old. The larger gate puts a pole on the inverter's 25 kOhm summing node. With the 4 pF Miller capacitor the inverter kept only 58.7 degrees at ff and -40 C once the loop fixture carried the new extraction's wire loads (96 fF on mid against 37 fF), so the Miller capacitor is now 6 pF (63.2 um on a side), and the inverter keeps 68.2 degrees and the follower 79.5 degrees at worst. A 100/4 um pair would have kept 65.8 degrees with 4 pF, but it drew a 20% larger spread and its common-centroid row cannot end in one finger of each device.

Level shifter
-------------

Unequal output delays
   The fall of out waited for the weak latch PMOS to pull its node up, 5.1 ns against 1.7 ns for the rise at ss. A stronger latch PMOS made it worse, because the pull-down then fought it longer. The driver NMOS was sized up against its PMOS and the common-gate pull-down doubled, which gives 3.3 and 3.7 ns.

Toggling at low dvdd
   The first sizing stopped toggling at dvdd = 0.89 V at ss, on the common-gate path whose source sits on the driving cell. Widening the pull-downs to 6 and 12 um lowered the limit to 0.86 V.

Level shifter at its design point (DR-4)
   A 1 MHz transient with a kit buffer cell on dvdd, 0.5 pF on each output, vdda = 3.6 V and -40 C toggles both outputs at dvdd = 1.08 V, with out rising in 3.32 ns and falling in 3.70 ns at ss (2.58 and 3.35 ns at sf). The lowest dvdd that still toggles is 0.86 V at ss and 0.84 V at sf. The falling input edge, through the common-gate device, fails first.

Undershoot at the latch node
   In the channel bench the largest gate-source voltage of any hv device was 3.87 V at ff, 3.6 V and 125 C (3.93 V at -40 C in the crossings run, 3.63 V at tt with 3.3 V). The node is na of each level shifter. When the input falls, xn1 turns off and pushes its channel charge into na while the latch PMOS xp1 is still off, so na fell 0.25 to 0.32 V below vssa for about a nanosecond and put vdda plus that on the gate of the driver PMOS xp3. A cascode on xn1 alone still left 0.13 V. An NMOS keeper on na gated by nb (2/0.6 um) now holds na until xn2 has pulled nb down, which leaves 16 to 42 mV of undershoot over the corners in hand runs of the shifter with a kit buffer driving it, and 82 mV in the channel at ff, 3.0 V and 125 C (crossings run). What remains above vdda is the overshoot of na when the input rises, 55 to 78 mV for less than a nanosecond, which nb couples in through xp1 and the keeper while it follows the input up through xn2. The residue is a capacitive kick and was not mended: a cascode on xn1 with the keeper still left 22 to 54 mV of overshoot, and 20 fF more on na, which slows the fall of out by 2 ns, still left 28 to 69 mV over the corners. The keeper holds na against the latch while nb is only part way down, so the lowest dvdd that still toggles at ss, -40 C and 3.6 V rose from 0.86 to 0.93 V, which leaves 0.15 V below the 1.08 V design point.

Sample-and-hold
---------------

Hold-node leakage
   With a 2 um wide switch PMOS the N hold node at 0.9 to 1.0 V took 22 pA at ff and 125 C, above the 20 pA budget. The leakage is about 11 pA per um of PMOS width, almost independent of the source voltage, and partly gate-induced. The PMOS is now 1 um wide (10 pA on the N side, 4 pA on the P side), at the cost of a switch resistance up to 16 kOhm beside the 50 kOhm input resistor.

Wire loads counted twice
   The hold inputs and the track lines already carry their estimated wire loads in the single-to-differential stage and the channel, so the copies in the hold block were dropped.

Noise band of the hold
   Counted in full (DR-16 below), the estimate was 109.3 uV, 79.23 dB, under the 80 dB stretch row (signoff sim of the noise bench at tt on the circuit of commit 13a6572, schematic with wire loads). The hold capacitors were doubled to 16 pF (eight 2 pF units a side) behind the same 50 kOhm, which halves the noise band of the single-to-differential stage and the kT C of the hold and gave 79.95 dB. The lag of the hold path doubles with it, so the stop phase became 8 cycles (see the frame entry below).

Hold buffer noise
   The N buffer (ota_p) put 33 uV into Vdiff, most of it from its folding sinks. Four tail units and 2.5-unit sinks alone gave only 31.8 uV (79.98 dB), because the 100/2 um pair then left weak inversion at 20 uA. A 300/1 um pair on the same currents gave 27.2 uV and 80.09 dB. A 300/0.5 um pair gave 26.2 uV, but L stayed at 1 um for matching and flicker. The P buffer used ota_n, which is shared with the drawn integrators, so it got its own op-amp ota_hold_n: four tail units, a 400/1 um pair and 2.5-unit folding sources, 25 uA less than ota_n, 23.9 uV and 80.15 dB. A 12/12 um mirror there cut the buffer's margin to 63.4 degrees at ff and -40 C, so the mirror stayed at 16/8 um (66.9 degrees) for 0.3 uV more noise. Every run is signoff sim of the noise and stability benches, schematic with wire loads.

Layout of the core
------------------

Dummies on signal nets
   The first op-amp cells had dummy fingers at the row ends tied to the nets beside them. Magic then counted about 76 um2 of dummy junction on each folding node and 73 um2 on the tail node of ota_n, which the schematic does not have. Every dummy is now tied to vdda or vssa, and the input pair of ota_n is a common-centroid row whose ends are real fingers.

Estimated wire loads in LVS
   LVS refuses the ideal capacitors that stood for the wire loads of the drawn blocks. They were dropped from core, integrator and s2d, whose layout now carries the real loads. The loop benches, which open loops inside the core, add the extracted loads by hand instead (signoff run of signoff/core.toml, pex).

Loads on the integrator outputs
   The extracted core puts 731 fF on vint and 742 fF on vdvcm against the 100 fF first estimated (300 fF with the array's own), and 277 fF of that is coupling between the two outputs along the array's parallel bottom-plate tracks. It is common to both integrators and lowers the integrator's crossover. The summing nodes carry 93 fF each, and 3.1 fF of that to the switch lines together.

Core area
   The core is 431 by 486 um against the 450 by 350 um of the plan (431 by 476 um before the integrator pair of DR-41). The two rows of op-amps are 73 and 83 um tall and do not fit with the 17-line control and bias bus in the 60 um that the capacitor array leaves.

Substrate ties of the integrator op-amp (LU.b)
   The kit's latch-up rule LU.b asks that every part of N+ Activ outside NWell lie within 20 um of a substrate tie. In ota_n the input pair's 20 um fingers stood between the cell's bottom and middle substrate rails, 46 um apart, so the top 3 um of the pair and the bottom 2 um of the tail lay up to 23.1 um from a tie, four areas in the core. signoff's DRC runs the kit's deck, whose LU.b flags only an N+ shape of which no part lies within 20 um, so the sign-off runs passed it. The pair now sits 1 um lower and a 0.6 um vssa strip runs between the pair and the tail, on the cell's four vssa trunks, with the cell's size and pins unchanged. The pair's gate lines now run 0.35 um from the bottom rail, which adds 1.5 fF to each summing node (168.0 against 166.5 fF in Magic's extraction) and 20 fF to vcm. The loop fixture keeps 167 fF on each summing node, within 1 fF of it, and in the sign-off run of commit 8a3f5b1 every row's worst figure reads as the datasheet gave it before to the printed digit, except the mismatch rows (see Mismatch draws and the netlist's order) and the core's own row (0.0022 mV at tt, where it read 0.003 mV at ff). A KLayout run of LU.b and LU.a on every part of the diffusion, outside CI, finds no N+ part outside NWell beyond 20 um of a substrate tie and no P+ part in NWell beyond 20 um of a well tie on the layout of commit 8a3f5b1. The kit's whole deck, run on the core before and after the strip, reports the same rules, all of them density rules, which signoff judges only on cells marked for density.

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
   With the merged netlist, KLU in the transient fixtures, gmin stepping first in the loop fixture and the core's configuration run beside the channel's, a clean-clone CI run took 21 minutes on 8 cores (commit 088033a), against 54 minutes before. The sign-off of the channel took 16 minutes for its rows and 5 minutes for its three planted faults. With the 8-cycle stop, the offset row at 8 pF and the two leak rows, a clean-clone CI run took 26 minutes (commit 626b671, with ``make records`` sharing the machine), the channel's rows 20 minutes of it and its faults 5 minutes. The run of the commit before, without the leak rows, took 21 minutes on an idle machine. With the offset rows at 32 samples each and the larger pairs, ``make signoff`` took 31 minutes in the working tree of commit 81f31c7 (the channel's rows 25 minutes, its faults 5 minutes, the core's configuration beside them), with scratch runs of single decks sharing the machine for a few minutes.

Operating point time in the loop benches
   With 5000 Newton steps allowed, the operating point of the loop fixture ran all of them in most states before dynamic gmin stepping found the point, about 11 s each time. The stability bench solves the operating point 40 times (8 states and two injections for each loop), so each run took 7 to 8 minutes, and the planted Miller fault ran it six more times. The fixture now starts with gmin stepping (ngspice's noopiter), which takes 2.6 s. signoff sim of the stability bench at every corner and temperature gave the same margins to the last digit as before, with no transient fallback, in 2 min 23 s on 6 cores.

Single co-simulation run
   d_cosim with Icarus runs once per ngspice session. A deck with both a .tran line and a run command simulated twice and lost every port on the second pass. The whole-channel benches run exactly one transient from their control block.

Start of the first frame
   A two-flop synchroniser releases rst_n, so the first frame starts on the third rising clock edge after rst_n rises (10.5 us in the benches), one cycle later than first assumed. The light and dark steps of the dark and linearity benches were moved into the reset phases that follow from it, and each bench now stops if a step falls outside a reset phase.

Noise analysis with no input
   .noise aborted because the input current source had no AC value. The light source of the fixture now takes an AC magnitude from a parameter, set only by the noise bench, so that the loop-gain runs see no second excitation.

Control-language traps
   In an ngspice if, a ``|`` is read as an output redirect, so conditions use ``or``, and comparisons inside a let use ``gt`` and ``lt``, because a ``>`` there is a redirect too (the offset read stopped on it). String comparison in if does not work, so the stability bench numbers its states and loops. A variable inside a vector name is written ``const.$figure``, because ``const.{$figure}`` is not expanded in an expression.

Model bench
   The model bench runs its block decks through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, with a start-up file written into its run folder from the kit's and one thread. With ngspice's default six digits the dark ramp of 27 C read exactly zero and the two ramps gave a common capacitance of exactly zero, and the start-up file was set to print ten digits, which this note once said had mended it. It had not (DR-28): meas keeps seven significant digits of each reading, so a difference of two absolute voltages near 2 V is quantised at 1 uV, and the dark ramp still read 0 at tt and ss in the sign-off run of commit 81f31c7. The decks now read deviations, vint and each held output less vcm and the swing less vdda, which resolve 0.1 uV at full scale and far less near zero: the dark ramp at 32 pF over 126 us reads 0.47 uV at tt and 8.2 nV at ss (hand runs of the integrator deck). The hold deck first started tracking 2 us into the run, which left the hold node without a DC path at the operating point, so it tracks from the start.

Model against the extracted core
   Until the model's revision the model took Cf from the schematic integrator and read full scale 0.17% above the channel on transistors at tt (0.99792 against 0.99619 V, model bench in the sign-off run of commit 81f31c7). The drawn core runs vint's bottom-plate bus beside the bank plates, which adds 74 fF to 32 pF (32.142 against 32.068 pF at tt), and its wiring moves the window-edge charges more: at 8 pF the schematic integrator leaves 14.9 fC on Cf as the window opens and 16.7 fC as it closes, the drawn core 8.9 and 26.4 fC. The first model run of the frame at 8 pF and 16 us with those charges read the held outputs 2.3 and 1.6 mV above the transistors at ss, 0.52% of a side's half of Vdiff. The model bench now takes Cf and the edge charges from a deck of its own on the drawn core, with 16 us windows at each setting and the sparse solver, whose single-ended readings KLU would bend (see KLU and single-ended drift). The integrator alone gives the leak, the input error and the swing. With Cf from the core the full-scale frame read 0.058% low at tt, and the frame at 8 pF 0.24% low on Vdiff, before the light at the edges below (hand runs of the model bench).

Window-edge charges of each setting
   The integrator deck's dark runs at every setting read the charge of the window's open as 14.9, 7.4, 3.1 and 0.2 fC at 8, 16, 24 and 32 pF (tt, schematic integrator), not one charge. The switches' charge at the open divides between the diode and the op-amp output, which the deselected banks load with up to 24 pF. The model carries an opening and a closing charge for each of the four settings, from the core deck.

Opening charge and the order of the edges
   The first core deck drove reset and integrate with 5 ns ramps through 50 Ohm, as the block decks do, and its replica integrator's step at the open at 8 pF read 1.74 mV above the replica's in the channel's frame at ss (1.55 against -0.19 mV over the first microsecond, with the same 5 nA of dark current and the same level before the edge to 0.01 uV). In the channel the sequencer's lines come through the kit's buffers, and reset falls at the core 0.47 ns after integrate rises; in the deck it fell 0.10 ns before. With the lines driven through sg13g2_buf_1 from 2 ns ramps, as the sequencer's drive gives them, reset fell 0.46 ns after integrate and the deck's step read -0.21 mV. So about half a nanosecond of skew between the two lines moves the charge of the open by some 15 fC at 8 pF, 1.7 mV on each integrator. Both integrators share the lines, so Vdiff does not see it, but the held outputs' common level does, and the drawn channel's routing of reset and integrate should keep their skew at the core as it is in this frame.

Light on at the window's edges
   The model counted only the diode's own input error at the edges, so the core deck's runs with light on throughout read 4.3 mV below the model 1 us after the open at 32 pF and 1 uA (tt). Through reset the op-amp output carries the diode's current, so vint sits 1.6 mV per uA below vcm there. The first fit took the light's charge at the open from the reading 1 us after it and at the close from the closing step, -36 and +68 fC per uA at 32 pF, and applied each to the light on at that edge. It matched a PWM pulse split across both edges on transistors (+0.126% against +0.137% at tt), but read a pulse that starts on the open 0.28% low where the transistors read it 0.026% low, and a pulse that starts on the close 0.53% high where the transistors read +0.020% (a run of the pwm_phase deck with those pulses, tt, extracted core). The reading 1 us after the open is not yet the open's whole share, and the split between the two edges was wrong, though their sum was right. The core deck now runs light that is on through reset and goes off 8 us into the window, and takes the open's share from the level after the close, +30 fC per uA at 32 pF and +25 fC at 8 pF (tt). A run with light that comes on 8 us before the close gave +1.4 fC per uA at both settings, which with the open's share adds up to the +32 fC of light on throughout at 32 pF but 4 fC short of it at 8 pF, so the close's share is now the total of the light run less the open's. The model gives the open's share to light that was on through the end of reset and the close's to light on just after it, so a pulse that starts on the open or stops on the close leaves neither.

Noise deck at 8 pF
   The model bench's run of the noise deck at 8 pF stopped on its flatness check: the summing node's gain read 2.543 at 1 MHz and 2.589 at 4 MHz at tt, 1.8% apart against the 1% that holds at 32 pF. At 8 pF the bank switch's pole lies four times lower. The check is now on the two readings of Cin, at most 0.43 pF apart at 32 pF, which is the former 1% there, and 0.6 pF at 8 pF, where they read 0.37 pF apart at tt and 0.44 pF at ff. The larger reading is kept, so the reset term is at most 1.5% high there.

Hold deck's last reading
   Once the hold deck's inputs swung after the sample edge, its last reading, 50 us after the edge, fell on the end of both the run and the input waveform, and ngspice stopped it as out of interval. The run goes 2 us further.

Core deck's supply ramp at ss
   The first core deck ramped its supplies from zero as the channel's fixture does, and stopped at ss and -40 C on "timestep too small" at vdda in its second run, with and without a 1 TOhm shunt on every node. The deck now starts with its supplies on and reset high, from the operating point of reset, and opens its window after 5.5 us.

Sequencer bench and the model's input error
   The first sign-off run of the fitted model failed the row sequencer_bench with four misses: the self-checking bench around the model read the held Vdiff at 8 pF and 16 us 0.375% low against its tolerance of 0.3%. The model's input error now goes as INPUT_TAU I / Cf, which at its default of 48 ns takes 0.375% off there, where the former INPUT_R took 0.13%. The bench judges the frame and not the analog path, so it runs the model with INPUT_TAU at zero and keeps 0.3%, which still catches one cycle of the longest window (0.8%): the planted fault window_one_short gave 224 misses (signoff sim of the sequencer bench with the patch applied to a copy).

Model bench time
   With its core deck, its noise runs and its second frame, the model bench ran its decks one after another in 5.6 to 7.6 minutes a corner in the first sign-off run of the fitted model, and the planted hold fault, which runs the model row at every corner, made the faults check 11 minutes long after 26 minutes of rows. The decks share no result, so the bench now runs them in three lanes at once, each lane one deck after another on one thread: both transistor frames with the hold and stage decks, the core deck, and the integrator deck with both noise runs. In the sign-off run of commit de80c48 the bench took 175 s at tt, 298 s at ss and 171 s at ff, the rows 22 minutes and the faults 4 minutes, with ``make records`` sharing the machine for the first 16 minutes. The integrator's light runs use a window of 16 us at that window's full scale, since the input error goes with the slope alone, and only its dark runs keep 128 us for the leak. The offset reads stop at 43 us, 1.5 us after valid rises, instead of 52 us, and gave the same samples to the last digit (signoff sim of the offset bench, samples 1 and 2).

Planted hold fault after a comment changed
   The hold switch's patch still carried the hold capacitor's comment from before the hold band was halved, and ``git apply --check`` refused it. The patch is rewritten against the schematic, with the same one-net slip.

Model frame testbench and PWM light before power-up
   The first model record of PWM light read 6.4% low with the pulse split across the window's close. The frame testbench powers the model up at 5 us and set the light there, which cancelled a pulse that had started at 3.5 us and whose tail falls inside the window. The testbench now leaves the light to the PWM source once one is given.

Model decks and control-language strings
   The first integrator deck chose its three runs with string comparisons in an if, which ngspice does not support, so every run was the dark one and the bench stopped on ramps that did not rise. The runs are numbered now, with their names set as string variables.

Icarus and the kit's cell models
   The gate-level runs of the sequencer bench read the kit's standard-cell Verilog, whose ``ifnone`` lines Icarus refuses. The bench works from a copy in its run folder without those lines, which changes no function because every delay there is zero. Icarus also reads ``$isunknown`` of a bit-select with a computed index as 1 whatever the bit holds, so the reset test copies each bit into a variable first.

Noise counted in full (DR-16, DR-17)
   The noise bench counted one kT C at each window edge. It then counted all four steering moves and the op-amp noise on the summing node that each leaving capacitor takes with it, from .noise of the summing node between 7.8 kHz (slower noise is the flicker, counted at the frame's gain) and the switch edge: 100 MHz for the diode, whose gate edge of about 5 ns is tighter than its switch on 10 pF, and 60 MHz for the parking capacitor, whose 527 Ohm switch on 8 pF is tighter than the edge. The window's noise gain, measured in the deck, is 1.456 at 32 pF, so the summing node carries 4.6 pF besides the diode and Cf, not the 1 pF taken before, which raised the reset term from 36.4 to 38.0 uV. The cross-checks stop at the switch edge and fail beyond 30%. Reset reads 25% above its kT C term, and the plates of the leaving capacitors read 26% below kT C plus the frozen share, because the switch's own noise is in both terms, so the estimate is on the safe side. A lost integrator or move (41%) still fails the check. The 1 kHz capacitance and the reset check were later found wrong (DR-42, DR-43), and the entry on the noise on the new steering gives what replaced them.

Frame for the doubled hold lag
   With 16 pF hold capacitors the hold path lags about twice as long, so the stop phase is 8 cycles and a frame T + 14 cycles. The held time stays T - 2 cycles, because track still rises 8 cycles before the window closes. In the CI run of commit 626b671 the settling row reads at most 0.297 mV (ff, -40 C, the N side against its input at the sample edge), pulsed_light at most 0.112% (ff), and a hand run of pwm_phase at ss and 125 C reads 0.138% (signoff sim, extracted).

Leak-difference bench in the longer stop
   The bench ``leak_mismatch`` was written for the 4-cycle stop and read the replica's drift at the window's close, 4 us before the sample edge. With the 8-cycle stop that read fell 4 us into the stop, after the steering switches had injected their charge, and the bench read 92 pA of leak at tt. Both reads now sit 1 us inside the window, and the bench reads -0.078 pA at tt and -2.88 pA at ff (signoff sim, extracted).

Offset at 8 pF (DR-18)
   The first run of the row offset_small, on the transmission-gate switches and the old hold buffers, missed in one of its 8 samples, 22.06 mV at tt against 20 mV. A fit over both capacitor settings gave about -3.2 mV of offset difference between the integrator op-amps and -1.4 mV from the rest, so the integrators' part, multiplied by 6.5 at 8 pF, set it. With the NMOS-only switches and the re-sized hold op-amps the CI run of commit 626b671 read at most 17.6 mV at 8 pF and 11.2 mV at 32 pF, a standard deviation of 9.0 mV at 8 pF over 8 samples.

Offset by the steering (DR-41)
   The same circuit over 32 samples on a 16 us window read a mean of 1.97 mV, a standard deviation of 7.35 mV and at worst 17.56 mV at 8 pF, and 0.91, 4.40 and 11.22 mV at 32 pF (signoff sim of offset and offset_small at tt with 32 samples, extracted, on the circuit of commit 1f546da). The diode and the parking capacitor each joined the summing node from vcm once a window, so each moved C times the op-amp's offset onto Cf. Two changes take that out. Reset now lasts 5 cycles and the window opens on the edge on which it falls, with no settle cycle, and through reset each diode rests on its op-amp's output (xdparkn and xdrestn in series), which is shorted to the summing node and so sits at its level, offset included. Through the stop and gap the diode rests on vcm through xdparkn and xdvcmn, gated by resetb, which had driven nothing since the array became NMOS-only. The parking capacitor's plate is no longer held at vcm in the window. It floats and brings back at the close the charge it took at the open. The first cut read a mean of 0.15 mV and a standard deviation of 3.49 mV at 8 pF and 3.48 mV at 32 pF, the same at both settings as intended (signoff sim, 32 samples). The rest was the op-amps, and the larger pairs above bring it to 2.20 mV at 8 pF and 2.21 mV at 32 pF (the sign-off run of commit 81f31c7). That is just above the aim of 2 mV, and the worst sample, 6.54 mV at 8 pF, is above the aim of 5 mV. Split over 32 samples at 8 pF before the S2D pair changed, the integrators gave 1.26 mV and the hold 0.91 mV, and the S2D stage alone now gives 1.49 mV (scratch runs, signoff sim at tt). Larger folding sources and mirrors in opamp_s2d and ota_n, and larger pairs in the hold buffers, would take the rest, the integrators' part with the core's redraw.

Mismatch draws and the netlist's order
   ngspice draws the kit's mismatch for each device in the order of the netlist, and Magic writes the core's devices in an order that follows the drawing. The substrate strip of ota_n (see Substrate ties of the integrator op-amp) left the circuit as it was but reordered the extraction, so every mismatch row drew another set of samples. At 32 pF the 32 samples of offset moved from a mean of -0.37 mV, a standard deviation of 2.21 mV and a worst of 6.52 mV (sample 11) to -0.66, 2.76 and 8.60 mV (sample 20), and at 8 pF from -0.36, 2.20 and 6.54 mV to -0.65, 2.76 and 8.62 mV. The worst of the 8 dark-rejection samples moved from 0.010 mV (sample 6) to 0.0096 mV (sample 8). (Sign-off runs of commits 81f31c7 and 8a3f5b1, extracted.) An estimate of a standard deviation from 32 samples has a spread of about 13%, so two independent sets differ by 0.55 mV or more about one time in five. Pooled, the 64 samples at 32 pF give about 2.5 mV. The finger merge keeps Magic's order, so a later change to the drawing can move these rows again.

Light in reset with the diode on the output
   In the first cut of the new steering xdparkn was 6 um and xdrestn 3 um. A PWM pulse split across both window edges then read 0.27% above the same pulse mid-window (signoff sim of pwm_phase at tt, extracted), against the project's 0.2%. Through reset the diode's current flows in those two switches, and their drop of about 5 mV at 1.25 uA joined the summing node with the diode. Both are now 30 um, like the steering switch. What remains is the op-amp's input error of carrying the diode's current on its output, about I/gm, which the parking capacitor and the summing node's own capacitance keep as reset opens. The split pulse reads 0.153% high and the worst phase is 0.153% (ff, the sign-off run of commit 81f31c7), against 0.112% before the change. The same first-cut run once stopped with "time reversal in Icarus Shim VPI" from d_cosim at 441.5 us, where the light's edge, the fall of reset and the rise of integrate meet. It did not recur in the runs after the switches were widened.

Noise on the new steering (DR-42, DR-43)
   The noise bench now takes the summing node's own capacitance from vint over the summing node at 1 and 4 MHz, where the ratio is flat, and stops when the two differ by more than 1%. The 1 kHz ratio, 1.456 on the old pair, had given 4.6 pF in place of 1.0 pF. Each kT C term is checked against its own switches' noise frozen on its own node, and the larger counts. With the 30 um parking-path switches the diode's join check reads 7.80 uV and its leave check 4.80 uV against the 18.0 uV of kT Cd, because those switches' corner lies beyond the op-amp's band and the charge divides between Cd and the capacitance on the far side, so both diode checks fail only on an excess. The reset check reads 33.5 uV against 37.0 uV. The op-amp noise that reset freezes is a term of its own, 33.6 uV, because the diode takes the reset level with it into the window. The integrator op-amps' flicker is counted at the bound of 2 g - 1 + 2 Cpark/Cf, with g the 1 kHz gain, which the sum of the magnitudes of the three sample weights cannot exceed. With the steering of DR-41 the estimate reads 81.1 dB and the other end of the spread 81.8 dB (the sign-off run of commit 81f31c7). On the way, the steering change alone gave 80.02 dB and with the integrator pair 80.39 dB, both with the old wire loads (signoff sim of the noise bench at tt, schematic with wire loads).

Wire loads of the loop fixture
   The loop fixture stands the core's schematic blocks in place with the capacitance of the extraction on each net. The larger pairs and the new switches moved it: 167 fF on each summing node against 93 fF, 526 and 538 fF from vint and vdvcm to ground with 277 fF between them, 117 fF on outp and 96 fF on mid against 60 and 37 fF. The figures are the sums of the capacitors on each net in ``build/extracted/core.spice`` of commit 81f31c7, and the coupling to the op-amps' inner nodes is taken to ground.

Parking capacitor kept at 8 pF
   The plan's noise budget asks for a parking capacitor near 6 pF (DR-32). It is four 2 pF units of the core's common-centroid array, and three units cannot be centred in its middle row, while 6 pF would gain only about 0.3 dB. Since DR-41 its plate floats through the window and its moves add no noise, only its share of the reset term. The dynamic range reads 81.1 dB with 8 pF, so it stays at 8 pF, where the worst parked or reset loop keeps 63.9 degrees (ff, -40 C, the sign-off run of commit 81f31c7).

Core's dark bench at ss on Magic's netlist
   With the diodes resting on the op-amp outputs through reset, the core's own row core_dark, which runs Magic's netlist of the core before the finger merge, stopped at ss and -40 C on "timestep too small" at vdda 2.79 us into the supply ramp, and printed no figure (signoff run of signoff/core.toml on commit 81f31c7). The channel's benches on the merged netlist ran through. A 1 TOhm shunt on every node with 50 transient iterations carried the ramp through in the deck, and the row reads 0.0008 mV at ss, 0.0021 mV at tt and 0.003 mV at ff (sign-off run of commit 0bf14c1). The shunt draws about 1.5 pA from each summing node, the same on both, which cancels in Vdiff. A run with the time step held to 20 ns was stopped unfinished.

Leak-difference bench's third run at ss
   With the substrate strip of ota_n the extraction changed, in its devices' order and by a few femtofarads, and the third run of leak_mismatch, with 20% more leak on the replica, stopped at ss and -40 C on "timestep too small" at vdda 2.8 us into the supply ramp, so the row gave no value (``make signoff`` with the strip drawn and the bench as it was). The first two runs went through, and each later run began from the state of the run before. 50 transient iterations stopped at the same instant. A 1 TOhm shunt on every node went through, but its current read as -12 pA of replica leak against -0.004 pA without it, so it was not kept. Each later run now starts from the parsed circuit with ngspice's reset, as the first does, and sets 8 pF again, since reset undoes every alter. A reset run with no added leak repeated the first run's held Vdiff to within 1e-12 V at ss (signoff sim of a scratch copy of the bench). The row now reads -0.00063 mV at tt, -0.000014 mV at ss and -0.024 mV at ff (sign-off run of commit 8a3f5b1).

Transient operating points at power-up
   signoff notes that the operating point of channel, dark, leak_mismatch, linearity, settling, pwm_phase, overrange and core_dark converged only through ngspice's transient fallback (sign-off runs of commits 81f31c7 and 0bf14c1). In each of them vdda, dvdd and vcm ramp from zero over 5 us, so at t = 0 the supplies are at 0 V with only the 10 uA bias current flowing, and the hold nodes, the summing nodes and the level-shifter latches have no DC path, which leaves the matrix singular. The fallback starts every node at 0 V, which is the state of an unpowered channel. The sequencer holds reset from power-up, which rests both diodes on their op-amp outputs, the level shifters resolve while vdda ramps, and every figure is read after the first frame's 5 reset cycles, which start at 10.5 us, so no figure depends on the operating point.

Crossings
---------

``make crossings`` ran each block's shortest bench once at the crossings that the specification's ranges allow, outside CI, on the circuit with the diodes resting on the op-amp outputs through reset, the floating parking plate, the larger pairs of ota_n and opamp_s2d and the 6 pF Miller capacitor (commit 0bf14c1, with only documents changed in the working tree). It took 34 minutes on 8 cores, with the dark-current curve sharing the machine for its first 5 minutes. The level shifter and integrator benches and the stability bench simulate schematic blocks (the stability bench with the wire loads of the extracted core), and the channel and settling benches simulate the extracted core. Every figure below comes from that run (``build/crossings``). The rows that the specification gives at typical alone (full_scale_typical, supply_current, dynamic_range) are not judged at a crossing. Earlier runs of the crossings are kept in the entries above where they found a fault (the stability case at ss, -40 C and bcs, and the step cross-check that read leakage as overshoot).

.. list-table::
   :header-rows: 1
   :widths: 22 16 44 18

   * - Case
     - Bench
     - Figure
     - Outcome
   * - Level shifter, ss, -40 C, vdda 3.6 V, dvdd 1.08 V
     - level_shifter
     - Both outputs toggle at 1 MHz into 1 pF, rise 5.63 ns, fall 4.51 ns, skew 1.12 ns
     - Works
   * - Level shifter, sf, -40 C, vdda 3.6 V, dvdd 1.08 V
     - level_shifter
     - Both outputs toggle, rise 4.30 ns, fall 4.09 ns, skew 0.22 ns
     - Works
   * - Integrating margin by step, tt, 27 C
     - integrator_step
     - 66.1 degrees equivalent at 32 pF, 76.1 at 8 pF, against 67.2 to 69.7 degrees from the loop gain at tt
     - Agrees within the second-order estimate
   * - Integrating margin by step, ss, 125 C
     - integrator_step
     - 68.5 degrees at 32 pF, 75.6 at 8 pF, against 71.9 degrees from the loop gain
     - Agrees
   * - Integrating margin by step, ff, -40 C
     - integrator_step
     - 64.3 degrees at 32 pF, 75.8 at 8 pF, against 63.9 degrees from the loop gain
     - Agrees
   * - Integrator alone, ff, 8 pF, zero light, 27 C and 125 C
     - integrator_leak
     - -0.116 pA at 27 C and -4.03 pA at 125 C, out of the summing node
     - Met (row summing_node_leak, at most 10 pA either way)
   * - Stability with the parked states, ss, 3.0 V, 125 C
     - stability
     - Integrator 71.9, follower 93.6, inverter 76.7, buffers 71.7 degrees, input gm 0.50 mS
     - Met
   * - Stability, ff, 3.0 V, 125 C
     - stability
     - 70.1, 79.2, 68.1 and 69.7 degrees, gm 0.52 mS
     - Met
   * - Stability with the parked states, ff, 3.6 V, -40 C
     - stability
     - 63.9, 94.9, 70.3 and 66.9 degrees, gm 0.76 mS
     - Met
   * - Stability, tt, passives at wcs
     - stability
     - 68.4, 105.6, 79.8 and 70.3 degrees
     - Met
   * - Stability, tt, passives at bcs
     - stability
     - 67.5, 87.1, 69.2 and 68.6 degrees
     - Met
   * - Stability, ss, -40 C, passives at bcs
     - stability
     - 69.4, 92.7, 69.9 and 67.1 degrees
     - Met
   * - Stability, ff, 125 C, passives at wcs
     - stability
     - 68.8, 96.1, 77.4 and 71.6 degrees
     - Met
   * - Settling at the seven process, supply and passive crossings above
     - settling
     - Worst held-output error 2 us after the sample edge, against the output at 10 us and the hold's input at the edge, 0.296 mV (ff at -40 C, the N side against its input), the others 0.087 to 0.215 mV
     - Met
   * - Full scale at the same seven crossings
     - channel
     - 0.906 V (ss at 125 C, tt with wcs, ff at 125 C with wcs) to 1.106 V (ff at 3.0 V and at -40 C, tt with bcs, ss at -40 C with bcs), supply current 0.452 to 0.455 mA
     - Met
   * - Gate stress at the same seven crossings
     - channel
     - max_gate_source_v 3.68 V at ff, 3.6 V and -40 C on a level shifter's driver NMOS, and 3.08 V at ff, 3.0 V and 125 C
     - Recorded for the datasheet (DR-6, DR-20)

The keeper holds na of the level shifters against undershoot when it is fast (3.6 V), but at ff, 3.0 V and 125 C the slower handover still lets na fall below vssa, 82 mV in the run of commit 626b671, which the 3.08 V there repeats. Every case of the run keeps its gate-source voltage within 83 mV of vdda, against 0.3 V before the keeper.

Summing-node leakage at ff and 125 C
   The integrator-alone case of an earlier crossings run, on the transmission-gate switches, showed vint falling 8.8 mV over a 128 us window at 8 pF, about 500 pA flowing into each summing node, six times the 80 pA that the first transistor run measured. At 8 pF three deselected bank switches, the parking switch and the reset switch were off with vdda on their PMOS gates, 36 um of PMOS on the node, and that leakage is partly gate-induced. It was common to both integrators, so it cancelled in Vdiff to the matching of the two summing nodes, but a 20% difference between the halves would have moved Vdiff by about 3.5 mV at 8 pF and 128 us, and ngspice's mismatch does not vary it. Every switch of the integrator array is now an NMOS alone, because each of its conducting terminals sits at vcm and an NMOS gated at vdda has at least 1.5 V of drive there. The bench ``integrator_leak``, now part of the channel's sign-off, reads -2.97 pA (out of the node) at ff and 125 C, where the same deck read +501 pA on the old circuit, and the bench ``leak_mismatch`` reads -0.020 mV of Vdiff for a 20% leak difference at 8 pF and 128 us (both at ff in the CI run of commit 626b671, the second on the extracted core).

NMOS-only switch sizes
   Each NMOS was sized for about the on-resistance of the transmission gate it replaced at ss, 3.0 V and -40 C: the steering switch 30 um (255 Ohm against 407 Ohm, 390 Ohm at ss and 125 C), the parking-side steering and bank switches 10 um, the reset switch 5 um and the park switches 3 um, all at L = 0.6 um. The diode's parking path became 30 um with DR-41. Their charge injection is one-sided and lowers vint by about 10 mV when the window opens (1.4858 against 1.4959 V at ff), the same in both integrators, and the dark, offset and core_dark rows did not move beyond their spread. The integrator's worst phase margin fell from 66.2 to 65.1 degrees at ff and -40 C (signoff sim of the stability bench, schematic with wire loads).

KLU and single-ended drift
   The leak-difference bench first read 12 pA at ss and -40 C, where the circuit leaks a few femtoamperes. Both integrators of the core ramped by 1.35 uV/us with no current in either summing node, the same on the schematic core, and not at all with the sparse solver. The ramp is an artefact of the KLU solver that the core fixture selects, and it is common to both halves, so it cancels in Vdiff. ``leak_mismatch`` reads single-ended drift, so it sets the sparse solver after the fixture. The other benches judge only Vdiff or a held output against its own input, which the ramp does not reach.

Findings for the plan
---------------------

Inverter output range
   With 17 uA through R1 (vint at 2.35 V and vdvcm at 1.5 V) outn reaches 0.65 V, below the 0.9 V that the plan gives. The inverter keeps 67 degrees and 83 dB of loop gain there at ff and 125 C, and the N hold buffer covers 0.9 to 1.85 V only, so such a reading is beyond the hold's range.

Hold lag
   The S2D and hold lags make the held Vdiff 3.0 mV low at tt and 4.3 mV low at ss and 125 C for a full-scale ramp, which used most of the -0.5% budget for the window shortening before the stop phase. The stop phase, now 8 cycles, lets that lag die out before the sample edge.
