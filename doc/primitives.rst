Primitives
==========

Each primitive is a Magic Tcl generator in ``layout/`` that paints its geometry from
the kit's layers. ``layout/reference.tcl`` lists the reference instances, and
``make gds`` builds each of them into ``build/gds/``. Every reference instance is a
cell of ``signoff/lna.toml`` and passes signoff's drc and pex checks. All pass lvs
except the shields and the slotted capacitor, which hold no device. signoff's lvs
refuses such a cell in an analog configuration, so each stands in
``signoff/pending`` with an own check in its place.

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

MOS reference instances
-----------------------

Each MOS reference instance is a MOS primitive inside its guard ring, with 0.5 um between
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

The open_finger fault
---------------------

The open_finger fault (``tests/faults/open_finger.patch``) cuts the poly of the second
finger of lomprim_nmos4 between the diffusion and its contact pad at both ends, in a
copy of the project. signoff rebuilds the GDS there, and lvs fails on lomprim_nmos4
with one extra device whose gate is an unconnected net.

MIM reference capacitor
-----------------------

``lomprim_cmim_ref`` (``layout/lomprim_cmim_ref.tcl``) is the kit's cap_cmim with both
plates brought out to ports. The kit's Magic generator (``sg13g2::cap_cmim_draw``)
draws the device in a cell of its own, and we flatten it into the caller's cell at the
place asked for. The device is the MIM plate, its Metal5 bottom plate 0.6 um larger on
every side, and a TopMetal1 patch over the top-plate vias. A 1.64 um TopMetal1 lead runs
from the patch to 1 um past the Metal5 plate on the east, and a 1.64 um Metal5 tab runs
1 um out of the bottom plate on the west. PLUS (the top plate) is labelled on the
outer 1 um of the TopMetal1 lead and MINUS (the bottom plate) on the Metal5 tab.

The plate is given either as a capacitance or as its two sides. A capacitance gives
the square plate whose capacitance by the kit's model is nearest, with the side rounded
to 0.01 um. The model is ``cmim_core`` at the typical corner, C = 1.5 fF/um2 x w x l +
0.04 fF/um x 2 (w + l), and we use the same formula in the generator and in the branch
check below.

.. list-table:: Parameters
   :header-rows: 1
   :widths: 14 12 50

   * - Parameter
     - Default
     - Meaning and limit
   * - ``c``
     - 100
     - capacitance in fF, 6.32 to 1354.8, the model's value of the 2 um and the 30 um
       square plates
   * - ``w``, ``l``
     - none
     - plate width and length in um, 2 to 30 in steps of 0.01, given together and
       instead of ``c``. The limits are those of the kit's Magic generator.
   * - ``x``, ``y``
     - 0
     - lower left corner of the drawing, on the 0.005 um grid

The reference instance has ``c 100``, which gives an 8.11 um square plate of 99.96 fF,
the same nominal capacitance as ``lomprim_slotcap``.

Neutralisation capacitor pair
-----------------------------

``lomprim_neutcap`` (``layout/lomprim_neutcap.tcl``) draws the LNA's cross-coupled pair
CN. Branch 1 joins INP (top plates) to OUTN (bottom plates) and branch 2 joins INN to
OUTP. Each branch is ``units`` cap_cmim units of the kit, drawn as in
``lomprim_cmim_ref``, in two rows. The default arrangement is ABBA over BAAB, where A
is a branch 1 unit and B a branch 2 unit.

The arrangement is common-centroid, and a half turn about the array's centre turns it
into itself with A and B exchanged. We draw branch 1's units and wiring and then draw
their half turn as branch 2, so both branches have the same geometry and the same
neighbours. A mirror about a line cannot do this here, because each branch has units
on both sides of any line through the centre, so both nets would cross the mirror line
at the same point on the same layer.

The wiring runs in a channel between the two rows. Each unit has a TopMetal1 stub from
its patch into the channel, with one TopVia1 onto a Metal5 pad, and a Metal5 connector
from the pad to its branch's top-plate lane. A second Metal5 connector leaves the
bottom plate to the branch's bottom-plate lane. The four lanes are Metal4, 0.4 um wide,
and each connector lands on its lane with one Via4. Branch 1's lanes are in the lower
half of the channel and branch 2's in the upper half, with 1.3 um between the two
halves to keep OUTN and OUTP apart. INP and OUTP leave on the west, INN and OUTN on the
east, and each port is labelled on the outer 1 um of its lane.

.. list-table:: Parameters
   :header-rows: 1
   :widths: 14 12 50

   * - Parameter
     - Default
     - Meaning and limit
   * - ``c``
     - 70.4
     - capacitance of one branch in fF by the kit's model, split over ``units``
       square units. For 4 units it is 27.804 to 5419.2, the model's value of 2.1 um
       and 30 um squares.
   * - ``w``, ``l``
     - none
     - one unit's plate in um, 2.1 to 30 in steps of 0.01, given together and instead
       of ``c``. Below 2.1 um the bottom-plate connector no longer leaves from the
       Metal5 plate.
   * - ``units``
     - 4
     - units per branch, a multiple of 4 from 4 to 16
   * - ``arrangement``
     - ABBA... over BAAB...
     - two rows of A and B, bottom row first, with ``units`` of each. The generator
       refuses an arrangement that is not common-centroid or that a half turn does
       not turn into itself with A and B exchanged, such as AB over BA.
   * - ``x``, ``y``
     - 0
     - lower left corner of the drawing, on the 0.005 um grid

The reference instance has ``c 70.4`` and 4 units, which gives 3.37 um square units of
17.57 fF and 70.30 fF per branch by the kit's model. The LNA's CN is 70.4 fF.

Branch check
~~~~~~~~~~~~

``scripts/branch_match.py`` reads the extracted netlist and adds up each branch's
capacitance between its two ports. The device part is the kit's formula on every
cap_cmim line, with the coefficients read from the kit's ``cornerCAP.lib`` (cap_typ)
and ``capacitors_mod.lib``. The wiring part is every extracted capacitor between the
branch's two nets, where nodes joined by wiring resistors count as one net. The check
fails when the branches differ by more than 1% of their mean, and it fails as well when
it cannot read the netlist or the kit, when a branch has no unit, or when a unit joins
two nets that are no branch. ``make branch-match`` runs it on signoff's extracted
netlist. The tests hold it to hand-written netlists 1.005% apart in both orders and
0.980% apart, and to broken ones.

Results
~~~~~~~

.. list-table:: Reference instances
   :header-rows: 1
   :widths: 20 30 14 14

   * - Cell
     - Drawing
     - Area (um2)
     - Wiring (fF)
   * - lomprim_cmim_ref
     - 8.11 um square plate, 11.31 um by 9.31 um
     - 105.3
     - 3.631
   * - lomprim_neutcap
     - 2 x 4 units of 3.37 um, 22.08 um by 15.08 um
     - 332.97
     - 24.67

The areas are signoff's ``CELL.area_um2`` and the wiring its ``CELL.wiring_fF``, from
``signoff run signoff/lna.toml`` on the commit that added this section, with ``parasitics = "rc"``. Both
cells pass drc, lvs and pex. Magic's resistance extraction worked on these cells,
although they hold no MOS, so they keep "rc".

.. list-table:: Branch check on the extracted lomprim_neutcap
   :header-rows: 1
   :widths: 22 16 16 16

   * - Branch
     - Units (fF)
     - Wiring (fF)
     - Total (fF)
   * - 1, INP to OUTN
     - 70.298
     - 5.541
     - 75.839
   * - 2, INN to OUTP
     - 70.298
     - 5.541
     - 75.839

The two branches agree to the last digit that Magic writes, as the half turn promises.
The wiring adds 7.9% to each branch. The capacitance between other pairs of nets is
2.21 fF from INP to INN, 2.61 fF from OUTN to OUTP, 0.62 fF from INP to OUTP and from
INN to OUTN, and 1.8 to 2.0 fF from each net to the substrate. The LNA's sweep should
take the 75.8 fF total, or a smaller ``c`` if CN is to stay at 70 fF with its wiring.

Slotted plate capacitor
-----------------------

``lomprim_slotcap`` (``layout/lomprim_slotcap.tcl``) draws a plate capacitor on
Metal3 to Metal5 over a floating Metal1 strip shield, after the shielded plate
capacitor of "W-Band CMOS Amplifiers Achieving +10 dBm Saturated Output Power and
7.5 dB NF", section II.B. The plates alternate between the two terminals. With three
plates, PLUS is the Metal3 and Metal5 plates and MINUS the Metal4 plate between them,
so both dielectric gaps count. With two plates, PLUS is Metal3 and MINUS Metal4.

The signal runs from left to right. The PLUS plates run left into a tab, where a Metal4
island 0.6 um clear of the MINUS plate joins them with one column of Via3 and one of
Via4 along the whole plate width. The MINUS plate runs right into a 1 um Metal4 tab.
PLUS is labelled on Metal3 beside the island and MINUS on the Metal4 tab.

Every plate has the same slots at the same places, so the slots are aligned through
the stack and the overlap area loses only one set of slots. The slots run along the
signal, which keeps the current in the strips between them. A 1 um frame of metal
encloses the slots, as the kit asks of a slit (Slt.f). We draw the slots into the
plate metal, so the kit's slit layer is not used.

The shield is a row of Metal1 strips across the signal direction, as in section II.A
of the same paper, so that the plates' field induces no current along them. Each strip
is its own floating net. The shield covers the plates and tabs with 1 um to spare.

Rules that set the limits
~~~~~~~~~~~~~~~~~~~~~~~~~

The numbers come from the SG13G2 Layout Rules, Rev. 0.4. The slots keep every plate
within the global metal density of section 5.17, at least 35% (Mn.j) and at most 60%
(Mn.k), measured over the plate area without its tabs. A plate therefore never pushes
its neighbourhood past the limit, and the fill cannot reach inside it. The strips
between the slots are at most 30 um wide, the widest metal that needs no slit
(Slt.c in section 7.3), so no part of a plate is a plate larger than 35 um by 35 um
that would need 6% of slit (Slt.i). A slot is at least 0.24 um wide (Mn.e). A plate
with slots under 0.6 um meets the density bound only at a pitch under 1.5 um, so no
strip beside such a slot is wider than 10 um, and the 0.6 um of Mn.f never applies to
it. The shield strips follow section 5.16, at
least 0.16 um wide (M1.a) and 0.18 um apart (M1.b, or 0.22 um beside strips wider
than 0.3 um by M1.e), and within the same 35% to 60% density (M1.j, M1.k).

.. list-table:: Parameters
   :header-rows: 1
   :widths: 16 10 50

   * - Parameter
     - Default
     - Meaning and limit
   * - ``w``
     - 33.0
     - plate width across the signal in um, from ``slot_w`` + 2 (room for one slot
       inside the frame) to 200
   * - ``l``
     - 33.5
     - plate length along the signal in um, from 4 (a 2 um slot inside the frame) to 200
   * - ``slot_w``
     - 1.0
     - slot width in um, at least 0.24
   * - ``slot_pitch``
     - 2.0
     - slot pitch in um, at least ``slot_w`` + 0.2 and at most ``slot_w`` + 30.
       Together with ``slot_w`` it must leave the plate between 35% and 60% metal.
   * - ``plates``
     - 3
     - 3 for Metal3 to Metal5, 2 for Metal3 and Metal4
   * - ``strip_w``
     - 0.3
     - shield strip width in um, 0.16 to 30
   * - ``strip_pitch``
     - 0.6
     - shield strip pitch in um, at least ``strip_w`` + 0.18 (0.22 above 0.3 um wide),
       with 35% to 60% of it metal
   * - ``x``, ``y``
     - 0
     - lower left corner of the plate area, on the 0.005 um grid

A refused value stops the generator with a message that names the parameter and the
limit, and no GDS is written. For example ``slot_w 0.875`` at the default size gives
``lomprim: plate density 60.1% is over the maximum of 60% (Mn.k)``. The slots are
centred across the plate, so the frame above and below them is at least 1 um and
takes up what the pitch leaves over.

Reference instance
~~~~~~~~~~~~~~~~~~

The reference instance ``lomprim_slotcap`` has the default parameters. It is sized
for 100 fF, the nominal value of ``lomprim_cmim_ref``, from a parallel-plate and
fringe estimate. It holds 16 slots of 1 um by 31.5 um in each plate, which leaves
54.4% of the plate area as metal, and 63 shield strips.

We take the dielectric from the SG13G2 Process Specification, Rev. 1.2. The
insulator between Metal3 and Metal4 and between Metal4 and Metal5 is d = 0.54 um
thick (TILD3, TILD4 in section 2.16), the plates are t = 0.49 um thick (TMET3 to TMET5
in the same section), and the relative permittivity is 4.1 (the remark under
Fig. 1.1.2 in section 1.1, and ER of ox3 and ox4 in the kit's
``libs.tech/parasitics/itf/sg13g2_typ.itf``). This gives 67.2 aF/um2 per gap, against
68 aF/um2 for CAMET3/4 and CAMET4/5 in section 2.17.

The fringe follows a circular-arc model of the field lines. At an edge where both
plates end together, the arcs run between the two facing corners and reach out at
most half a slot (inside a slot) or one plate thickness (at the plate's outer edge).
This gives (eps/pi) ln(r/(d/2)) per unit length of edge, with r = min(s/2, d/2 + t)
inside a slot and r = d/2 + t outside. Where one plate runs on past the other's edge,
quarter arcs from that edge's side to the running plate give (2 eps/pi) ln((d + t)/d).
Per gap, the overlap is 601.5 um2, the slot edges are 1008 um long, the aligned outer
edges 99 um and the ends where one plate runs on 66 um.

.. list-table:: Capacitance of the reference instance, PLUS to MINUS
   :header-rows: 1
   :widths: 40 14

   * - Part
     - fF
   * - overlap, two gaps
     - 80.9
   * - fringe along the slots
     - 14.4
   * - fringe at the outer edges and ends
     - 4.3
   * - estimate
     - 99.6
   * - extracted, the one capacitor between PLUS and MINUS
     - 86.65
   * - extracted, with the path through the floating strips
     - 87.66

The extracted figures come from signoff's pex netlist of the cell (``signoff run``
with parasitics "c" on the cell). The second is
Im(I)/(2 pi f) in MINUS from an ngspice AC run at 1 GHz on that netlist, with PLUS
driven and MINUS held at ground. The extraction is 12% under the estimate, and the
slots account for it. Magic counts a plate edge's fringe only onto the other layer's
area beyond that edge, and aligned slots leave no such area, so the 14.4 fF along the
slots is missing from its netlist. Its overlap term, 67.225 aF/um2, agrees with ours.

The Metal3 plate is the one nearest the substrate, so PLUS also carries 17.2 fF
straight to the substrate and most of the coupling to the strips, against 5.3 fF on
MINUS. With MINUS and the substrate at ground, PLUS sees 118.1 fF in the same AC run.
In a DC block, PLUS therefore goes to the node that can bear the load better.

.. list-table:: Reference instance in signoff
   :header-rows: 1
   :widths: 22 30 14 14

   * - Cell
     - Geometry
     - Area (um2)
     - Wiring (fF)
   * - lomprim_slotcap
     - plates 33 um by 33.5 um on Metal3 to Metal5, 16 slots, 63 strips of 0.3 um
     - 1312.5
     - 432.08

The area is signoff's ``lomprim_slotcap.area_um2`` and the wiring its
``lomprim_slotcap.wiring_fF`` from the same run. The wiring figure sums every
extracted capacitor of the cell, the plate capacitance itself included. The plates
and tabs take 36 um by 33 um. A cap_cmim of the same 100 fF at the kit's 1.5 fF/um2
needs about 67 um2 of plate, so the slotted capacitor buys its low loss and its
shield with about 17 times the plate area.

Series resistance
~~~~~~~~~~~~~~~~~

Magic writes no resistor for this cell, so we estimate the series resistance by hand
from the sheet resistance of 88 mohm per square for Metal3 to Metal5 (RSMET3 to
RSMET5, section 2.13 of the process specification) and 9 ohm per Via3 or Via4 (RVIA3,
RVIA4, section 2.14). Each plate is 17 um of strips across 33.5 um, 0.173 ohm end to
end, and a plate fed from one edge acts as one third of that, 0.058 ohm. The Metal5
plate adds its two columns of 80 vias in series, 0.225 ohm, so the PLUS plates together
come to 0.048 ohm and MINUS to 0.058 ohm. The sum, about 0.11 ohm, is 15000 times
below the 1.6 kohm reactance of 100 fF at 1 GHz.

Sign-off
~~~~~~~~

The cell holds no kit device, so its schematic ``xschem/lomprim_slotcap.sch`` has only
the ports PLUS and MINUS. drc and pex pass. signoff's lvs fails every cell of an
analog configuration whose schematic holds no device, and says "the schematic holds no
device". In a configuration of kind "cells" the same layout and schematic match with
0 devices and 2 ports, and there a short between PLUS and MINUS fails. A Metal5 plate
cut off from PLUS passes that lvs all the same, because a floating plate is only a
net with no device. The net check ``scripts/slotcap_nets.py`` (``make slotcap-check``)
stands in for lvs. It reads the GDS and fails unless PLUS and MINUS are two separate
labelled nets, every piece of Metal3 to Metal5 belongs to one of them, MINUS holds
only Metal4, and every Metal1 net is a floating strip. ``tests/test_slotcap.py`` holds
a short, a cut-off Metal5 plate, a strip tied to PLUS, a missing label, a missing and
a garbled GDS, each of which it must fail. The faults slotcap_open_plate and
slotcap_plates_shorted plant the first two in the generator, and ``make
slotcap-check`` must fail on each.

The cell is extracted with parasitics "c". signoff runs Magic's resistance extraction
only for a cell whose schematic holds a device, so "rc" gives the same netlist with
"0 resistors of wiring". Magic's extresist run by hand with signoff's commands on the
same flattened GDS wrote the two port nodes and no resistor, because each net has
one port and no device terminal.

Strip shield
------------

``lomprim_shield`` (``layout/lomprim_shield.tcl``) draws a shield of parallel Metal1
strips under a pad or a signal route. The strips run perpendicular to the signal above
them. The signal's electric field ends on the strips instead of in the lossy substrate,
while its magnetic field drives almost no current along them. This is the slow-wave
shield of "W-Band CMOS Amplifiers Achieving +10 dBm Saturated Output Power and 7.5 dB
NF" (section II.A), which builds it from tightly spaced narrow strips in the lowest
metal and leaves them floating. Section II.B of the same paper puts the shield on
Metal1 alone under its capacitors, so that Metal2 to Metal5 stay free for the
capacitor itself. We draw the strips on Metal1 for the same reason. Poly would sit closer to the substrate, but
its higher sheet resistance would weaken a shield tied to VSS, and poly strips would
need contacts to reach a VSS rail.

The strips fill a rectangle of ``length`` by ``width`` whose lower left corner is at
``x``, ``y``. With orientation ``h`` every strip runs the whole length along x, and the
strips repeat at ``pitch`` from the bottom edge upwards. With orientation ``v`` they run
along y and repeat from the left edge. The number of strips is the largest that fits,
so any remainder of the rectangle lies beyond the last strip.

A floating shield is the normal case, and nothing touches its strips. In the tied mode
(``mode vss``) a Metal1 rail of width ``rail_w`` runs along the low ends of the strips,
outside the rectangle, and carries the VSS port. Each strip joins the rail at one end
only. We chose this comb over a ring because a ring would close a loop through every
pair of strips, and the signal's magnetic field would drive current around those loops.

.. list-table:: Parameters
   :header-rows: 1
   :widths: 14 12 50

   * - Parameter
     - Default
     - Meaning and limit
   * - ``mode``
     - ``floating``
     - ``floating`` for unconnected strips, ``vss`` for strips joined to a VSS rail
   * - ``orientation``
     - ``h``
     - ``h`` for strips along x, ``v`` for strips along y
   * - ``length``, ``width``
     - 12, 6
     - size of the shielded rectangle in um along x and y. The size along the strips
       is at least 1 um, and the size across them holds at least two strips
       (``pitch + strip_w``).
   * - ``strip_w``
     - 0.3
     - strip width in um, from 0.16 (M1.a) to 10
   * - ``pitch``
     - 0.6
     - strip pitch in um. The gap between strips is at least 0.18 um (M1.b), or
       0.22 um for strips wider than 0.3 um (M1.e).
   * - ``rail_w``
     - 1.0
     - width of the VSS rail in um, at least 0.16, used only in the tied mode
   * - ``x``, ``y``
     - 0
     - lower left corner of the rectangle, on the 0.005 um grid

Every length is on the 0.005 um grid. A parameter outside these limits stops the
generator with a message that names the parameter and the limit, and no GDS is written.
For example ``pitch 0.45`` gives ``lomprim: pitch = 0.45 um is under the minimum of
0.48 um``. ``draw`` returns the bounding box, the VSS port in the tied mode and the list
of strips.

Shield check
~~~~~~~~~~~~

LVS cannot see a fault in a shield. A floating strip that touches a signal only makes
that signal's net larger, and a tied strip that is cut off becomes one more floating
net. We therefore check every shield against its parameters with
``scripts/shield_check.py``, which runs in KLayout's Python.

The check reads a GDS and the shield's parameter file, a flat JSON object with the
cell name, the layer and the generator's parameters. ``make shield-check`` writes that
file as ``build/gds/CELL.shield.json`` from the reference instance's entry in
``layout/reference.tcl`` (``scripts/shield_params.tcl``) and checks every shield
reference instance. The check works out where each strip must be from the parameters
alone, without the generator's code. It joins Activ, GatPoly, Cont, every metal and
every via into nets with ``klayout.db`` and the kit's layer numbers, and names each net
by the labels on it.

It reports a strip that is missing or cut. In a floating shield it also reports a strip
that is merged with another strip, touched by other Metal1, or reached by a contact or
via, and names the net's labels. In a tied shield it reports a strip whose metal is not
all on the net labelled VSS, a cell with no VSS label, and a VSS net that carries
another label. The check prints one line for each finding and a last verdict line, and
exits with 1 on any finding. A missing or unreadable GDS or parameter file, a GDS
without the named cell or a parameter out of its type or range ends in an ``ERROR``
line and exit code 2, so the check never passes on an input it could not read.

On the two reference instances ``make shield-check`` prints the following.

.. code-block:: text

   shield_check: PASS lomprim_shield, 10 strips floating
   shield_check: PASS lomprim_shield_vss, 20 strips tied to VSS

``tests/test_shield_check.py`` builds a floating and a tied shield with Magic from
``tests/cases/shield_cell.tcl`` and damages copies of them with ``klayout.db``. The
check must pass the clean shields and a route over the floating one, and must find a
missing strip, a strip shorted to the route SIG, two merged strips, a strip touched by
Metal1 or contacted to poly, a tied strip cut off from the rail, a tied shield without
its VSS label and VSS joined to SIG. It must end in an error on a missing, empty or
garbled GDS and on a missing or garbled parameter file. The test also builds both
reference instances and checks them. ``tests/test_shield_generator.py`` tries every
parameter limit.

Reference instances
~~~~~~~~~~~~~~~~~~~

Both reference instances shield a 12 um by 6 um rectangle with 0.3 um strips at a
0.6 um pitch. A 2 um wide Metal3 route SIG crosses the strips through the middle and
overhangs the rectangle by 1 um at both ends, so that each cell has a signal to
shield. The schematics hold only the ports, because a shield has no device.

.. list-table:: Shield reference instances
   :header-rows: 1
   :widths: 22 34 14 14

   * - Cell
     - Shield
     - Area (um2)
     - Wiring (fF)
   * - lomprim_shield
     - 10 floating strips along x, port SIG
     - 96
     - 17.01
   * - lomprim_shield_vss
     - 20 strips along y tied to a 1 um VSS rail, ports SIG and VSS
     - 98
     - 6.125

The areas are signoff's ``CELL.area_um2`` and the wiring capacitance its
``CELL.wiring_fF``, both from
``signoff run signoff/lna.toml`` on the commit that added this section. In the floating instance most of the wiring capacitance lies
between neighbouring strips, which Magic keeps as separate nets. Both cells pass drc
and pex. signoff's lvs refuses both in the analog configuration with "the schematic
holds no device", so they stand in ``signoff/pending`` with the shield check in their
place. In a configuration of kind ``cells`` with the ports stated, the same layouts and
schematics pass lvs with no devices and all ports matched.

Magic's resistance extraction is not run on these cells. signoff extracts wire
resistance only for a schematic that holds a device, and ``parasitics = "rc"`` gave
the same netlist as ``"c"``, with no resistor. The cells are therefore set to ``"c"``.

Faults
~~~~~~

Two faults plant a damaged shield in a copy of the project, and the shield check must
fail on each. ``shield_missing_strip`` (``tests/faults/shield_missing_strip.patch``)
erases the fourth of the ten strips of lomprim_shield after drawing, and the check
prints ``strip 4 of 10 at (0, 1.8; 12, 2.1) um is missing``.
``shield_strip_shorted`` (``tests/faults/shield_strip_shorted.patch``) joins the fifth
strip to SIG with a Via1, Metal2 and Via2 stack where the route crosses it, and the
check prints ``strip 5 of 10 at (0, 2.4; 12, 2.7) um is connected where it must
float``, followed by the layers its net reaches and the label SIG. Both damaged
layouts still pass drc, and lvs in a configuration of kind ``cells``, so only the
shield check finds them.
