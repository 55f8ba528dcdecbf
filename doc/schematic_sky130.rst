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

The bias mirror's input carries the resistor leg. The follower holds the resistor's top node at the gate voltage of M1, which the mirror feeds with one unit, so the leg carries V_GS1 / R. The threshold diode M2 takes one unit and sets V_TH, the gate of both comparators' reference side. The start-up leg senses the follower's gate B and the resistor's top node A. While either is low, a long pull-up holds SU high and a slow injector pulls the gate line down. Once the loop runs, two devices in series on B and A hold SU low, and the injector is off. A hold keeps both capacitors reset, the latch cleared and CLK low until the reference is near its final current. ``doc/startup_sky130.rst`` describes the start-up leg and the hold.

Each timing capacitor charges from one mirror unit and has its own reset switch and comparator. The comparator is the pMOS pair with its well on the common source, three tail units, and a 1:1 nMOS mirror load with its input on the capacitor side. Its output drives the starved stage, an nMOS (``stage_n``) whose pull-up is two mirror units. A pMOS (``stage_feedback``) from the tail node to the comparator output, gated by the stage output, turns on as the stage falls and pushes the rest of the tail current into the output node, so the stage snaps over and the latch sees a fast edge. An inverter follows each stage.

The latch is two NOR gates. The gate that takes comparator A's output and drives Q̄ has wider pull-ups (``latch_p_skew``, 1.0 um against 0.84 um), so that the two halves never balance. Reset switch A is driven by the inverse of Q̄ and reset switch B by the inverse of Q, so a comparator that trips resets its own capacitor and releases the other. Each driver is a NAND with the hold's READY, which turns both switches on during the hold. CLK is Q through a NAND with READY and an inverter of ``buffer_n`` and ``buffer_p``.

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
   * - startup_limit
     - devicerow, nfet_01v8
     - 0.42 / 10, 7 in series
     - D G S VSS
     - 1
   * - startup_sense_n
     - devicerow, nfet_01v8
     - 0.42 / 4
     - D G S VSS
     - 1
   * - startup_sense_a
     - devicerow, nfet_01v8
     - 5 / 1
     - D G S VSS
     - 1
   * - startup_sense_p
     - devicerow, pfet_01v8
     - 0.42 / 10, 10 in series
     - D G S VDD
     - 1
   * - hold_source
     - devicerow, pfet_01v8_lvt
     - 1 / 20, 2 in series
     - D G S VDD
     - 1
   * - hold_cap
     - devicerow, pfet_01v8
     - 7 / 5, 2 fingers
     - D G S VDD (VDD tied to VSS)
     - 1
   * - hold_discharge
     - devicerow, nfet_01v8
     - 0.42 / 5
     - D G S VSS
     - 1
   * - stage_n
     - devicerow, nfet_01v8
     - 2 / 0.5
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
     - 15
   * - logic_p
     - devicerow, pfet_01v8
     - 0.42 / 0.5
     - D G S VDD
     - 10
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

The figures come from ``make sky130 && PYTHONPATH=. python3 studies/schematic_sky130.py``. Each run starts from an initial condition that sets the latch and discharges both capacitors, runs 80 us with 50 fF on CLK, and reads whole periods after the first two. The delay t_d runs from the capacitor crossing V_TH to the CLK edge. The dip is how far below VSS a released capacitor starts its ramp. The predictions are those of Sizing on sky130A, sections Predicted rows, Temperature drift and Corners (``python -m hawkwake.sizing sky130``).

.. list-table:: Corners at 1.8 V
   :header-rows: 1

   * - Corner
     - Frequency (kHz), simulated / predicted
     - t_d (us), simulated / predicted
     - V_TH (mV), simulated / predicted
     - Dip (mV)
     - Supply current (uA)
   * - tt, 27 C
     - 98.19 / 99.93
     - 0.451 / 0.458
     - 381.0 / 378.5
     - 16.9
     - 0.752 / 0.727
   * - ss_cold
     - 78.69 / 78.72
     - 0.406 / 0.435
     - 487.3 / 487.6
     - 14.6
     - 0.808
   * - ff_hot
     - 117.36 / 117.44
     - 0.728 / 0.947
     - 220.6 / 217.6
     - 18.6
     - 0.653

.. list-table:: Rows
   :header-rows: 1

   * - Row
     - Simulated
     - Predicted
     - Limit
   * - freq, tt
     - 98.19 kHz
     - 99.9 kHz
     - 90 to 110 kHz
   * - idd, tt
     - 0.752 uA
     - 0.727 uA
     - at most 1.0 uA
   * - line, tt
     - +0.54 % at 1.62 V, -0.52 % at 1.98 V
     - 0.01 %
     - at most 3 %
   * - line, ss_cold
     - +0.32 % at 1.62 V, -0.33 % at 1.98 V
     - 0.01 %
     - at most 3 %
   * - line, ff_hot
     - +0.82 % at 1.62 V, -0.89 % at 1.98 V
     - 0.01 %
     - at most 3 %
   * - temp, tt
     - +1.00 / +0.43 / -0.87 / -1.00 % at -40 / 0 / 85 / 125 C
     - +0.14 / +0.08 / -0.78 / -1.30 % (period shifts of the report, as frequency)
     - within 8 %

Every row holds at schematic level. At tt the delay grows from 0.360 us at -40 C to 0.700 us at 125 C (0.412 and 0.558 us at 0 and 85 C). It is 6 to 9 % of the half period at tt, at ss_cold and at -40 C, but 14 % at tt and 125 C and 17 % at ff_hot, so the plan's aim of 10 % is missed there, as the sizing predicted (22 % at ff_hot). At ff_hot the comparator output peaks at only 466 mV, and the starved stage still pulls its output down to 29 to 40 mV, so the stage trips fully at that corner.

Started from a bare operating point instead (``--start op``), with no initial condition, the runs at tt (1.62, 1.8 and 1.98 V) and at ss_cold oscillate and land within 0.1 % of the frequencies above. At ff_hot and 1.8 V the operating point that ngspice finds is the latch's half-way point (Q at 0.76 V, Q̄ at 0.75 V), which a transient without noise keeps, and the study stops there. A charge of 0.1 fC into Q moves the latch off that point (``doc/startup_sky130.rst``). With the first start-up leg every run from an operating point oscillated.

What explains the differences
-----------------------------

Three terms that the sizing leaves out, or models otherwise, set the frequency at each corner.

The reset switch injects its channel and overlap charge into the capacitor as it opens, so each ramp starts 12 to 22 mV below VSS. At tt the dip adds 4.5 % to the 381 mV swing, at ss_cold 3.0 % of 487 mV and at ff_hot 8.5 % of 221 mV.

Per volt, the ramp rises faster than the sizing's timing charge and unit current give. The time from release to the V_TH crossing (the half period less t_d) over the swing from the dip to V_TH is 11.66, 11.85 and 14.77 us/V at tt, ss_cold and ff_hot, against 12.01, 12.13 and 15.21 us/V predicted, 2.3 to 2.9 % faster. The charging outputs sit at 1.4 to 1.8 V of source-drain voltage against the diode's 0.66 V at tt, so their output conductance raises the charging current, and the gate charge of the pair is an estimate from a DC sweep. These runs do not separate the two.

The delay is 7 and 29 ns shorter than the sizing's model at tt and ss_cold, and 220 ns shorter at ff_hot. The starved stage's input is 2 / 0.5 um instead of the logic nMOS the model assumes, so it trips at a lower gate voltage, which counts most at ff_hot, where the comparator output swings least, and its larger gate slows the output node at the other corners. The feedback pMOS then completes the fall, which the model does not count either.

At tt the dip outweighs the faster ramp and leaves the frequency 1.7 % below its prediction. At ff_hot the larger dip is offset by the shorter delay, and at ss_cold the terms cancel, so both corners land within 0.2 % of theirs.

The dip's share of the swing grows from 3.8 % at -40 C to 7.0 % at 125 C because V_TH falls, which lowers the hot frequency against the cold one by about 3 %. The delay grows by 0.34 us from -40 to 125 C against 0.47 us predicted, which raises it by about 2.6 %. The two nearly cancel, and the largest temperature shift is 1.00 % against 1.30 % predicted, though its shape differs from the prediction's.

The sizing models no channel-length modulation, so it predicts no line shift. The dip grows with the supply (13.9 to 19.9 mV at tt from 1.62 to 1.98 V), because the switch's gate swing does, and that alone would lower the frequency by about 1.5 % over the range at tt. The simulated change is 1.1 %, so the other supply terms, among them the drain conductance of the charging outputs, partly cancel it.

The supply current between edges (the static column of the study) is 0.703 uA at tt, as the static branches of the budget predict. The remaining 49 nA is switching charge, about 0.50 pC a period against 0.24 pC in the budget, which counts the latch, the buffer and its load but not the two reset-switch gates (about 19 fF each, charged to 1.8 V every period), the starving current that flows while a tripped stage waits for its capacitor to reset, or the feedback pMOS. At ff_hot the current between edges grows from 0.549 uA at 1.62 V to 0.572 uA at 1.98 V. With the first start-up sense it grew to 0.819 uA, because that sense inverter's pMOS conducted against its nMOS where the follower's gate sits lowest (design review, S2). The idd row holds at tt only.

Start-up
--------

``PYTHONPATH=. python3 studies/schematic_sky130.py --start ramp`` ramps the supply from 0 V over 1 us instead of starting from the initial condition, and runs 160 us, because the start-up hold keeps the oscillator reset for up to 40 us. The oscillator starts in every run, at every corner, supply and temperature of the table above, and the mean frequency over the periods after the first two lies within 0.15 % of the figures from the initial condition. With the first start-up leg, which had no hold, the same runs over 80 us were 2.7 to 19.2 % fast, because the reference overshot and then settled with the slow time constant of its gate line. ``doc/startup_sky130.rst`` describes the start-up leg, the hold and the startup bench that holds them to the startup row.
