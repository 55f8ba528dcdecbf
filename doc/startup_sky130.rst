Start-up on SKY130
==================

The reference of the oscillator is a self-biased loop, and its gate line carries the gates of every mirror unit (6.5 pF in the sizing). Near its operating point the loop's gain is close to one, so it settles slowly, with a time constant of 5 to 9 us in the probes below, longest at ff and 125 C. An oscillator that starts while the reference is still moving makes periods that are several per cent short or long, which the startup row does not accept (design review, R2). The start-up circuit therefore starts the reference, holds the oscillator until the reference is close to its final current, and only then releases the timing capacitors and CLK.

Circuit
-------

.. list-table:: Start-up and hold devices of ``design/wakeosc.sch``
   :header-rows: 1

   * - Instance
     - Cell and size (um)
     - Nets
     - Function
   * - xinject, xlimit
     - startup_injector 0.42 / 5 and startup_limit 7 x 0.42 / 10 in series, nfet_01v8
     - GL to VSS, gate SU
     - pulls the gate line down while SU is high
   * - xsensep
     - startup_sense_p, 10 x 0.42 / 10 in series, pfet_01v8
     - VDD to SU, gate B
     - weak pull-up of SU
   * - xsensen, xsensea
     - startup_sense_n 0.42 / 4 and startup_sense_a 4 fingers of 5 / 1 in series, nfet_01v8
     - SU to VSS, gates B and A
     - pulls SU low once the follower's gate B and the resistor node A are both up
   * - xholdsrc
     - hold_source, 2 x 1 / 20 in series, pfet_01v8_lvt
     - VDD to H, gate GL
     - half a mirror unit into the hold node
   * - xholdcap
     - hold_cap, 2 fingers of 7 / 5, pfet_01v8 with its well at VSS
     - gate H, the rest VSS
     - accumulation capacitor of about 0.58 pF
   * - xholddis
     - hold_discharge 0.42 / 5, nfet_01v8
     - H to VSS, gate SU
     - clears H while the injector acts
   * - xholdinvp/n, xreadyp/n
     - hold_inv_p and hold_inv_n (0.42 / 0.5, the logic sizes), then logic_p and logic_n
     - H to HB to READY
     - two inverters; the first has cells of its own so that each kit sets its trip point
   * - xdriveAr/As, xdriveBr/Bs
     - logic_p and logic_n
     - a parallel pull-up and a series pull-down in each reset driver
     - RSTA = NAND(QB, READY) and RSTB = NAND(Q, READY), so both capacitors stay reset until READY
   * - xlatchinit
     - logic_n
     - Q to VSS, gate HB
     - holds Q low until READY
   * - xbuffer1r/1s
     - logic_p and logic_n
     - a parallel pull-up and a series pull-down in the first buffer stage
     - CLK = Q AND READY, so CLK stays low until READY

H starts at 0 V on power-up, because its capacitor is tied to VSS. Once current flows in the mirror, H charges at half a unit over 0.58 pF, about 43 mV/us at 25 nA. When H passes the trip point of the first inverter (about 0.8 V at 1.8 V), READY rises, the capacitor on the side that Q selects starts to charge, and the first CLK edge follows one half period later. If the injector acts, SU clears H, so the hold is counted from the moment the injector lets go. From the final current the hold lasts about 0.58 pF x 0.8 V / 25 nA = 18.6 us. Because the hold current is a mirror copy, it scales with the unit current, as the period and the loop's time constant do.

In steady state SU rests below 0.05 V, H at VDD and READY high (hold bench, below), so the additions draw no static current beyond the sense pull-up, and the osc, line and temp figures are those of the schematic without the hold (96.70 kHz and 0.748 uA at tt in ``signoff run signoff/wakeosc_sky130.toml`` at commit 67478dc).

A probe of the hold at tt, 1.8 V and a 1 us ramp (the startup bench of ``signoff sim signoff/wakeosc_sky130.toml startup --schematic --corner tt --at vdd=1.8 --at ramp_us=1`` with H, SU and READY saved) saw H rise at 42.5 mV/us between 20 and 30 us, against the 43 mV/us of the hand value above, and READY rise at 30.5 us. In that run SU never rose. The supply ramp couples the follower's gate up, so the loop starts by itself and comes up over about 20 us, and the hold counts from the first current. The injector acts where the loop rests in a near-zero state after the ramp, as it did at ff and 125 C and 1.98 V in the probes.

Startup bench
-------------

``benches/startup.sch`` ramps the supply from 0 V to ``vdd`` over ``ramp_us`` with every node at 0 V, runs 150 us past the ramp, and writes CLK, the supply, the ramp's end time (the source ``vramp``) and the resistor node A. ``python3 -m hawkwake.measure startup startup.dat`` then prints three figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - first_edge_us
     - time from the end of the ramp to the middle (50 %) of the first CLK transition from below 10 % to above 90 % of the final supply, or back, whose 10 % and 90 % crossings both lie after the end of the ramp. It is printed only when the next three whole periods of the same sense are each within 5 % of the settled period.
   * - period_us
     - the settled period, the mean of the last two whole periods of the run. The run fails when these differ by more than 1 %, or when fewer than five whole periods follow the first edge.
   * - settle_us
     - time from the end of the ramp at which the mean of v(a) over one settled period last lies more than 1 % from its final mean, 0 when it had settled before the ramp ended.

The measurement is held on hand-placed waveforms in ``tests/test_startup.py``: a normal start reads the placed edge within one step, a CLK that follows the supply and a CLK that makes one edge give no figure, an edge whose 10 % point lies 5 ns inside the ramp is skipped while one that starts 5 ns after it counts, periods 6 % off in either direction give no figure and 4 % off give it, and the settling time of a step seen through the window matches its hand value of 23.1 us.

Hold bench
----------

The sense weighs two currents that follow different things. The pull-down through ``startup_sense_a`` can carry at most a fixed multiple of M1's current, because its gate sits at V_GS1, while the pull-up's drive grows with VDD - B. Their ratio is least where the unit current is least and the supply highest, at ff, 125 C, slow passives and 1.98 V. If the pull-up wins there, SU rises until the injector lifts the loop far enough to balance it, ``hold_discharge`` sinks more than the half unit of the hold source, H drains, READY falls, and CLK stops with both capacitors reset. With four fingers on A, the pull-down at SU = 1.0 V sinks 3.8 times the current of the pull-up at SU = 0.05 V at that corner, and at least 3.3 times over 30 fixed-seed mismatch samples. These figures come from a DC operating point of the reference with the start-up leg and the hold, H held at 1.0 V and every cell's extracted netlist (``signoff extract``) in place of its schematic, a probe outside the repository at commit 8fad5e1. At every other process, temperature and passive corner the ratio is larger, and at the sign-off corner ff_hot and 1.98 V it is 6.4.

``benches/hold.sch`` ramps the supply over 1 us like the startup bench and runs 1 ms, long enough for a hold that drains to stop CLK. ``python3 -m hawkwake.measure hold hold.dat`` prints three figures over the last 200 us of the run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Row of the crossings run
   * - su_rest_v
     - mean of SU
     - within 0.05 V of VSS
   * - h_least_pct
     - least level of H, in per cent of the final supply
     - at least 90 %
   * - late_edges
     - full-swing CLK transitions (10 % to 90 % of the final supply, or back) that lie wholly in the window
     - at least 2

The bench runs only in the crossings run (``doc/crossings_sky130.rst``), at each of its corners at 1.62 and 1.98 V and over 30 mismatch samples at ff, 125 C, slow passives and 1.98 V, because the sign-off corners pair ff with fast passives. In the crossings run at commit 8fad5e1 SU rests at 0.017 V at most, at ff, 125 C, slow passives and 1.98 V, H stays above 99.9 % of the supply and CLK runs at every corner and supply. Over the 30 samples SU lies between 0.016 and 0.018 V. At the three sign-off corners the same bench, run by ``signoff sim studies/crossings_sky130.toml hold --schematic --samples 0 --corner tt,ss_cold,ff_hot`` at commit 021db34, gives SU at most 0.011 V (ff_hot, 1.98 V), H above 99.9 % and CLK running.

``tests/test_hold.py`` holds the measurement on placed waveforms: a mean of SU that takes the window alone, a dip of H inside and outside the window, a clock that stops just before and just inside it, a run one step longer than the window against one exactly as long, and a missing column or garbled table, which fail. It also runs the deck with a stand-in block, so that the columns that the measurement reads are the ones the deck writes.

Figures
-------

From ``signoff run signoff/wakeosc_sky130.toml`` on the schematic at commit 8fad5e1, first edge / reference settling / settled period, all in us:

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Ramp 1 us
     - Ramp 100 us
   * - tt
     - 1.62
     - 34.10 / 31.22 / 10.28
     - 3.54 / 0 / 10.28
   * - tt
     - 1.98
     - 35.30 / 29.82 / 10.40
     - 4.97 / 0 / 10.40
   * - ss_cold
     - 1.62
     - 38.29 / 32.54 / 12.80
     - 11.55 / 5.51 / 12.80
   * - ss_cold
     - 1.98
     - 37.98 / 29.51 / 12.88
     - 0.65 / 0 / 12.88
   * - ff_hot
     - 1.62
     - 32.69 / 38.09 / 8.60
     - 3.65 / 6.47 / 8.60
   * - ff_hot
     - 1.98
     - 37.83 / 38.37 / 8.76
     - 0.04 / 5.80 / 8.76

The latest first edge is 38.3 us, against the 50 us of the row. With a 100 us ramp the hold ends during the ramp, the oscillator runs before the ramp ends, and the first edge after it falls anywhere within half a period. In these runs the three checked periods after the first edge are at most 2.95 % from the settled period (at ff_hot, 1.62 V and a 1 us ramp, from the tables of the run), and also at most 2.95 % in the crossings run (``doc/crossings_sky130.rst``, commit 8fad5e1). At ff_hot the reference is within 1 % only after the first edge, but within the 5 % that the periods need.

The first edge is latest at a crossing outside sign-off, ff with slow passives and 125 C, and there inside the supply range rather than at its ends, which are the only supplies of the row. ``signoff sim studies/crossings_sky130.toml startup --schematic --corner ff_slow_passives_hot --at ramp_us=1 --at vdd=V``, with V the supplies of the table in one list, gives:

.. list-table:: First edge after a 1 us ramp at ff, 125 C and slow passives, commit 8fad5e1
   :header-rows: 1

   * - Supply (V)
     - First edge (us)
   * - 1.62
     - 43.78
   * - 1.66
     - 44.30
   * - 1.70
     - 44.83
   * - 1.74
     - 45.38
   * - 1.78
     - 45.92
   * - 1.80
     - 46.20
   * - 1.82
     - 46.49
   * - 1.84
     - 46.95
   * - 1.86
     - 48.78
   * - 1.88
     - 50.14
   * - 1.90
     - 50.90
   * - 1.92
     - 51.17
   * - 1.94
     - 50.53
   * - 1.96
     - 49.26
   * - 1.98
     - 47.75

The row is missed from 1.88 to 1.94 V, by up to 1.2 us, and the miss is listed in ``signoff/pending``. At this corner the unit current is least, so after the ramp the follower's current pulls the gate line down from the supply slowly, the reference droops, SU rises and the injector acts until about 18 us. The hold then takes about 25 us at this corner's unit current before the first half period of 7 us. These times are from probes of the same start at 1.9 and 1.98 V with SU, H and READY saved, outside the repository.

Forced starts
-------------

``benches/startup_cases.py`` (the ``startup_cases`` bench of sign-off) runs the startup bench with a 1 us ramp on a copy of the sign-off netlist in which ideal switches of 10 ohm hold nodes of the block to a rail until the ramp ends. The block itself is unchanged. The command fails when a forced node was more than 5 % of the supply from its rail when the ramp ended, because the case was then not exercised. A case that breaks the start-up rule of the startup bench prints no figure, with the reason on stderr, so its row is not measured and its goal fails, while the other cases of the run keep their figures.

.. list-table:: First edge (us), from ``signoff run signoff/wakeosc_sky130.toml`` at commit 8fad5e1
   :header-rows: 1

   * - Case
     - Held until the ramp ends
     - tt
     - ss_cold
     - ff_hot
   * - caps_high
     - CAPA and CAPB at VDD
     - 34.61
     - 37.53
     - 34.32
   * - latch_q
     - Q at VDD, QB at VSS
     - 34.62
     - 37.53
     - 34.32
   * - latch_qb
     - Q at VSS, QB at VDD
     - 34.62
     - 37.53
     - 34.32
   * - latch_set_reset
     - SA and SB at VDD (S = R = 1)
     - 34.62
     - 37.53
     - 34.32
   * - reference_off
     - GL at VDD, A and B at VSS
     - 24.96
     - 28.05
     - none

The first four cases give the startup rule's figure, because the hold resets both capacitors, clears the latch and keeps CLK low until the reference is near its final current. Each has a stretch row and a goal at the row's 50 us.

The case ``reference_off`` starts the reference from its zero-current state, so the injector must start it, which no supply ramp makes it do (design review, finding 31). At tt and ss_cold it meets the row. At ff_hot the loop starts, but the reference overshoots: A stands at 0.341 V 15 us after the ramp and at 0.331 V at 20 us against a final 0.321 V. The hold source takes its gate from GL, so the overshoot charges H faster, READY rises at 20.5 us instead of the 30 to 35 us of the other starts, and the first period is 8.21 us against the settled 8.68 us, 5.4 % short (tables of the same run). The case gives no figure there, its row is printed as not measured, and it carries no goal. It is a listed miss.

Three lengths of the start-up limit were tried on copies of the case's run folders, outside the repository, with the cell changed in the netlist. These runs had the one-finger sense on A of commit ba07c7b, with which the drawn limit left the first period 8.5 % short:

.. list-table:: ``reference_off`` at ff_hot and the startup row, against the start-up limit
   :header-rows: 1

   * - startup_limit (0.42 / 10 in series)
     - reference_off at ff_hot (us)
     - Other effects
   * - 7 (as drawn)
     - none, first period 8.5 % short (5.4 % with the present sense)
     -
   * - 10
     - none
     -
   * - 14
     - 36.75
     - first edge at ff_hot, 1.98 V and a 1 us ramp from 33.33 to 46.13 us, reference_off at ss_cold from 28.94 to 42.78 us
   * - 20
     - 45.76
     -

A longer limit slows the injector, so the reference overshoots less, but it also slows every start in which the injector acts, and at 14 devices the startup row keeps less than 4 us of its 50 us at ff_hot and 1.98 V before the crossings are counted. The limit therefore stays at 7. A hold source fed from a copy that does not follow the overshoot, or a hold counted from the moment SU falls, is left for the next change of the start-up leg.

Changes found on the way
------------------------

The first schematic's start-up leg, a 0.42 / 5 injector and a sense inverter of two 0.42 / 10 devices on B, failed the rule in three ways, each seen in transient probes of the schematic at 1.62 and 1.98 V with a 1 us ramp and the kit's corner libraries (``tt`` at 27 C, ``ss`` at -40 C and ``ff`` at 125 C of the combined library, outside sign-off), and a fourth showed up in the forced starts.

- The injector pulls the gate line at about 1 V/us, and SU lets go only after B rises, so at tt the line went 0.38 V below its final level and v(a) rose 18 % above its own. The first period after the ramp was 55 % (ss, 1.62 V) to 86 % (ff, 1.98 V) short. The 7 x 0.42 / 10 stack in series slows the pull-down about fifteenfold.
- At ff, 125 C and 1.98 V, B rests at 0.74 V, and the sense inverter left SU at 0.66 V in operation, so the injector stayed partly on. After the ramp the period settled at 9.86 us against 10.92 us at 1.62 V, 9.7 % shorter, while the line bench, which starts from an operating point with SU low, sees 1.1 % at ff_hot. The sense now pulls SU down through B and A in series against a 100 um pull-up, and SU rests below 0.05 V there. With it the same probe settles at 11.10 and 10.92 us.
- A hold charged from the mirror is shortened by the same overshoot, and a hold that starts at power-up can end before the loop is up. The hold is therefore cleared by SU and counts half a unit.
- Released from S = R = 1 at ff_hot, the NOR latch came to rest at Q = 0.76 V and QB = 0.75 V for the whole run, with reset switch B half on, and with the latch held at Q high until the ramp ended, clearing it made a CLK edge 6 ns after the ramp whose next period was 41.9 us. The latch is now cleared during the hold and CLK is gated by READY.

Limits of these runs
--------------------

A bench started from a bare operating point at ff_hot and 1.8 V sits at the latch's half-way point (Q = 0.76 V, QB = 0.75 V), which ngspice finds as the DC solution and keeps, since a transient has no noise. A current of 10 pA for 10 ns into Q (0.1 fC) moves it off, and the block then oscillates, so the point is unstable. Every sign-off bench starts from a supply ramp or an initial condition.

The sizing's first-edge figure (18.8 us at ff_hot in ``doc/sizing_sky130.rst``) models the slew, the settling from a 95 % hand-over and one half period, but not the hold, so it is about half of the simulated first edge.
