Primitives
==========

Each primitive is a Magic Tcl generator in ``layout/`` that paints its geometry from
the kit's layers. ``layout/reference.tcl`` lists the reference instances, and
``make gds`` builds each of them into ``build/gds/``. Every reference instance is a
cell of ``signoff/lna.toml`` and passes signoff's drc, lvs and pex checks.

MOS transistor
--------------

``lomprim_mos`` (``layout/lomprim_mos.tcl``) draws a multi-finger sg13_lv_nmos or
sg13_lv_pmos. Each row is one diffusion stripe with the poly fingers across it.
Source and drain columns alternate between the fingers, each with a stack of
contacts and a Metal1 strap with Via1 up to Metal2. Drain straps run up to a Metal2
drain bus and source straps run down to a Metal2 source bus, so drain and source are
fed from opposite sides of the row. Every finger has its own poly pad and contact at
one or both ends, and Metal1 gate buses join the pads to a Metal1 gate spine on the
left.

A folded device stacks its rows with every second row mirrored, so that neighbouring
rows share a bus. Metal3 spines join the source buses on the left and the drain buses
on the right. The finger pitch is L + 0.38 um, which is 0.51 um at L = 0.13 um. A row
is W + 1.30 um tall, and the device adds one more 1.30 um bus region.

Dummy fingers sit at both ends of every row. A dummy's diffusion on both sides belongs
to the net of the end column next to it, so LVS sees a shorted device and drops it.
Its gate is tied to the source bus through a pad in the source bus region.

.. list-table:: Parameters
   :header-rows: 1
   :widths: 14 12 50

   * - Parameter
     - Default
     - Meaning and limit
   * - ``type``
     - ``n``
     - ``n`` for sg13_lv_nmos, ``p`` for sg13_lv_pmos, which gets its own n-well
   * - ``w``
     - 1.0
     - finger width in um, 0.35 to 10 in steps of 0.01. The lower limit is the
       narrowest finger whose drain column holds a Via1 at the kit's enclosures.
   * - ``l``
     - 0.13
     - gate length in um, 0.13 (the kit's minimum) to 10 in steps of 0.01
   * - ``fingers``
     - 16
     - number of active fingers, at least 1
   * - ``gate_ends``
     - 2
     - gate contacts at both ends of every finger (2) or at the drain-bus end only (1)
   * - ``dummies``
     - 1
     - dummy fingers at each end of every row, 0 or more
   * - ``rows``
     - 1
     - rows the fingers are folded into, which must divide ``fingers``
   * - ``x``, ``y``
     - 0
     - lower left corner of the drawing, on the 0.005 um grid

A parameter outside these limits stops the generator with a message that names the
parameter and the limit, and no GDS is written. For example ``w 0.34`` gives
``lomprim: w = 0.34 um is under the minimum of 0.35 um``.

The ports are G on the Metal1 gate spine, and S and D on the Metal3 spines. The body
is the substrate for an NMOS and the device's n-well for a PMOS, and it is tied by the
guard ring around the device.

Guard ring
----------

``lomprim_guard_ring`` (``layout/lomprim_guard_ring.tcl``) draws a closed ring around
a given inner box. Type ``p`` is a p+ substrate tap ring, which goes to VSS. Type ``n``
is an n+ tap ring in an n-well that also covers the inside of the ring, so a PMOS
drawn inside shares the well and the ring ties it to VDD. A contact stripe runs along
the centre line of every side, and Magic fills it with contacts at the kit's pitch.
Metal1 covers the whole ring, and the port is labelled on it.

.. list-table:: Parameters
   :header-rows: 1
   :widths: 14 12 50

   * - Parameter
     - Default
     - Meaning and limit
   * - ``type``
     - ``p``
     - ``p`` for a substrate ring, ``n`` for an n-well ring
   * - ``inner_w``, ``inner_h``
     - 10
     - inner size in um, at least 0.5
   * - ``ring_w``
     - 0.5
     - ring width in um, at least 0.3
   * - ``x``, ``y``
     - 0
     - lower left corner of the inner box

Reference instances
-------------------

Each reference instance is a MOS primitive inside its guard ring, with 0.5 um between
the device and the ring. All fingers are 1 um wide at L = 0.13 um. The ports are D, G,
S and the ring's VSS (NMOS) or VDD (PMOS).

.. list-table:: Signed-off reference instances
   :header-rows: 1
   :widths: 22 34 14 14

   * - Cell
     - Device
     - Area (um2)
     - Wiring (fF)
   * - lomprim_nmos16
     - NMOS, 16 fingers, gates at both ends
     - 67.78
     - 12.72
   * - lomprim_nmos16_1end
     - NMOS, 16 fingers, gates at one end
     - 67.78
     - 10.81
   * - lomprim_pmos16
     - PMOS, 16 fingers, gates at both ends, n-well ring
     - 77.25
     - 14.05
   * - lomprim_nmos4
     - NMOS, 4 fingers, gates at both ends (open_finger target)
     - 33.14
     - 4.67
   * - lomprim_nmos200
     - NMOS, 200 fingers in 5 rows of 40, gates at both ends
     - 359.83
     - 127.1

The areas are signoff's ``CELL.area_um2`` and the wiring capacitance its
``CELL.wiring_fF``, both from ``signoff run signoff/lna.toml`` on the commit that
added this table. The one-ended instance has the same bounding box as the two-ended
one, because the row keeps its bus regions. The 200-finger device is 24.2 um by
14.9 um in its ring (its GDS bounding box). The plan counted 3300 to 4000 um2 for
both sides' 2 x (200 + 120) fingers. At this row height the NMOS pair takes about
720 um2 with rings, so the transistor part of the area budget has a wide margin.

Fault
-----

The open_finger fault (``tests/faults/open_finger.patch``) cuts the poly of the second
finger of lomprim_nmos4 between the diffusion and its contact pad at both ends, in a
copy of the project. signoff rebuilds the GDS there, and lvs fails on lomprim_nmos4
with one extra device whose gate is an unconnected net.
