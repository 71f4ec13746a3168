Mitlux datasheet
================

Mitlux is a photocurrent-to-voltage channel for the RGB ambient-light sensor of an automotive lighting controller, on IHP SG13G2. It integrates the current of one photodiode on a switched cmim feedback capacitor and hands a held differential voltage to your ADC. A covered twin of the photodiode sits on an identical replica integrator, and the replica's output becomes the common mode of the single-to-differential stage, so the dark current of the lit diode cancels in the analog path up to 125 C. Both diodes sit at Vcm, so they see the same reverse bias at every temperature.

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
     - 4
     - reset is high and both diodes are parked on Vcm. tint_sel and cap_sel are latched, and the capacitor banks change here only.
   * - Settle
     - 1
     - reset falls and its charge injection settles.
   * - Window
     - T
     - integrate is high and both diodes are on their summing nodes. track rises 8 cycles before the window closes, and valid falls with it.
   * - Stop
     - 8
     - integrate is low, both diodes are parked and the integrators stand still while the hold settles.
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
     - 0.0032 mV
     - 0.006 mV
     - ff
     - extracted
   * - Dark rejection, 8 mismatch samples
     - at most 1 mV
     - -
     - 0.012 mV
     - tt, sample 3
     - extracted
   * - Integral nonlinearity, 2 to 100% of full scale
     - at most 0.2% of full scale
     - 0.0011%
     - 0.0024%
     - ss
     - extracted
   * - Dynamic range at zero light
     - at least 74 dB
     - 80.2 dB
     - 80.2 dB
     - tt only
     - schematic with wire loads, estimate
   * - Settling, held output 2 us after the sample edge, against itself at 10 us and against the hold's input at the edge
     - at most 0.5 mV
     - 0.18 to 0.19 mV
     - 0.297 mV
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
     - 68.2 to 70.9 deg
     - 65.1 deg
     - ff, -40 C
     - schematic with wire loads
   * - Phase margin, follower
     - at least 60 deg
     - 86.3 to 100.1 deg
     - 80.8 deg
     - ff, 125 C
     - schematic with wire loads
   * - Phase margin, inverter
     - at least 60 deg
     - 80.1 to 85.6 deg
     - 76.6 deg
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
   * - Model against the transistors, full-scale Vdiff
     - at most 1%
     - 0.18%
     - 0.21%
     - ff
     - model against extracted
   * - Pulsed light, 12.8 us pulse against the same pulse mid-window
     - at most 0.2% (project's row)
     - 0.085%
     - 0.112%
     - ff
     - extracted
   * - Over-range recovery after four times full scale
     - at most 0.5 mV (project's row)
     - 0.0001 mV
     - 0.0018 mV
     - ss
     - extracted
   * - Zero-light offset at 32 pF, 8 mismatch samples
     - at most 20 mV (project's row)
     - mean 1.2 mV
     - 11.2 mV
     - tt, sample 8
     - extracted
   * - Zero-light offset at 8 pF, 8 mismatch samples
     - at most 20 mV (project's row)
     - mean 0.9 mV
     - 17.6 mV
     - tt, sample 8
     - extracted
   * - Summing-node leak at 8 pF, zero light
     - -10 to 10 pA (project's row)
     - -0.025 pA
     - -2.97 pA
     - ff
     - schematic
   * - Vdiff error of a 20% leak difference, 8 pF, 128 us
     - -1 to 1 mV (project's row)
     - -0.0005 mV
     - -0.020 mV
     - ff
     - extracted
   * - Dark rejection of the core alone
     - at most 1 mV (core's row)
     - 0.0025 mV
     - 0.003 mV
     - ff
     - extracted, unmerged
   * - Dark rejection, 0 to 20 nA at 125 C
     - at most 2 mV (stretch)
     - 0.016 mV
     - 0.026 mV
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
     - 499.45 ns setup, 0.096 ns hold
     - fast (hold)
     - OpenROAD flow

Every row was judged by ``signoff run signoff/mitlux.toml`` (the channel) or ``signoff run signoff/core.toml`` (the core alone) in the CI run of commit 626b671 (``.ci/run`` on a clean clone). The locked corners are tt at 3.3 V and 27 C, ss at 3.0 V and -40 C with the passives at wcs, and ff at 3.6 V and 125 C with the passives at bcs. The settling and phase-margin rows also run each corner at -40 and 125 C, and the droop and hot dark rows at 125 C. "Extracted" means transistors with the drawn core taken from Magic's extraction of its layout (capacitance only, parallel fingers merged) and the other blocks as schematics, the whole channel except in the settling, droop and leak-difference rows, which run the core alone or with the hold. The core's own row runs on Magic's netlist before the merge ("unmerged"). "Schematic with wire loads" means the op-amps in place with the extracted wire loads of the core, because the loop is opened inside it. The summing-node leak comes from the integrator alone as a schematic. The noise figure is an estimate from .noise of the integrating and tracking circuit from 1 Hz plus the kT C of reset and of all four steering moves, because ngspice has no periodic noise analysis.

The supply current row holds at typical only. The channel bench reads 0.453 mA at tt, 0.452 mA at ss and 0.455 mA at ff, which counts the level shifters' inputs on dvdd but not the sequencer, whose cells the channel bench runs in co-simulation. The flow's power report gives the sequencer 1.47 uA from dvdd at its slow corner (1.08 V, 125 C) and 1.73 uA at its fast corner (1.32 V, -40 C) at 1 MHz, with the report's default switching activity. With the larger of the two the channel draws 0.455 mA at tt.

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

The model reads full scale at every one of the 32 settings within 0.9971 to 0.9979 V at tt, 0.9066 to 0.9073 V at ss and 1.1068 to 1.1080 V at ff (model records, ``make records`` on commit 626b671). The cmim spread moves full scale by about plus or minus 10% over the corners, so the full-scale row at every corner runs from 0.906 V (ss) to 1.106 V (ff) against 0.87 to 1.15 V. The channel is untrimmed.

Zero-light offset
-----------------

With no light, Vdiff is the offset difference of the two integrator op-amps, the single-to-differential stage and the two hold buffers. The integrators' part reaches Vdiff multiplied by 2 (1 + (Cd + Cpark)/Cf), because the diode and the parking capacitor each move between vcm and the summing node once a window, so it counts 3.1 times at 32 pF and 6.5 times at 8 pF. Over the 8 fixed-seed mismatch samples at tt (CI run of commit 626b671, extracted) the offset reads -7.21, 0.67, 3.49, -4.54, 2.85, -0.17, 3.15 and 11.22 mV at 32 pF (mean 1.2 mV, standard deviation 5.6 mV) and -13.87, 0.93, 5.90, -4.69, 2.69, -3.01, 1.41 and 17.56 mV at 8 pF (mean 0.9 mV, standard deviation 9.0 mV), against the project's limit of 20 mV at both. The limit is about two standard deviations at 8 pF, so some parts will exceed it there. The offset is the same in every frame of a setting, so you can take it out with one dark reading for each cap_sel you use.

Transfer and linearity
----------------------

.. image:: transfer.png

The upper plot is the held Vdiff at 2 to 100% of full scale on transistors, with the extracted core, at the three corners (linearity bench in the CI run of commit 626b671). The lower plot is the INL against the endpoint line through 2 and 100%, on transistors at the eight levels and from the model at 50 levels (``make records``). The row limit is 0.2% of full scale.

Dark current
------------

.. image:: dark_shift.png

The plot gives the move of the held Vdiff at full scale when a dark current flows in both diodes, against that dark current, at -40, 27 and 125 C (tt process, extracted core, ``make curves`` on the circuits of commit a934f8d, before the fixtures chose KLU, with the transmission-gate switches and the 4-cycle stop of that commit; the curve has not been run again on the NMOS-only switches). From 1 to 20 nA and at every one of the three temperatures the held Vdiff moves by at most 0.011 mV, which is at the 10 uV resolution of the printed readings, against 1 mV for the 5 nA step of the row dark_rejection and 2 mV for the 20 nA step of the stretch row at 125 C. The covered diode must match the lit one in area and junction, because the cancellation is only as good as the match of the two dark currents.

Every switch on a summing node is an NMOS alone, with all its terminals at vcm, so each summing node leaks only through small n+ junctions: -2.97 pA (out of the node) at ff and 125 C with 8 pF, and less than 0.03 pA at tt and ss (row summing_node_leak, integrator alone, schematic). The replica's leak cancels the active one's in Vdiff as far as the two match. ngspice's mismatch does not vary junction leakage, so the bench ``leak_mismatch`` adds 20% to the replica's leak as a current and reads -0.020 mV of Vdiff at ff, 8 pF and 128 us, the longest window on the smallest capacitor (extracted core). A temperature difference between the two halves moves the leak by about 7% a kelvin.

Pulsed light
------------

.. image:: pwm_phase.png

The window averages PWM-driven LEDs, so there is no separate filter. A pulse counts the same wherever it falls in the window, because the window opens and closes on one switch and the integrators stand still through the stop phase while the hold settles. The only phase error comes from light that is still on when the window closes: the op-amp needs an input error of I (1 + CL/Cf)/gm to carry the current, and that part of the diode's charge stays on the parked diode. A 12.8 us pulse of 1.25 uA ending at the window's close reads at worst 0.112% low (ff) against the same pulse mid-window, against the project's limit of 0.2% (bench ``pwm_phase``, extracted). The curve is the model's reading with the pulse start swept over a whole period of 128 us (``make records``), with the transistor reading of the pulse that ends at the close beside it. For steady light the same effect reads low by about 0.012% of full scale at T = 128 us and 0.09% at T = 16 us. The model bench measures the input error at tt as 1.49 kOhm times the light current, and the 10 pF of the diode keeps the charge of that voltage.

Noise
-----

.. image:: noise_shares.png

The noise at zero light is 97.8 uV rms in Vdiff at tt, which gives 80.2 dB of dynamic range against 1.0 V full scale (noise bench in the CI run of commit 626b671, schematic with wire loads, estimate). The estimate adds to .noise of the integrating and tracking circuit from 1 Hz the kT C of reset on the summing node, kT C of each of the four steering moves of a window (the parking capacitor leaving and the diode joining when the window opens, the diode leaving and the parking capacitor joining when it closes), and the op-amp noise on the summing node that a leaving capacitor takes with it, counted between 1/128 us and the switch edge (100 MHz for the diode, set by the 5 ns gate edge, and 60 MHz for the parking capacitor, set by its switch). The integrator op-amps' flicker is counted at the frame's gain, 1 + (Cd + Cpark)/Cf. Flicker noise counts from 1 Hz because there is no correlated double sampling. The plot gives each source's share. The largest are the steering moves with the frozen op-amp noise (51.6 uV together), reset (38.0 uV), flicker (28.0 uV from the integrator op-amps and 34.9 uV from the rest) and the single-to-differential op-amps (31.1 uV). The 16 pF hold capacitors halve the noise band of the single-to-differential stage and of the hold.

Gate stress
-----------

The kit rates the hv gates at 3.3 V. At vdda = 3.6 V the level-shifter drivers, the switch gates and the op-amp outputs see the whole supply. The channel bench prints the largest gate-source and drain-source voltage of those devices from saved nodes and names the device. At ff, 3.6 V and 125 C the largest gate-source voltage is 3.67 V, on the driver NMOS of a level shifter whose gate node overshoots vdda by 74 mV for less than a nanosecond when the shifter's input rises, and the largest drain-source voltage is 3.67 V (CI run of commit 626b671, extracted). At tt and 3.3 V the same node gives 3.37 V, and at ss and 3.0 V 3.06 V. The crossings run outside CI reads 3.68 V at ff, 3.6 V and -40 C, and 3.08 V at ff, 3.0 V and 125 C, where the node falls 82 mV below vssa and the driver PMOS takes it. The undershoot below vssa of the same node, which put up to 3.93 V on the driver PMOS, is held off by a keeper. Devices that see the whole supply use L of at least 0.6 um (NMOS) and 0.5 um (PMOS). Operation at 3.6 V is therefore a gate-stress condition that your product's lifetime budget must accept, and 3.3 V is the rating.

Over-range
----------

A reading beyond full scale saturates the active integrator near 0.5 V below vdda. The next reset recovers it within its 4 cycles: after a frame at four times full scale, the two full-scale frames that follow differ by at most 0.012 mV (ff, bench ``overrange``, extracted). The N hold buffer is designed for outn down to 0.9 V, which is vint 0.6 V above vdvcm, or 1.2 times full scale. Readings beyond that are not specified.

Model
-----

model/channel.sv is a real-number SystemVerilog model of the channel with the same ports, driven by rtl/sequencer.sv. Its parameters come from block runs at the same corner (the integrator's effective capacitance, steps, leakage and input error, the single-to-differential gains and offsets, the hold's time constant, pedestal and droop, and the supply current). Against one full-scale frame on transistors with the extracted core it reads 0.998 V against 0.996 V at tt, 0.18% high, and 0.12% and 0.21% high at ss and ff (row model_agreement, at most 1%, CI run of commit 626b671). It reads high because it takes Cf from the schematic integrator, while the drawn core puts about 73 fF of wiring between vint and the bank plates in parallel with 32 pF.

Layout
------

.. image:: core_layout.png

The drawn core holds both integrators and the single-to-differential stage, 431 by 476 um. The 40 capacitor units of the two integrators sit in an 8 by 5 common-centroid array inside a ring of 30 dummy units, and the two integrators' switches and op-amps are mirrored about the core's axis. Each integrator's switch block holds NMOS switches only, so it needs no n-well. The core passes the kit's DRC and LVS against its schematic (``signoff run signoff/core.toml``).
