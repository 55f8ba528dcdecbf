Start-up on SG13G2
==================

The SG13G2 oscillator starts as the SKY130 one does (``doc/startup_sky130.rst``). The start-up leg pulls the gate line GL down while SU is high, the sense pulls SU low once the follower's gate B and the resistor node A are up, and the hold keeps both capacitors reset, the latch cleared and CLK low until H, charged by half a mirror unit, trips its first inverter. Only the devices differ. The reference loop settles slowest at ff and 125 C, with a time constant near 8.6 us in the sizing's settling model (``doc/sizing_sg13g2.rst``), so that corner sets the hold.

Circuit
-------

.. list-table:: Start-up and hold devices on SG13G2
   :header-rows: 1

   * - Instance
     - Cell and size (um)
     - Function
   * - xinject, xlimit
     - startup_injector 2 x 0.3 / 1 sg13_hv_nmos in series, and startup_limit 4 x 0.3 / 10 sg13_lv_nmos in series
     - pulls the gate line down while SU is high; the thick-oxide device on GL leaks picoamperes at 125 C
   * - xsensep
     - startup_sense_p, 4 x 0.3 / 10 sg13_lv_pmos in series
     - pull-up of SU, strong enough to take SU near the supply while B and A are low
   * - xsensen, xsensea
     - startup_sense_n 0.3 / 2 and startup_sense_a 2 / 1, sg13_lv_nmos, in series
     - pull SU low once B and A are both up
   * - xholdsrc
     - hold_source, 2 x 4 / 10 sg13_lv_pmos in series
     - half a mirror unit into H
   * - xholdcap
     - hold_cap, 6 fingers of 5 / 5 sg13_lv_pmos with its well at VSS
     - hold capacitor
   * - xholddis
     - hold_discharge 0.3 / 1 sg13_hv_nmos
     - clears H while SU is high, and leaks picoamperes hot
   * - xholdinvp/n
     - hold_inv_p 1.2 / 0.5 against hold_inv_n 0.3 / 1
     - first inverter after H, ratioed to trip near half the supply
   * - xreadyp/n and the gating of the drivers, the latch and the buffer
     - logic_p and logic_n, 0.3 / 0.5
     - as on SKY130

Startup row
-----------

From ``signoff run signoff/wakeosc_sg13g2.toml`` at commit ba07c7b on the schematic, first edge / reference settling / settled period, all in us:

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Ramp 1 us
     - Ramp 100 us
   * - tt
     - 1.08
     - 19.89 / 16.04 / 9.78
     - 3.64 / 0 / 9.78
   * - tt
     - 1.32
     - 17.84 / 20.86 / 9.82
     - 1.68 / 0 / 9.82
   * - ss_cold
     - 1.08
     - 32.10 / 27.63 / 13.56
     - 6.44 / 0 / 13.56
   * - ss_cold
     - 1.32
     - 20.26 / 22.26 / 13.59
     - 5.18 / 0 / 13.59
   * - ff_hot
     - 1.08
     - 20.07 / 16.90 / 7.46
     - 0.50 / 27.40 / 7.46
   * - ff_hot
     - 1.32
     - 20.33 / 32.82 / 7.43
     - 3.24 / 4.15 / 7.43

The latest first edge is 32.1 us, against the 50 us of the row. The three checked periods after the first edge lie within 2.4 % of the settled period (at ff_hot, 1.32 V and a 1 us ramp, from the tables of the run). In every run Q stays low until READY rises, and READY leads the first rise of Q by at least 3.5 us, so the latch keeps its cleared state through the hold (design review, finding 32). A settling time longer than the first edge means that the reference node, averaged over a period, is still outside 1 % of its final mean, while the periods are already within the 5 % of the rule.

Forced starts
-------------

``benches/startup_cases.py`` runs the same forced starts as on SKY130. The case ``reference_off`` holds GL at VDD and A and B at VSS until the ramp ends, so the reference starts from its zero-current state and the injector must start it. It is the only case in which the injector acts on its own, because in a supply ramp the ramp couples B and A up (design review, finding 31).

.. list-table:: First edge (us), from ``signoff run signoff/wakeosc_sg13g2.toml`` at commit ba07c7b
   :header-rows: 1

   * - Case
     - Held until the ramp ends
     - tt
     - ss_cold
     - ff_hot
   * - caps_high
     - CAPA and CAPB at VDD
     - 18.62
     - 23.30
     - 19.92
   * - latch_q
     - Q at VDD, QB at VSS
     - 18.48
     - 23.16
     - 19.87
   * - latch_qb
     - Q at VSS, QB at VDD
     - 18.48
     - 23.16
     - 19.87
   * - latch_set_reset
     - SA and SB at VDD (S = R = 1)
     - 18.48
     - 23.16
     - 19.87
   * - reference_off
     - GL at VDD, A and B at VSS
     - 12.04
     - 11.24
     - 17.97

Every case gives the startup rule's figure, and each has a stretch row and a goal at the row's 50 us.

Changes found on the way
------------------------

The first SG13G2 sizes of the start-up leg took the SKY130 pull-up in proportion, ten 0.15 / 10 pMOS in series. At ff_hot, 1.08 V and a 1 us ramp the startup bench then gave no figure. SU rose only to 0.53 V, 10 us after the ramp, where the thick-oxide injector barely conducts, and the sense pulled SU low again at 14 us, when A stood at 35 % of its final 0.14 V, because at 125 C the sense devices conduct well below their threshold. The loop then climbed by itself, the hold released at 39.8 us with the reference at 93 %, and the first period after the first edge was 7.82 us against the settled 7.43 us, 5.3 % long. Four 0.3 / 10 pMOS in series, five times the pull-up, keep SU high until the reference is near its current, and the same case now gives its first edge at 20.1 us. These probes ran the startup deck of sign-off on copies of its run folders with the sense cell changed, outside the repository.
