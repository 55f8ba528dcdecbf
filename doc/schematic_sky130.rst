Oscillator schematic on SKY130
==============================

``design/wakeosc.sch`` draws the oscillator from the primitive cells of ``design/sky130/sizes.toml`` alone. Every symbol in ``design/symbols`` is written by ``python -m hawkwake.symbols sky130`` from the ports of its cell, and its netlist line instantiates that cell's own subcircuit. ``make sky130`` netlists the schematic with xschem in batch and joins it with the generated subcircuits into ``build/sky130/spice/wakeosc.spice`` (``python -m hawkwake.netlist sky130``). The join refuses any element that is not a cell instance, a parameter on an instance, a cell without its subcircuit file, a port count that differs from the cell's, and ``m=`` in any cell.

.. list-table:: Ports of ``wakeosc``
   :header-rows: 1

   * - Port
     - Description
   * - VDD
     - supply, 1.8 V nominal
   * - VSS
     - ground and substrate
   * - CLK
     - clock output, buffered latch output Q

Circuit
-------

The bias mirror's input carries the resistor leg. The follower holds the resistor's top node at the gate voltage of M1, which the mirror feeds with one unit, so the leg carries V_GS1 / R. The threshold diode M2 takes one unit and sets V_TH, the gate of both comparators' reference side. The start-up leg is an inverter of two long devices on the follower's gate node and an injector on the mirror's gate line. While the reference is off, the follower's gate is low, the inverter's output is high and the injector pulls the gate line down. Once the loop runs, the follower's gate sits at 0.75 to 1.23 V and the injector is off.

Each timing capacitor charges from one mirror unit and has its own reset switch and comparator. The comparator is the pMOS pair with its well on the common source, three tail units, and a 1:1 nMOS mirror load with its input on the capacitor side. Its output drives the starved stage, an nMOS (``stage_n``) whose pull-up is two mirror units. A pMOS (``stage_feedback``) from the tail node to the comparator output, gated by the stage output, turns on as the stage falls and pushes the rest of the tail current into the output node, so the stage snaps over and the latch sees a fast edge. An inverter follows each stage.

The latch is two NOR gates. The gate that comparator A sets has wider pull-ups (``latch_p_skew``, 1.0 um against 0.84 um), so that the two halves never balance. Reset switch A is driven by the inverse of Q̄ and reset switch B by the inverse of Q, so a comparator that trips resets its own capacitor and releases the other. CLK is Q through two inverters, the second of ``buffer_n`` and ``buffer_p``.

.. list-table:: Cells added for the schematic
   :header-rows: 1

   * - Cell
     - Primitive and device
     - Size (um)
     - Ports
     - Instances
   * - comparator_load
     - mirror, nfet_01v8
     - 5 / 1, 1:1
     - OUT IN VSS
     - 2
   * - follower
     - devicerow, nfet_01v8
     - 5 / 2, 2 fingers
     - D G S VSS
     - 1
   * - startup_injector
     - devicerow, nfet_01v8
     - 0.42 / 5
     - D G S VSS
     - 1
   * - startup_sense_n
     - devicerow, nfet_01v8
     - 0.42 / 10
     - D G S VSS
     - 1
   * - startup_sense_p
     - devicerow, pfet_01v8
     - 0.42 / 10
     - D G S VDD
     - 1
   * - stage_n
     - devicerow, nfet_01v8
     - 1 / 0.5
     - D G S VSS
     - 2
   * - stage_feedback
     - devicerow, pfet_01v8
     - 0.42 / 0.5
     - D G S VDD
     - 2
   * - logic_n
     - devicerow, nfet_01v8
     - 0.42 / 0.5
     - D G S VSS
     - 11
   * - logic_p
     - devicerow, pfet_01v8
     - 0.42 / 0.5
     - D G S VDD
     - 5
   * - latch_p
     - devicerow, pfet_01v8
     - 0.84 / 0.5
     - D G S VDD
     - 2
   * - latch_p_skew
     - devicerow, pfet_01v8
     - 1 / 0.5
     - D G S VDD
     - 2
   * - buffer_n
     - devicerow, nfet_01v8
     - 0.84 / 0.5
     - D G S VSS
     - 1
   * - buffer_p
     - devicerow, pfet_01v8
     - 1.68 / 0.5
     - D G S VDD
     - 1

The comparator load is 5 um wide, not 4 um as first sized, because ngspice refuses two nfet_01v8 fingers of 1.68 to 2.1 um at 1 um length (Dsub is negative in that model bin). Every cell passes DRC, LVS and extraction in ``signoff run signoff/wakeosc_sky130.toml --only drc,lvs,pex``.

Simulation options
------------------

Every run below uses ``.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-6`` and completes at every corner, supply and temperature listed, from the initial condition, from a 1 us supply ramp and from a bare operating point.

Simulated against predicted
---------------------------

The figures come from ``make sky130 && PYTHONPATH=. python3 studies/schematic_sky130.py``. Each run starts from an initial condition that sets the latch and discharges both capacitors, runs 80 us with 50 fF on CLK, and reads whole periods after the first two. The delay t_d runs from the capacitor crossing V_TH to the CLK edge. The dip is how far below VSS a released capacitor starts its ramp. The predictions are those of ``doc/sizing_sky130.rst`` (``python -m hawkwake.sizing sky130``).

.. list-table:: Corners at 1.8 V
   :header-rows: 1

   * - Corner
     - Frequency (kHz), simulated / predicted
     - t_d (us), simulated / predicted
     - V_TH (mV), simulated / predicted
     - Dip (mV)
     - Supply current (uA)
   * - tt, 27 C
     - 98.73 / 99.93
     - 0.422 / 0.458
     - 381.1 / 378.5
     - 16.8
     - 0.751 / 0.727
   * - ss_cold
     - 79.04 / 78.72
     - 0.377 / 0.435
     - 487.3 / 487.6
     - 14.3
     - 0.807
   * - ff_hot
     - 113.52 / 117.44
     - 0.862 / 0.947
     - 220.8 / 217.6
     - 18.7
     - 0.763

.. list-table:: Rows
   :header-rows: 1

   * - Row
     - Simulated
     - Predicted
     - Limit
   * - freq, tt
     - 98.73 kHz
     - 99.9 kHz
     - 90 to 110 kHz
   * - idd, tt
     - 0.751 uA
     - 0.727 uA
     - at most 1.0 uA
   * - line, tt
     - +0.53 % at 1.62 V, -0.52 % at 1.98 V
     - 0.01 %
     - at most 3 %
   * - line, ss_cold
     - +0.32 % at 1.62 V, -0.32 % at 1.98 V
     - 0.01 %
     - at most 3 %
   * - line, ff_hot
     - +0.83 % at 1.62 V, -0.46 % at 1.98 V
     - 0.01 %
     - at most 3 %
   * - temp, tt
     - +0.98 / +0.43 / -1.00 / -2.32 % at -40 / 0 / 85 / 125 C
     - +0.14 / +0.08 / -0.78 / -1.30 % (period shifts of the report, as frequency)
     - within 8 %

Every row holds at schematic level. The delay grows from 0.332 us at -40 C to 0.738 us at 125 C at tt (0.383 and 0.535 us at 0 and 85 C). It is 6 to 8 % of the half period at tt, ss_cold and at -40 C, but 14 % at tt and 125 C and 20 % at ff_hot, so the plan's aim of 10 % is missed there, as the sizing predicted (22 % at ff_hot). At ff_hot and 1.62 V the comparator output peaks at 0.49 V, and the starved stage still pulls its output down to 0.12 V, so the stage trips fully at that corner.

Started from a bare operating point instead (``--start op``), with no initial condition, every run oscillates and lands within 0.2 % of the frequencies above, so the latch leaves any half-way state it is given.

What explains the differences
-----------------------------

Three terms the sizing leaves out set the frequency at each corner.

The reset switch injects its channel and overlap charge into the capacitor as it opens, so each ramp starts 11 to 22 mV below VSS. At tt the dip adds 4.4 % to the 381 mV swing, at ss_cold 2.9 % of 487 mV and at ff_hot 8.5 % of 221 mV.

Per volt, the ramp rises faster than the sizing's timing charge and unit current give. The time from release to the V_TH crossing (the half period less t_d) over the swing from the dip to V_TH is 11.67, 11.86 and 14.79 us/V at tt, ss_cold and ff_hot, against 12.01, 12.13 and 15.22 us/V predicted, 2.3 to 2.9 % faster. The charging outputs sit at 1.4 to 1.8 V of source-drain voltage against the diode's 0.66 V at tt, so their output conductance raises the charging current, and the gate charge of the pair is an estimate from a DC sweep. These runs do not separate the two.

The delay is 36 to 85 ns shorter than the sizing's model at every corner, because the schematic's starved stage has a 1 / 0.5 um input instead of the logic nMOS the model assumes, and the feedback pMOS snaps the stage over once it starts to fall. The model counts neither.

Together these leave tt 1.2 % and ff_hot 3.3 % below their predictions, where the dip is the largest term, and ss_cold 0.4 % above it.

The temperature shift is about 1 % larger than predicted, and the dip is most of the reason. Its share of the swing grows from 3.7 % at -40 C to 7.0 % at 125 C because V_TH falls, which lowers the hot frequency against the cold one by about 3 %. The delay grows by 0.41 us from -40 to 125 C against 0.47 us predicted, which offsets part of it.

The sizing models no channel-length modulation, so it predicts no line shift. The dip grows with the supply (13.7 to 19.7 mV at tt from 1.62 to 1.98 V), because the switch's gate swing does, and that alone would lower the frequency by about 1.5 % over the range at tt. The simulated change is 1.0 %, so the other supply terms, among them the drain conductance of the charging outputs, partly cancel it.

The supply current between edges is 703 nA at tt, as the static branches of the budget predict. The remaining 48 nA is switching charge, about 0.49 pC a period against 0.24 pC in the budget, which counts the latch, the buffer and its load but not the two reset-switch gates (about 19 fF each, charged to 1.8 V every period), the starving current that flows while a tripped stage waits for its capacitor to reset, or the feedback pMOS. At ff_hot and 1.98 V the start-up inverter's pMOS conducts against its nMOS, because the follower's gate sits at only 0.75 V there, and the supply current rises to 0.976 uA. The idd row holds at tt only.

Start-up
--------

``PYTHONPATH=. python3 studies/schematic_sky130.py --start ramp`` ramps the supply from 0 V over 1 us instead of starting from the initial condition. The oscillator starts in every run, at tt, ss_cold and ff_hot and at 1.62 and 1.98 V. Over the 80 us of these runs the mean frequency is up to 8 % above the settled figure at tt and 19 % at ff_hot, because the reference overshoots and then settles with the slow time constant of its gate line.

The oscillator is not yet held reset until the reference is near its final current, so the first periods after a ramp are short. While the reference is off, the follower's gate creeps up, and the start-up inverter must see it as low. The inverter fires in every one of these runs, but its margin against that state has not been swept over corners and supplies. Both belong to the start-up bench.
