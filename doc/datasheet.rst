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
     - 4
     - integrate is low, both diodes are parked and the integrators stand still while the hold settles.
   * - Sample edge
     - 0
     - track falls. valid rises two cycles later.
   * - Gap
     - 1
     - Nothing moves.

A frame is T + 10 cycles, 138 us at full scale. A result is held for T - 2 cycles and valid is high for T - 4 of them, so you must start the conversion while valid is high. A change of tint_sel or cap_sel takes effect at the next reset, so no window mixes two settings. The sequencer bench checks every phase cycle by cycle at T = 16, 64, 96 and 128 us and every cap_sel, with the settings changed and rst_n asserted in every phase.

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
     - 0.006 mV
     - 0.0096 mV
     - ss
     - extracted
   * - Dark rejection, 8 mismatch samples
     - at most 1 mV
     - -
     - 0.0163 mV
     - tt, sample 2
     - extracted
   * - Integral nonlinearity, 2 to 100% of full scale
     - at most 0.2% of full scale
     - 0.0035%
     - 0.0065%
     - ss
     - extracted
   * - Dynamic range at zero light
     - at least 74 dB
     - 80.2 dB
     - 80.2 dB
     - tt only
     - schematic with wire loads, estimate
   * - Settling, held output error 2 us after the sample edge
     - at most 0.5 mV
     - 0.001 to 0.006 mV
     - 0.0124 mV
     - ff, 125 C
     - extracted
   * - Hold droop over 100 us at 125 C
     - at most 2 mV
     - 0.027 mV
     - 0.090 mV
     - ff
     - extracted
   * - Phase margin, integrator op-amp
     - at least 60 deg
     - 70.5 to 73.5 deg
     - 66.2 deg
     - ff, -40 C
     - schematic with wire loads
   * - Phase margin, follower
     - at least 60 deg
     - 86.1 to 100.0 deg
     - 80.6 deg
     - ff, 125 C
     - schematic with wire loads
   * - Phase margin, inverter
     - at least 60 deg
     - 79.7 to 85.3 deg
     - 76.0 deg
     - ff, 125 C
     - schematic with wire loads
   * - Phase margin, hold buffers into 15 pF
     - at least 60 deg
     - 69.4 to 71.1 deg
     - 68.3 deg
     - ff, -40 C
     - schematic with wire loads
   * - Supply current, vdda and dvdd over a frame
     - at most 0.6 mA
     - 0.474 mA
     - 0.474 mA
     - tt only
     - extracted
   * - Model against the transistors, full-scale Vdiff
     - at most 1%
     - 0.18%
     - 0.20%
     - ff
     - model against extracted
   * - Pulsed light, 12.8 us pulse against the same pulse mid-window
     - at most 0.2% (project's row)
     - 0.093%
     - 0.121%
     - ff
     - extracted
   * - Over-range recovery after four times full scale
     - at most 0.5 mV (project's row)
     - 0.012 mV
     - 0.012 mV
     - ff
     - extracted
   * - Zero-light offset, 8 mismatch samples
     - at most 20 mV (project's row)
     - mean -2.5 mV
     - -11.2 mV
     - tt, sample 6
     - extracted
   * - Dark rejection of the core alone
     - at most 1 mV (core's row)
     - 0.0026 mV
     - 0.004 mV
     - ff
     - extracted, unmerged
   * - Dark rejection, 0 to 20 nA at 125 C
     - at most 2 mV (stretch)
     - 0.009 mV
     - 0.024 mV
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
     - 499.46 ns setup, 0.097 ns hold
     - fast (hold)
     - OpenROAD flow

Every row was judged by ``signoff run signoff/mitlux.toml`` (the channel) or ``signoff run signoff/core.toml`` (the core alone) in the CI run of commit 088033a (``.ci/run`` on a clean clone). The locked corners are tt at 3.3 V and 27 C, ss at 3.0 V and -40 C with the passives at wcs, and ff at 3.6 V and 125 C with the passives at bcs. The settling and phase-margin rows also run each corner at -40 and 125 C, and the droop and hot dark rows at 125 C. "Extracted" means transistors with the drawn core taken from Magic's extraction of its layout (capacitance only, parallel fingers merged) and the other blocks as schematics, the whole channel except in the settling and droop rows, which run the core with the hold. The core's own row runs on Magic's netlist before the merge ("unmerged"). "Schematic with wire loads" means the op-amps in place with the extracted wire loads of the core, because the loop is opened inside it. The noise figure is an estimate from .noise of the integrating and tracking circuit from 1 Hz plus the reset and steering kT/C, because ngspice has no periodic noise analysis. The supply current row holds at typical only. The same bench reads 0.472 mA at ss and 0.476 mA at ff.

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

The model reads full scale at every one of the 32 settings within 0.9974 to 0.9982 V at tt, 0.9071 to 0.9078 V at ss and 1.1072 to 1.1130 V at ff (model records, ``make records``). The cmim spread moves full scale by about plus or minus 10% over the corners, so the full-scale row at every corner runs from 0.906 V (ss) to 1.106 V (ff) against 0.87 to 1.15 V. The channel is untrimmed.

Zero-light offset
-----------------

With no light, Vdiff is the offset difference of the two integrator op-amps, the single-to-differential stage and the two hold buffers. Over the 8 fixed-seed mismatch samples of the row offset at tt (CI run of commit 088033a, extracted) it reads 5.97, 1.33, -6.20, -4.39, -4.26, -11.25, -0.89 and -0.46 mV, a mean of -2.5 mV and a standard deviation of 5.2 mV. The largest, 11.2 mV, is 1.1% of full scale, against the project's limit of 20 mV. The offset is the same in every frame, so you can take it out with one dark reading.

Transfer and linearity
----------------------

.. image:: transfer.png

The upper plot is the held Vdiff at 2 to 100% of full scale on transistors, with the extracted core, at the three corners (linearity bench in the CI run of commit 088033a). The lower plot is the INL against the endpoint line through 2 and 100%, on transistors at the eight levels and from the model at 50 levels (``make records``). The row limit is 0.2% of full scale.

Dark current
------------

.. image:: dark_shift.png

The plot gives the move of the held Vdiff at full scale when a dark current flows in both diodes, against that dark current, at -40, 27 and 125 C (tt process, extracted core, ``make curves`` on the circuits of commit a934f8d, before the fixtures chose KLU). From 1 to 20 nA and at every one of the three temperatures the held Vdiff moves by at most 0.011 mV, which is at the 10 uV resolution of the printed readings, against 1 mV for the 5 nA step of the row dark_rejection and 2 mV for the 20 nA step of the stretch row at 125 C. The covered diode must match the lit one in area and junction, because the cancellation is only as good as the match of the two dark currents.

The two summing nodes also leak. At ff and 125 C about 550 pA leaves each summing node at 8 pF, which ramps vint by 8.8 mV over a 128 us window (the bench ``integrator_leak`` of the crossings run, schematic). It is common to both integrators and cancels in Vdiff to the matching of the two nodes, but it uses 1.8% of the integrator's swing at the longest window and the smallest capacitor.

Pulsed light
------------

.. image:: pwm_phase.png

The window averages PWM-driven LEDs, so there is no separate filter. A pulse counts the same wherever it falls in the window, because the window opens and closes on one switch and the integrators stand still through the stop phase while the hold settles. The only phase error comes from light that is still on when the window closes: the op-amp needs an input error of I (1 + CL/Cf)/gm to carry the current, and that part of the diode's charge stays on the parked diode. A 12.8 us pulse of 1.25 uA ending at the window's close reads at worst 0.121% low (ff) against the same pulse mid-window, against the project's limit of 0.2% (bench ``pwm_phase``, extracted). The curve is the model's reading with the pulse start swept over a whole period of 128 us (``make records``), with the transistor reading of the pulse that ends at the close beside it. For steady light the same effect reads low by about 0.012% of full scale at T = 128 us and 0.09% at T = 16 us. The model bench measures the input error at tt as 1.49 kOhm times the light current, and the 10 pF of the diode keeps the charge of that voltage.

Noise
-----

.. image:: noise_shares.png

The noise at zero light is 97.6 uV rms in Vdiff at tt, which gives 80.2 dB of dynamic range against 1.0 V full scale (noise bench, schematic with wire loads, estimate). Flicker noise counts from 1 Hz because there is no correlated double sampling. The plot gives each source's share.

Gate stress
-----------

The kit rates the hv gates at 3.3 V. At vdda = 3.6 V the level-shifter drivers, the switch gates and the op-amp outputs see the whole supply. The channel bench prints the largest gate-source and drain-source voltage of those devices from saved nodes. At ff, 3.6 V and 125 C the largest gate-source voltage is 3.87 V and the largest drain-source voltage 3.66 V (CI run of commit 088033a, extracted). At 3.6 V and -40 C, a crossing outside CI, the gate-source voltage reaches 3.93 V, from the undershoot of the level-shifter driver nodes (crossings run, extracted core before the finger merge). At 3.3 V it is 3.63 V, about 0.3 V above the supply, and at 3.0 V 3.29 V. Devices that see the whole supply use L of at least 0.6 um (NMOS) and 0.5 um (PMOS). Operation at 3.6 V is therefore a gate-stress condition that your product's lifetime budget must accept, and 3.3 V is the rating.

Over-range
----------

A reading beyond full scale saturates the active integrator near 0.5 V below vdda. The next reset recovers it within its 4 cycles: after a frame at four times full scale, the two full-scale frames that follow differ by at most 0.012 mV (ff, bench ``overrange``, extracted). The N hold buffer is designed for outn down to 0.9 V, which is vint 0.6 V above vdvcm, or 1.2 times full scale. Readings beyond that are not specified.

Model
-----

model/channel.sv is a real-number SystemVerilog model of the channel with the same ports, driven by rtl/sequencer.sv. Its parameters come from block runs at the same corner (the integrator's effective capacitance, steps, leakage and input error, the single-to-differential gains and offsets, the hold's time constant, pedestal and droop, and the supply current). Against one full-scale frame on transistors with the extracted core it reads 0.998 V against 0.996 V at tt, 0.18% high, and 0.16% and 0.20% high at ss and ff (row model_agreement, at most 1%). It reads high because it takes Cf from the schematic integrator, while the drawn core puts about 73 fF of wiring between vint and the bank plates in parallel with 32 pF.

Layout
------

.. image:: core_layout.png

The drawn core holds both integrators and the single-to-differential stage, 431 by 476 um. The 40 capacitor units of the two integrators sit in an 8 by 5 common-centroid array inside a ring of 30 dummy units, and the two integrators' switches and op-amps are mirrored about the core's axis. The core passes the kit's DRC and LVS against its schematic (``signoff run signoff/core.toml``).
