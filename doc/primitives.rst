Layout primitives
=================

Each primitive is one Python module under ``hawkwake/primitives`` that draws a cell in Magic Tcl and writes the cell's own subcircuit from the geometry it drew. ``python -m hawkwake.build KIT`` builds every cell of ``design/KIT/sizes.toml`` into ``build/KIT`` as Magic Tcl, GDS and SPICE. A cell table names its primitive and gives the parameters below; an unknown or missing key fails the build.

Every primitive is held in CI by ``tests/test_extraction.py`` at two sizes, with the cases in ``tests/cases/extraction``. The test extracts the drawn cell with Magic and compares every device of the cell's own subcircuit with the extracted one. A 2 % change of ``w``, ``l``, ``ad``, ``as``, ``pd`` or ``ps`` in either direction, or one finger more, must make the comparison fail, and the test checks that it does. The committed cells are checked by ``signoff run signoff/wakeosc_sky130.toml`` for DRC, LVS and extraction.

Sizes are in um. Lengths must lie on the kit's grid, and every device must lie inside its model's range of ``w`` and ``l``.

Ratioed current mirror (mirror)
-------------------------------

A row of unit devices with their gates on the input, one diode-connected input and any number of outputs, each a whole number of units. A unit longer than the model's longest gate is drawn as equal gates in series. When any count is odd, every unit is drawn as two parallel fingers of half its width. The fingers are dealt in mirrored pairs from both row ends inward, so every output's centroid lies on the input's. Tap columns cut the row into even, mirrored groups within the latch-up distance of a tap, and every group has a dummy at each end at the active pitch, with its gate on the input.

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

``tests/test_mirror.py`` holds every output's centroid on the input's on the committed bias mirror and on cases with several odd counts, the dummy gap at the active gap, and Magic DRC clean. The committed cell ``bias_mirror`` has 76 devices and 2505.8 um2, from ``signoff run signoff/wakeosc_sky130.toml``.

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

``tests/test_resarray.py`` holds the timing resistor's own subcircuit, simulated with the combined SKY130 library, against a hand calculation from its strip count. The committed cell ``timing_res`` has 50 devices (48 active strips and two dummies) and 4874.6 um2, from ``signoff run signoff/wakeosc_sky130.toml``.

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
