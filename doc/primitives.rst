Layout primitives
=================

Each primitive is one Python module under ``hawkwake/primitives`` that draws a cell in Magic Tcl and writes the cell's own subcircuit from the geometry it drew. ``python -m hawkwake.build KIT`` builds every cell of ``design/KIT/sizes.toml`` into ``build/KIT`` as Magic Tcl, GDS and SPICE. A cell table names its primitive and gives the parameters below; an unknown or missing key fails the build.

Every primitive is held in CI by ``tests/test_extraction.py`` at two sizes, with the cases in ``tests/cases/extraction``. The test extracts the drawn cell with Magic and compares every device of the cell's own subcircuit with the extracted one. A 2 % change of ``w``, ``l``, ``ad``, ``as``, ``pd`` or ``ps`` in either direction, or one finger more, must make the comparison fail, and the test checks that it does. The committed cells are checked by ``signoff run signoff/wakeosc_sky130.toml`` and ``signoff run signoff/wakeosc_sg13g2.toml`` for DRC, LVS and extraction. Each primitive draws on the project's own layer names, and everything that differs between the kits lives in ``hawkwake/kit``.

Sizes are in um. Lengths must lie on the kit's grid, and every device must lie inside its model's range of ``w`` and ``l``.

Ratioed current mirror (mirror)
-------------------------------

A row of unit devices with their gates on the input, one diode-connected input and any number of outputs, each a whole number of units. A unit longer than the model's longest gate is drawn as equal gates in series. When any count is odd, every unit is drawn as two parallel fingers of half its width. A size whose fingers, whole or halved, are narrower than the model's minimum or than a diffusion contact with its enclosure is refused (0.6 um on SG13G2 with odd counts, where the comparator load is 0.6 / 10 um). The fingers are dealt in mirrored pairs from both row ends inward, so every output's centroid lies on the input's. Tap columns cut the row into even, mirrored groups within the latch-up distance of a tap, and every group has a dummy at each end at the active pitch, with its gate on the input.

.. list-table:: Parameters
   :header-rows: 1

   * - Key
     - Meaning
   * - ``device``
     - Kit device role of a transistor (``pmos_low_vt`` for the bias mirror)
   * - ``w``, ``l``
     - Size of one unit
   * - ``inputs``
     - Units of the diode-connected input
   * - ``outputs``
     - Table of output port names and their unit counts
   * - ``supply``, ``input_port``
     - Names of the supply and input ports (``VDD`` and ``IN`` by default)
   * - ``ring``
     - A guard ring on the supply around the whole mirror (false by default)

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``IN``
     - metal 1 track
     - gates and the input's drains
   * - one per output
     - metal 1 track
     - the output's drains
   * - ``VDD``
     - metal 1 rail
     - sources, body, taps and dummies

``tests/test_mirror.py`` holds every output's centroid on the input's on the committed bias mirror and on cases with several odd counts, the dummy gap at the active gap, and Magic DRC clean. The committed cell ``bias_mirror`` is ringed, with 76 devices in its subcircuit and 2631.4 um2, from ``signoff run signoff/wakeosc_sky130.toml``.

Poly resistor array (resarray)
------------------------------

Equal strips of one fixed-width poly resistor in series, at the minimum resistor spacing, with dummy strips at both ends whose heads are tied to the substrate taps on both sides. Active strips are joined head to head in local interconnect, alternately at the top and the bottom. The drawn body ``l`` is what the strip measures between its heads, and Magic extracts it 0.16 um longer on SKY130, up to each head's contact cut, which the sizing takes into account.

.. list-table:: Parameters
   :header-rows: 1

   * - Key
     - Meaning
   * - ``device``
     - Kit device role of a poly resistor (``poly_res_mid``, res_high_po_0p69, on SKY130)
   * - ``strips``
     - Active strips in series
   * - ``l``
     - Drawn body length of one strip
   * - ``dummies``
     - Dummy strips at each end (1 by default)
   * - ``ring``
     - A p+ guard ring on ``VSS`` around the whole array (false by default)

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``A``, ``B``
     - metal 1 pads
     - the two ends of the chain
   * - ``VSS``
     - metal 1 rail
     - substrate taps and dummies

``tests/test_resarray.py`` holds the timing resistor's own subcircuit, simulated with the combined SKY130 library, against a hand calculation from its strip count. The committed cell ``timing_res`` is ringed, with 50 devices (48 active strips and two dummies) and 5051.7 um2, from ``signoff run signoff/wakeosc_sky130.toml``.

Unit-capacitor array (caparray)
-------------------------------

Two matched MIM capacitors made of equal units on one bottom plate, which is their common terminal. The columns run in ABBA order, repeated, so both capacitors have their centroid at the centre of the array, and a ring of dummy units with their top plates on the bottom plate surrounds the active units.

.. list-table:: Parameters
   :header-rows: 1

   * - Key
     - Meaning
   * - ``device``
     - Kit device role of a capacitor (``mim``)
   * - ``unit_w``, ``unit_l``
     - Size of one unit
   * - ``units``
     - Units of each capacitor, even
   * - ``dummy_ring``
     - Draw the ring of dummy units (true by default)

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``CA``, ``CB``
     - metal 4 buses
     - top plates of the two capacitors
   * - ``VSS``
     - metal 3
     - the common bottom plate

``tests/test_caparray.py`` holds equal counts and centroids of both capacitors, Magic DRC clean, and the timing capacitor against its area and edge capacitance. The committed cell ``timing_cap`` has 36 devices and 1680.1 um2, from ``signoff run signoff/wakeosc_sky130.toml``.

Common-centroid pair (pair)
---------------------------

Two devices A and B of one role, each with its own finger count, in two rows of islands with half of each device in every row. B has the size of A unless ``w_b`` or ``l_b`` gives it a size of its own. Both rows read the same from either end where the counts allow (ABBA over BAAB). A device with an odd count per row takes the middle of the row, and when both are odd the middle is AB in the lower row and BA in the upper one. Either way both centroids fall on the centre of the array. Every island has its source at the bottom and its drain at the top, and every gap between islands holds one gate contact, so dummies and active fingers stand at one column pitch, which is set by the widest island. Tap columns cut each row into groups within the latch-up distance, with a dummy at each end of every group. A pMOS pair sits in an n-well of its own, tied to the common source by the taps, so the well follows the source. An nMOS pair's body is VSS.

When a finger count is odd, every finger of both devices is drawn as two. A finger whose half width is still at least the model's minimum and wide enough for a diffusion contact becomes two parallel fingers of half its width. Otherwise a finger with an even number of series gates becomes two islands in series with half of the gates each, the source half in the lower row and the drain half in the upper one, and the middle net runs on a metal 1 track of its own between the rows. A finger that fits neither is refused.

When the sizes differ, islands of unequal width and height share a row. Every island is placed at the lower left of its column in the lower row and at the upper right in the upper row, so the centroids of both devices stay on the centre of the array. The gate contacts and the tracks of a row lie above its tallest island. A dummy has the width and gates of the finger beside it, so every end finger has a neighbour of its own size.

.. list-table:: Parameters
   :header-rows: 1

   * - Key
     - Meaning
   * - ``device``
     - Kit device role of a transistor
   * - ``w``, ``l``
     - Size of one finger, ``l`` split into equal series gates when it exceeds the model's longest gate
   * - ``w_b``, ``l_b``
     - Size of one finger of B, the same as ``w`` and ``l`` when absent
   * - ``fingers_a``, ``fingers_b``
     - Fingers of A and of B
   * - ``body``
     - Name of a separate body port (``W``) for a pMOS pair whose well is not on the source
   * - ``ring``
     - A guard ring on the body around the whole pair (false by default)

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``DA``, ``DB``
     - metal 1 tracks
     - drains of A and B
   * - ``GA``, ``GB``
     - metal 1 tracks
     - gates of A and B
   * - ``S``
     - metal 1 rail
     - common source, and the n-well, taps and dummies of a pMOS pair
   * - ``VSS``
     - metal 1 rail
     - body, taps and dummies of an nMOS pair

``tests/test_pair.py`` holds both centroids equal in x and y on the committed cells, on cases with unequal counts (3 and 5, 5 and 3, 2 and 6, 4 and 12, and 1 and 15 over several groups) and on cases with unequal sizes, and fails with the rows placed AABB. The unequal sizes are nfet_01v8 2/1 against 1/3 at two against six fingers, 0.6/40 (drawn as series halves) against 2/1 at one against three, pfet_01v8_lvt 1/16 against 2/8 at one finger each, and the SG13G2 reference pair below. It also holds the dummies at the active pitch and the size of their neighbours, Magic DRC clean, and refuses a ``w_b`` or ``l_b`` that is not a length, off the grid, outside the model's range, too narrow for a contact, or odd in a way that neither half can draw. The committed cells are ``comparator_pair`` (pfet_01v8_lvt 2/16 each side, drawn as four 1 um fingers, AB over BA), with 8 drawn fingers (four of them dummies) written as 3 merged devices and 509.36 um2 with its ring, and ``reference_pair`` (``M1`` against ``M2``, nfet_01v8 5/2 at one against seven fingers, drawn as 2 against 14 fingers of 2.5 um), with 24 drawn fingers (eight of them dummies) written as 3 merged devices and 642.07 um2 with its ring, from ``signoff run signoff/wakeosc_sky130.toml``.

The SG13G2 reference pair (``M1`` sg13_lv_nmos 0.5/20 in two gates at two fingers, against ``M2`` 0.3/40 in four gates at one finger) is the table below. Since ``M2`` has an odd count and neither half width of 0.25 um or 0.15 um can be contacted, ``M1`` is drawn as four islands of one 10 um gate and ``M2`` as two islands of two gates, ABA over ABA.

.. code-block:: toml

   primitive = "pair"
   device = "nmos"
   w = 0.5
   l = 20
   fingers_a = 2
   w_b = 0.3
   l_b = 40
   fingers_b = 1
   ring = true

Device row (devicerow)
----------------------

Parallel fingers of one transistor, each an island of its own with the source at the bottom and the drain at the top. A device longer than the model's longest gate is drawn as gates in series, and ``stack`` puts that many equal devices in series in every finger. The fingers stand at the minimum diffusion gap and share poly bands contacted outside both ends of the row. An optional dummy at each end stands at the same gap with its source and drain on the body rail. Its gate lies on the shared bands and is therefore on ``G``, because a gate of its own would need two poly end caps and the poly spacing, which is wider than the diffusion gap. Tap columns at both ends, and between groups where the row is longer than the latch-up distance allows, tie the body to its rail.

.. list-table:: Parameters
   :header-rows: 1

   * - Key
     - Meaning
   * - ``device``
     - Kit device role of a transistor
   * - ``w``, ``l``
     - Size of one finger and of each stacked device
   * - ``fingers``
     - Fingers in parallel
   * - ``stack``
     - Equal devices in series in every finger (1 by default)
   * - ``dummies``
     - A dummy at each end of the row (false by default)
   * - ``body``
     - Name of the body port (``VSS`` for an nMOS row and ``VDD`` for a pMOS row by default)

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``D``, ``G``, ``S``
     - metal 1 tracks
     - drain, gate and source of the row
   * - ``VSS`` or ``VDD``
     - metal 1 rail
     - body, taps and dummies

``tests/test_devicerow.py`` holds the ports, the dummy gap and nets, the merging of fingers and the series gates, Magic DRC clean on the extraction cases and on a 40-finger row split by taps, and the finger width just inside and just past the latch-up limit. The committed cell ``reset_switch`` (nfet_01v8 0.42/5, one finger with dummies) has 3 drawn fingers written as 2 merged devices and 29.627 um2, from ``signoff run signoff/wakeosc_sky130.toml``.

Guard ring (guardring)
----------------------

A closed ring of tap diffusion around a cell or a box in it: p+ tap on the substrate around nMOS devices and resistors, and n+ tap in an n-well around pMOS devices. Contacts run along every side at the kit's contact pitch, with local interconnect and metal 1 over the whole ring. The ring's net must be the net of the body it taps. When that net is already a metal 1 port of the cell, the port's metal is joined to the ring, and otherwise the ring's metal becomes a port. The ring's opening is the enclosed shapes' bounding box grown by the kit's spacing of each layer to tap diffusion (diffusion, poly, poly resistor, local interconnect and metal 1), and an n-well ring adds the well's enclosure of the tap. A ring of the wrong kind around a device is refused.

The ring marks every device inside it for the guard-ring rule with a label of the ring's net on the device's body: the n-well under a pMOS gate, or a patch of p-well under an nMOS gate or a resistor body. Magic writes these labels on the well and substrate text layers of the GDS, which carry no geometry, so DRC, LVS and extraction see no change.

The mirror, the resistor array and the pair take a ``ring`` option, and the stand-alone cell below serves the extraction test.

.. list-table:: Parameters of the stand-alone ring
   :header-rows: 1

   * - Key
     - Meaning
   * - ``kind``
     - ``ptap`` or ``ntap``
   * - ``net``
     - Net of the ring, which is its only port, on metal 1
   * - ``width``, ``height``
     - Inner opening of the ring

``tests/test_guardring.py`` holds every side of the ring closed and contacted at the pitch, the opening at the kit's spacings and no wider, ports and devices of a ringed cell unchanged, one marker per device, and Magic DRC clean with the rule passing on the ringed committed cells and on bare rings of both kinds. The extraction test holds a bare ring as a subcircuit of one port and no device. A bare ring is not a cell of the design, and sign-off's LVS refuses a schematic with no device, so it is not in sign-off.

Guard-ring rule
---------------

``python -m hawkwake.rules.guardring GDS CELL`` reads a cell's GDS with the klayout package and checks that every device marked as ringed lies inside a closed ring of tap diffusion of the right kind, contacted along every side with no gap between cuts wider than one contact pitch, under metal 1 that carries the marker's net and no other label. It prints each violation with its place in um and exits 1 on any, and exits 2 on a missing file, a garbled GDS or a cell that is not in the file. With ``--table`` it reads a sizes file and checks every built cell of it: a cell whose table sets ``ring`` must carry markers, and any other cell must carry none. ``make rules`` runs it on every SKY130 cell, and CI runs ``make rules`` after the build.

``tests/test_guardring_rule.py`` builds a small ringed resistor array with Magic and damages copies of its GDS with klayout. An intact ring passes. The ring deleted, one side cut by one contact pitch, the contacts of one side removed, the ring's metal labelled with another net, and a marked device moved outside the ring each fail. Two rings with contact gaps of unequal size report the larger in both orders, and a missing file, a garbled GDS and a missing cell each fail with a message. The fault ``ring_deleted`` of ``signoff/wakeosc_sky130.toml`` erases the ring of ``comparator_pair`` in a copy of the project (``tests/faults/ring_deleted.patch``), and ``make rules`` must fail on it, which sign-off checks in every run.

LU.b rule
---------

``python -m hawkwake.rules.lu_b GDS CELL`` checks the SG13G2 latch-up rule LU.b (SG13G2 Layout Rules, section 7.2.2): every point of N+ diffusion outside an n-well lies within 20 um of a contacted substrate tie. N+ diffusion is Activ under nSD, where nSD is everything that is neither pSD nor blocked (SG13G2 Layout Rules, section 4.2), because Magic writes no nSD over diffusion. The distance is measured from every point of each N+ area, so a long area whose near end touches a tie still fails when its far part lies beyond the limit. The command prints the worst distance and where it falls, exits 1 past the limit, and exits 2 on a missing file, a garbled GDS or a missing cell. With ``--table`` it checks every built cell of a sizes file, and ``make rules`` runs it on every SG13G2 cell.

The kit's KLayout deck flags only N+ areas that no tie reaches at all. A 25 um strip whose near end touches a tie and a part 20.1 um from one pass the deck and fail this rule, so the rule is the project's own check of LU.b. ``tests/test_lu_b.py`` holds a part at 19.9 um passing and at 20.1 um failing, the same for the far part of a long strip and for a point inside an area, N+ in an n-well ignored, two ties at unequal distances in both orders measured to the nearer, and a missing file, a garbled GDS and a missing cell failing.

SG13G2
------

SG13G2 has no local interconnect, and its contacts join diffusion and poly to Metal1. The project's routing names therefore move up one level: ``li`` is Metal1, ``mcon`` is Via1, ``m1`` is Metal2, ``via1`` is Via2 and so on, up to ``m4`` on Metal5 and ``m5`` on TopMetal1. Every rule in ``hawkwake/kit/sg13g2.py`` names the IHP rule it comes from. Ports are on Metal2. The MIM capacitor lies between Metal5 and TopMetal1, and the capacitor array takes its plate layers from the kit's device record. The thick-oxide nMOS and its taps are drawn on Magic's thick-oxide layers, so one ThickGateOx covers the whole row.

Magic writes rhigh without nSD and EXTBlock, which the kit's LVS needs to find the resistor. After Magic writes the GDS, ``hawkwake/gdsfix.py`` copies the pSD over each rhigh body onto nSD (7/0) and EXTBlock (111/0), and fails on a body without pSD or with pSD that reaches diffusion. Magic writes no text on an n-well label either, so the build adds the guard-ring markers of pMOS devices on NWell.label (31/1). Magic extracts an rhigh strip's ``l`` as its body alone, which is what the model's ``l`` means, so the sizing adds no cut border on SG13G2.

The own subcircuits write ``ng`` for the finger count, and lengths and areas with their ``u`` and ``p`` suffixes, as the kit's models expect. ``tests/test_layout_sg13g2.py`` holds the ringed cells passing the guard-ring rule and failing it with the ring deleted or one side's contacts removed, Magic DRC clean on the MOS cells, the thick-oxide layer over the reset switch only, and the ports on Metal2. ``tests/test_resarray.py`` holds one rhigh strip and the timing resistor, simulated, against the sheet resistance at tt and at both resistor corners, and the GDS step. ``tests/test_caparray.py`` holds one cap_cmim unit and the timing capacitor against the model's area and edge terms (1.5 fF/um2 and 40 aF/um, not Magic's 0.19 fF/um), and the plate layers taken from the device record.

.. list-table:: SG13G2 cells, from ``signoff run signoff/wakeosc_sg13g2.toml``
   :header-rows: 1

   * - Cell
     - Primitive
     - Devices in the subcircuit
     - Ports
     - Area (um2)
   * - ``bias_mirror``
     - mirror, sg13_lv_pmos 4/10, ringed
     - 10
     - IM1 ITH ICHA ICHB ITAILA ITAILB ISTA ISTB IN VDD
     - 1404.9
   * - ``timing_res``
     - resarray, 32 strips of rhigh 0.5/48.595 and two dummies, ringed
     - 34
     - A B VSS
     - 1716.9
   * - ``timing_cap``
     - caparray, 8 units of cap_cmim 6.95 um square per capacitor, dummy ring
     - 36
     - CA CB VSS
     - 4561.7
   * - ``comparator_pair``
     - pair, sg13_lv_pmos 4/2 each side, ringed
     - 3
     - DA DB GA GB S
     - 231.13
   * - ``reference_pair``
     - pair, sg13_lv_nmos 0.5/20 (two fingers) against 0.3/40 (one finger), ringed
     - 7
     - DA DB GA GB S VSS
     - 643.46
   * - ``reset_switch``
     - devicerow, two sg13_hv_nmos 0.3/1 in series, with dummies
     - 4
     - D G S VSS
     - 18.636

On SG13G2 ``M1`` (0.5/20 in two gates, two fingers) and ``M2`` (0.3/40 in four gates, one finger) differ in size, so ``reference_pair`` gives ``M2`` its own ``w_b`` and ``l_b``. ``M1`` is drawn as four islands of one 10 um gate and ``M2`` as two islands of two gates, ABA over ABA.
