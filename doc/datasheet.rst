Mitlux datasheet
================

Mitlux is a photocurrent-to-voltage channel for the RGB ambient-light sensor of an automotive lighting controller, on IHP SG13G2. It integrates the current of one photodiode on a switched cmim feedback capacitor and hands a held differential voltage to your ADC. A covered twin of the photodiode sits on an identical replica integrator, and the replica's output becomes the common mode of the single-to-differential stage, so the dark current of the lit diode cancels in the analog path up to 125 C. Both diodes sit at Vcm, so they see the same reverse bias at every temperature. The cancellation holds as far as the two diodes and the two summing nodes match and no light reaches the covered side, and the open cases under Known limitations say where the drawn channel does not yet ensure that.

A 128 us window on 32 pF turns 125 nA into 0.5 V at the integrator and 1.0 V of Vdiff. The window and the capacitor are set by pins, so full scale runs from 31 nA to 1 uA.

Block diagram
-------------

::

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

  ibias ------> bias ------> every op-amp
  clk, rst_n, tint_sel, cap_sel --> sequencer (dvdd) --> six level shifters (vdda)
      reset, integrate -> both integrators   en[3:1] -> capacitor banks   track -> holds   valid -> ADC

Vdiff = out_p - out_n = 2 (vint - vdvcm), centred on vdvcm. The integrators, the single-to-differential stage and the sample-and-hold are hand-written SPICE on sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rppd. The sequencer is synthesisable SystemVerilog on the 1.2 V standard cells.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdda, vssa
     - supply
     - 3.0 to 3.6 V
     - Analog supply and ground. vssa is the substrate and the photodiode anodes.
   * - dvdd
     - supply
     - 1.08 to 1.32 V
     - Logic supply of the sequencer and the level-shifter inputs. Any dvdd may meet any vdda.
   * - vcm
     - input
     - 1.5 V
     - Common mode. It loads only gates and park switches.
   * - ibias
     - input
     - 10 uA
     - Bias current sunk by the channel
   * - pd_lit, pd_dark
     - analog
     - 1.5 V
     - Cathodes of the lit and the covered photodiode
   * - clk
     - input
     - dvdd
     - 1 MHz clock
   * - rst_n
     - input
     - dvdd
     - Sequencer reset, active low. While it is low, reset is high and integrate, track and valid are low.
   * - tint_sel[2:0]
     - input
     - dvdd
     - Window T = 16 (n + 1) us
   * - cap_sel[1:0]
     - input
     - dvdd
     - Feedback capacitor C = 8 (n + 1) pF
   * - out_p, out_n
     - output
     - 0.9 to 2.4 V
     - Held outputs, each into a 5 pF ADC input
   * - valid
     - output
     - dvdd
     - High while out_p and out_n hold a settled result

Frame
-----

Every edge falls on a rising edge of the 1 MHz clock. The first frame starts on the third rising edge after rst_n rises, and frames follow one another with no pause.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - What happens
   * - Reset
     - 5
     - reset is high and both diodes rest on their op-amp outputs, which sit at the summing nodes' own level. tint_sel and cap_sel are latched, and the capacitor banks change here only.
   * - Window
     - T
     - integrate rises on the edge on which reset falls and stays high, with both diodes on their summing nodes. track rises 8 cycles before the window closes, and valid falls with it.
   * - Stop
     - 8
     - integrate is low, both diodes are parked on Vcm and the integrators stand still while the hold settles.
   * - Sample edge
     - 0
     - track falls. valid rises two cycles later.
   * - Gap
     - 1
     - Nothing moves.

A frame is T + 14 cycles, 142 us at full scale. A result is held for T - 2 cycles and valid is high for T - 4 of them, so you must start the conversion while valid is high. A change of tint_sel or cap_sel takes effect at the next reset, so no window mixes two settings. The sequencer bench checks every phase cycle by cycle at T = 16, 64, 96 and 128 us and every cap_sel, with the settings changed and rst_n asserted in every phase.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - vdda
     - 3.0 to 3.6 V
   * - dvdd
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 125 C
   * - vcm
     - 1.5 V from a source of 100 Ohm or less
   * - ibias
     - 10 uA
   * - clk
     - 1 MHz
   * - Photodiode junction capacitance
     - 10 pF, as characterised
   * - ADC load on out_p and out_n
     - 5 pF each

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 16 12 18 12 12

   * - Characteristic
     - Limit
     - Typical (tt)
     - Worst
     - Where
     - Source
   * - Full-scale Vdiff, 125 nA for 128 us on 32 pF, typical
     - 0.97 to 1.03 V
     - 0.996 V
     - 0.996 V
     - tt
     - extracted
   * - Full-scale Vdiff, every corner
     - 0.87 to 1.15 V
     - 0.996 V
     - 0.906 V (low), 1.106 V (high)
     - ss, ff
     - extracted
   * - Dark rejection, Vdiff move for a 0 to 5 nA dark step
     - at most 1 mV
     - 0.0026 mV
     - 0.005 mV
     - ff
     - extracted
   * - Dark rejection, 8 mismatch samples
     - at most 1 mV
     - -
     - 0.0096 mV
     - tt, sample 8
     - extracted
   * - Integral nonlinearity, 2 to 100% of full scale
     - at most 0.2% of full scale
     - 0.0011%
     - 0.0024%
     - ss
     - extracted
   * - Dynamic range at zero light
     - at least 74 dB
     - 81.1 dB
     - 81.1 dB
     - tt only
     - schematic with wire loads, estimate
   * - Settling, held output 2 us after the sample edge, against itself at 10 us and against the hold's input at the edge
     - at most 0.5 mV
     - 0.18 to 0.19 mV
     - 0.296 mV
     - ff, -40 C
     - extracted
   * - Hold droop over 100 us at 125 C
     - at most 2 mV
     - 0.013 mV
     - 0.044 mV
     - ff
     - extracted
   * - Phase margin, integrator op-amp
     - at least 60 deg
     - 67.2 to 69.7 deg
     - 63.9 deg
     - ff, -40 C
     - schematic with wire loads
   * - Phase margin, follower
     - at least 60 deg
     - 86.8 to 103.4 deg
     - 79.5 deg
     - ff, 125 C
     - schematic with wire loads
   * - Phase margin, inverter
     - at least 60 deg
     - 72.7 to 76.1 deg
     - 68.2 deg
     - ff, 125 C
     - schematic with wire loads
   * - Phase margin, hold buffers into 15 pF
     - at least 60 deg
     - 67.9 to 70.8 deg
     - 66.9 deg
     - ff, -40 C
     - schematic with wire loads
   * - Supply current, vdda and dvdd over a frame
     - at most 0.6 mA
     - 0.453 mA, 0.455 mA with the sequencer
     - 0.455 mA with the sequencer
     - tt only
     - extracted, sequencer from the flow
   * - Model against the transistors, full-scale Vdiff at 32 pF and 128 us
     - at most 1%
     - 0.033%
     - 0.069%
     - ss
     - model against extracted
   * - Model against the transistors at 8 pF and 16 us with 5 nA dark, Vdiff and each held output (project's row)
     - at most 1%
     - 0.075%
     - 0.087%
     - ss
     - model against extracted
   * - Pulsed light, 12.8 us pulse against the same pulse mid-window
     - at most 0.2% (project's row)
     - 0.137%
     - 0.153%
     - ff
     - extracted
   * - Over-range recovery after four times full scale
     - at most 0.5 mV (project's row)
     - 0.0001 mV
     - 0.0017 mV
     - ss
     - extracted
   * - Zero-light offset at 32 pF, 32 mismatch samples, T = 16 us
     - at most 20 mV (project's row)
     - mean -0.66 mV, standard deviation 2.76 mV
     - 8.60 mV
     - tt, sample 20
     - extracted
   * - Zero-light offset at 8 pF, 32 mismatch samples, T = 16 us
     - at most 20 mV (project's row)
     - mean -0.65 mV, standard deviation 2.76 mV
     - 8.62 mV
     - tt, sample 20
     - extracted
   * - Summing-node leak at 8 pF, zero light
     - -10 to 10 pA (project's row)
     - -0.11 pA
     - -4.03 pA
     - ff
     - schematic
   * - Vdiff error of a 20% leak difference, 8 pF, 128 us
     - -1 to 1 mV (project's row)
     - -0.0006 mV
     - -0.024 mV
     - ff
     - extracted
   * - Dark rejection of the core alone
     - at most 1 mV (core's row)
     - 0.0022 mV
     - 0.0022 mV
     - tt
     - extracted, unmerged
   * - Dark rejection, 0 to 20 nA at 125 C
     - at most 2 mV (stretch)
     - 0.011 mV
     - 0.020 mV
     - ff
     - extracted
   * - Sequencer bench and reset test
     - 0 failures, 0 unknown outputs
     - 0 and 0
     - 0 and 0
     - no corner
     - RTL and synthesised netlist
   * - Sequencer flow, routing violations
     - none
     - 0
     - 0
     - slow and fast logic corners
     - OpenROAD flow
   * - Sequencer flow, setup and hold slack, 5% derate
     - at least 0 ns
     - -
     - 499.46 ns setup, 0.102 ns hold
     - slow (setup), fast (hold)
     - OpenROAD flow

Every row was judged by ``signoff run signoff/mitlux.toml`` (the channel) or by ``signoff run signoff/core.toml`` (the core alone) in the sign-off run of commit 8a3f5b1. The locked corners are tt at 3.3 V and 27 C, ss at 3.0 V and -40 C with the passives at wcs, and ff at 3.6 V and 125 C with the passives at bcs. The settling and phase-margin rows also run each corner at -40 and 125 C, and the droop and hot dark rows at 125 C. "Extracted" means transistors with the drawn core taken from Magic's extraction of its layout (capacitance only, parallel fingers merged) and the other blocks as schematics, the whole channel except in the settling, droop and leak-difference rows, which run the core alone or with the hold. The core's own row runs on Magic's netlist before the merge ("unmerged"). "Schematic with wire loads" means the op-amps in place with the extracted wire loads of the core, because the loop is opened inside it. The summing-node leak comes from the integrator alone as a schematic. The noise figure is an estimate from .noise of the integrating and tracking circuit from 1 Hz plus every charge that a frame freezes on the summing nodes, because ngspice has no periodic noise analysis (see Noise).

The supply current row holds at typical only. The channel bench reads 0.453 mA at tt, 0.452 mA at ss and 0.455 mA at ff, which counts the level shifters' inputs on dvdd but not the sequencer, whose cells the channel bench runs in co-simulation. The flow's power report gives the sequencer 1.42 uA from dvdd at its slow corner (1.08 V, 125 C) and 1.69 uA at its fast corner (1.32 V, -40 C) at 1 MHz, with the report's default switching activity. With the larger of the two the channel draws 0.455 mA at tt.

Full scale of each setting
--------------------------

Full scale is the current that puts 0.5 V on the integrator and 1.0 V into Vdiff, I = 0.5 V x C / T.

.. list-table:: Full-scale current (nA)
   :header-rows: 1
   :stub-columns: 1

   * - tint_sel, window
     - cap_sel 0, 8 pF
     - cap_sel 1, 16 pF
     - cap_sel 2, 24 pF
     - cap_sel 3, 32 pF
   * - 0, 16 us
     - 250
     - 500
     - 750
     - 1000
   * - 1, 32 us
     - 125
     - 250
     - 375
     - 500
   * - 2, 48 us
     - 83.3
     - 166.7
     - 250
     - 333.3
   * - 3, 64 us
     - 62.5
     - 125
     - 187.5
     - 250
   * - 4, 80 us
     - 50
     - 100
     - 150
     - 200
   * - 5, 96 us
     - 41.7
     - 83.3
     - 125
     - 166.7
   * - 6, 112 us
     - 35.7
     - 71.4
     - 107.1
     - 142.9
   * - 7, 128 us
     - 31.2
     - 62.5
     - 93.8
     - 125

The model reads full scale at every one of the 32 settings within 0.9921 to 0.9967 V at tt, 0.9026 to 0.9063 V at ss and 1.1005 to 1.1066 V at ff (model records, ``make records`` on commit 8a3f5b1). The lowest is 8 pF and 16 us, where the summing node's input error, INPUT_TAU I / Cf, moves the diode's junction charge most; the transistors read that setting 0.9925 V at tt (row model_agreement_small). The cmim spread moves full scale by about plus or minus 10% over the corners, so the full-scale row at every corner runs from 0.906 V (ss) to 1.106 V (ff) against 0.87 to 1.15 V. The channel is untrimmed.

Zero-light offset
-----------------

With no light, Vdiff is the offset difference of the two integrator op-amps, of the follower and the inverter of the single-to-differential stage, and of the two hold buffers. Each diode rests on its op-amp's output through reset, where the output sits at the summing node's own level, offset included, so the diode joins the summing node with no step as the window opens. The parking capacitor's plate floats through the window and brings back the charge it took. The integrators' offset difference therefore reaches Vdiff at 2 whatever Cf is selected, and so do the single-to-differential op-amps' offsets.

.. list-table:: Zero-light Vdiff over 32 fixed-seed mismatch samples at tt, T = 16 us
   :header-rows: 1

   * - Setting
     - Mean
     - Standard deviation
     - Worst sample
   * - cap_sel 3, 32 pF (row ``offset``)
     - -0.66 mV
     - 2.76 mV
     - 8.60 mV
   * - cap_sel 0, 8 pF (row ``offset_small``)
     - -0.65 mV
     - 2.76 mV
     - 8.62 mV

The figures come from the sign-off run of commit 8a3f5b1 (extracted core), against the project's limit of 20 mV in every sample. ngspice draws each device's mismatch in the order of the netlist, which follows the drawing, so another drawing of the same circuit draws another set of samples: the drawing of commit 81f31c7, without the integrator op-amp's substrate tie between its pair and its tail, draws a set that reads a standard deviation of 2.21 mV and at worst 6.52 mV at 32 pF. A zero-light read at tt does not depend on the window, so the rows run the shortest window. The offset is the same in every frame of a setting, so you can take it out with one dark reading.

Transfer and linearity
----------------------

.. image:: transfer.png

The upper plot is the held Vdiff at 2 to 100% of full scale on transistors, with the extracted core, at the three corners (linearity bench in the sign-off run of commit 8a3f5b1). The lower plot is the INL against the endpoint line through 2 and 100%, on transistors at the eight levels and from the model at 50 levels (``make records``). The row limit is 0.2% of full scale.

Dark current
------------

.. image:: dark_shift.png

The plot gives the move of the held Vdiff at full scale when a dark current flows in both diodes, against that dark current, at -40, 27 and 125 C (tt process, extracted core, ``make curves`` on commit 8a3f5b1). From 1 to 20 nA and at every one of the three temperatures the held Vdiff moves by at most 0.011 mV (20 nA at 125 C), against 1 mV for the 5 nA step of the row dark_rejection and 2 mV for the 20 nA step of the stretch row at 125 C. The covered diode must match the lit one in area and junction, because the cancellation is only as good as the match of the two dark currents.

Every switch on a summing node is an NMOS alone, with all its terminals at vcm, so each summing node leaks only through small n+ junctions: -4.03 pA (out of the node) at ff and 125 C with 8 pF, -0.11 pA at tt and -0.013 pA at ss (row summing_node_leak, integrator alone, schematic, sign-off run of commit 8a3f5b1). The replica's leak cancels the active one's in Vdiff as far as the two match. ngspice's mismatch does not vary junction leakage, so the bench ``leak_mismatch`` adds 20% to the replica's leak as a current and reads -0.024 mV of Vdiff at ff, 8 pF and 128 us, the longest window on the smallest capacitor (extracted core, same run). A temperature difference between the two halves moves the leak apart by about 7% a kelvin (DR-19 of the design review).

Pulsed light
------------

.. image:: pwm_phase.png

The window averages PWM-driven LEDs, so there is no separate filter. A pulse counts the same wherever it falls in the window, because the window opens and closes on clock edges and the integrators stand still through the stop phase while the hold settles. Light that is on at a window edge reads slightly off, because the op-amp needs an input error of about I/gm to carry the diode's current. When the window closes, that error times (1 + CL/Cf) stays on the parked diode, so the reading falls. When it opens, the same error, carried through reset on the op-amp's output, is left on the parking capacitor and the summing node's own capacitance, so the reading rises. A 12.8 us pulse of 1.25 uA that ends at the window's close reads 0.121% low against the same pulse mid-window, and one split across both edges 0.153% high, at worst 0.153% (ff), against the project's limit of 0.2% (bench ``pwm_phase`` in the sign-off run of commit 8a3f5b1, extracted). The curve is the model's reading with the pulse start swept over a whole period of 128 us (``make records``), with the transistor readings of the other three pulses beside it (sign-off run of commit 8a3f5b1). The model counts the charge of light on at each edge per ampere, from the light runs of its core deck, so its curve shows the rise of the pulse split across both edges: at worst 0.126% at tt, 0.125% at ss and 0.141% at ff over the whole period (``make records`` on commit 8a3f5b1), against the transistors' 0.137%, 0.131% and 0.153% for the split pulse (bench ``pwm_phase`` in the same run). Light that was on through the end of reset takes the open's share and light on just after the close the close's, so in the model a pulse that starts exactly on the open reads 0.000% and one that ends exactly on the close -0.127% against the mid-window pulse, where the transistors read -0.026% and -0.094% at tt. For steady light both errors act as a small gain error, which the full-scale and linearity rows include.

Noise
-----

.. image:: noise_shares.png

The noise at zero light is 88.6 uV rms in Vdiff at tt, which gives 81.1 dB of dynamic range against 1.0 V full scale (noise bench in the sign-off run of commit 8a3f5b1, schematic with wire loads, estimate). The other end of the estimate's spread is 81.2 uV, 81.8 dB. The estimate adds to .noise of the integrating and tracking circuit from 1 Hz every charge that a frame freezes on the summing nodes. Reset freezes kT (Cf + Cpark + Cin) with the op-amp noise on the node, the diode joining at the open adds kT Cd from the switches that held it on the op-amp output, and the diode leaving at the close takes kT Cd and the op-amp noise on the node. Each op-amp share is counted between 1/128 us and the 100 MHz of the 5 ns switch edge. The parking capacitor's plate floats through the window and brings back at the close the charge that it took at the open, noise included, so its moves add nothing. Each kT C term is checked against the noise of its own switches on its own node, and the larger of the two counts. The integrator op-amps' flicker is counted at a bound of the gain it sees over a frame, the sum of the magnitudes of the weights with which reset, the close and the sample reach vint. The smaller end of the spread takes each term or check at the smaller and the flicker at the window's own gain. Flicker noise counts from 1 Hz because there is no correlated double sampling. The plot gives each source's share. The largest are the frozen op-amp noise (41.5 uV), reset (37.0 uV), the hold buffers (23.9 and 27.2 uV) and flicker (26.0 uV from the integrator op-amps at the bound and 20.3 uV from the rest).

Gate stress
-----------

The kit rates the hv gates at 3.3 V. At vdda = 3.6 V the level-shifter drivers, the switch gates and the op-amp outputs see the whole supply. The channel bench prints the largest gate-source and drain-source voltage of those devices from saved nodes and names the device. At ff, 3.6 V and 125 C the largest gate-source voltage is 3.68 V, on the driver NMOS of a level shifter whose gate node overshoots vdda by about 75 mV for less than a nanosecond when the shifter's input rises, and the largest drain-source voltage is 3.66 V (sign-off run of commit 8a3f5b1, extracted). At tt and 3.3 V the same node gives 3.37 V, and at ss and 3.0 V 3.06 V. The crossings run outside CI reads 3.68 V at ff, 3.6 V and -40 C, and 3.08 V at ff, 3.0 V and 125 C (``make crossings`` on commit 0bf14c1), where the node falls below vssa and the driver PMOS takes it. The undershoot below vssa of the same node, which put up to 3.93 V on the driver PMOS, is held off by a keeper. Devices that see the whole supply use L of at least 0.6 um (NMOS) and 0.5 um (PMOS). Operation at 3.6 V is therefore a gate-stress condition that your product's lifetime budget must accept, and 3.3 V is the rating.

Over-range
----------

A reading beyond full scale saturates the active integrator close to vdda: at eight times full scale on 8 pF, 15 us into the window, vint stands 17 mV below vdda at tt, 3 mV at ss and 51 mV at ff (the model bench's swing run, integrator alone, schematic, sign-off run of commit 8a3f5b1). The next reset recovers it within its 5 cycles: after a frame at four times full scale, the two full-scale frames that follow differ by at most 0.0017 mV (ss, bench ``overrange`` in the same run, extracted). The N hold buffer is designed for outn down to 0.9 V, which is vint 0.6 V above vdvcm, or 1.2 times full scale. Readings beyond that are not specified.

Model
-----

model/channel.sv is a real-number SystemVerilog model of the channel with the same ports, driven by rtl/sequencer.sv. Its parameters come from block runs that the model bench makes at the same corner:

- the drawn core, extracted, with its frame lines driven through the kit's buffers as the sequencer drives them: Cf as a bank value and a part common to every setting, the charge that the window's open and close leave on Cf at each of the four settings, and the charge per ampere that light on across each edge leaves, the open's from runs with the light on through reset and off 8 us into the window and the close's as the rest of what light on throughout leaves, each as a part common to every setting and a part over Cf;
- the integrator alone: the summing-node leak as a part on the node and a part for each selected bank, the input error as a time constant INPUT_TAU over Cf, fitted from ramps at 32 and 8 pF, and the swing below vdda from a run at eight times full scale;
- the single-to-differential stage: the follower's and the inverter's gains and offsets;
- the hold: its time constant, and each side's pedestal and droop with its inputs swung after the sample edge as the next frame swings them;
- the noise deck at 32 and 8 pF: the reading noise.

``doc/model_records.rst`` lists every parameter at each corner. Against the channel on transistors with the extracted core, the model reads full scale at 32 pF and 128 us within 0.033% at tt, 0.069% at ss and 0.034% at ff, low at each (row model_agreement), and a frame at 8 pF and 16 us at that setting's full scale with 5 nA of dark current on both diodes within 0.075%, 0.087% and 0.070% (the N held output at each corner; Vdiff alone within 0.044%, 0.077% and 0.047%) on Vdiff and on each held output in % of its half of Vdiff (row model_agreement_small), both at most 1% (sign-off run of commit 8a3f5b1).

The model draws one normal value a frame for each integrator and each hold side, with NOISE_SEED as its seed, so a system bench sees the reading spread of the transistors. Their rms comes from the noise deck's estimate at 32 and 8 pF (128 us), the integrators' terms at vint and the rest at the held outputs, and the integrators' draw is interpolated over 1 / Cf between the two settings. Over 1,000 dark frames the model's Vdiff spreads by 86.70 uV at 32 pF against the estimate's 88.59 uV at tt (2.1% low) and 201.1 uV at 8 pF against 204.1 uV (1.5% low), the same fractions at ss and ff because the seed draws the same values there (``make records`` on commit 8a3f5b1). The draws reproduce the spread of Vdiff; how the stage's and the bias's noise divides between the two held outputs is not modelled. With the four NOISE parameters at zero the model is silent, as the agreement rows run it.

The model is linear apart from the integrators' swing, holds no mismatch, and takes each corner's parameters at that corner's one temperature and supply. It leaves out the active integrator's pull on the replica, about 3 parts in 10,000 of the active's swing in the core's light runs, 0.03% of Vdiff. The charge of the window's open depends on the order of the reset and integrate edges at the core: half a nanosecond of skew moves it by some 15 fC at 8 pF, 1.7 mV on each integrator, which Vdiff does not see and the held outputs' common level does (design notes).

Known limitations
-----------------

These cases of the design review are still open. Each line gives what closes it.

- No light shield (DR-24). No junction of the core is under metal and the summing-node switches have no guard ring, so light on the replica's summing-node junctions is read as dark current and subtracted. The core's redraw puts a vssa-tied shield of two metal layers over every junction.
- The covered diode can read light (DR-34). Red and near-infrared light makes carriers deep below the lit diode that diffuse tens of micrometres. You must place the covered diode beside the lit one on one isotherm, not interleaved, ring it with a vdda n-well and cover it at least 20 um past its junction. The core's redraw brings pd_lit and pd_dark out side by side near its axis.
- The two halves sit apart (DR-23, DR-25). The two integrators' summing-node switches are about 330 um apart, so a temperature difference between them moves their leaks apart by about 7% a kelvin, and their bottom-plate tracks, a bias line beside a switch line and the S2D pair are not drawn for matching. The core's redraw puts both switch blocks back to back at its axis.
- Gate overshoot at 3.6 V (DR-20). The latch node of each level shifter goes up to 83 mV beyond a rail for less than a nanosecond (see Gate stress).
- The parking capacitor is 8 pF (DR-32), not the 6 pF of the plan's noise budget, because three 2 pF units cannot be centred in the core's array. The core's redraw may size it anew.
- Not yet one macro (DR-35). Only the core is drawn. The hold, the bias and the level shifters are schematics with estimated wire loads, there is no LEF, and the settling and droop rows do not see the switch lines that will cross the macro. The channel's assembly as one shielded macro closes it.
- The offset is above its design aim (DR-41). Over 32 samples at tt its standard deviation is 2.8 mV and its worst sample 8.6 mV, against an aim of 2 and 5 mV, while the project's limit of 20 mV holds in every sample. Larger folding and mirror devices in the op-amps and larger pairs in the hold buffers would close it.

Layout
------

.. image:: core_layout.png

The drawn core holds both integrators and the single-to-differential stage, 431 by 486 um. The 40 capacitor units of the two integrators sit in an 8 by 5 common-centroid array inside a ring of 30 dummy units, and the two integrators' switches and op-amps are mirrored about the core's axis. Each integrator's switch block holds NMOS switches only, so it needs no n-well. The core passes the kit's DRC and LVS against its schematic (``signoff run signoff/core.toml``). The kit's deck judges the latch-up rules LU.a and LU.b by whole shapes, and passes a diffusion of which any part lies within 20 um of a tie. A KLayout run of both rules on every part of the diffusion, outside CI, finds every part of the core's N+ diffusion outside the n-well within 20 um of a substrate tie and every part of its P+ diffusion in the n-well within 20 um of a well tie (layout of commit 8a3f5b1). The integrator op-amp has a substrate tie between its input pair, whose fingers are 20 um long, and its tail.
