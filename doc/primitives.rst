Primitives
==========

The primitives are Magic Tcl generators in ``layout/``, one primitive a file. Each paints
its geometry from the kit's layers. The MIM device itself is the one exception, which the
two MIM generators take from the kit's cap_cmim generator. ``layout/reference.tcl`` lists
the reference instances, ``make gds`` builds each of them into ``build/gds/``, and each is
a cell of ``signoff/lna.toml``.

.. list-table:: Primitives and their reference instances
   :header-rows: 1
   :widths: 22 44 34

   * - Generator
     - Draws
     - Reference instances
   * - ``lomprim_mos``
     - a multi-finger sg13_lv_nmos or sg13_lv_pmos with dummy fingers
     - lomprim_nmos16, lomprim_nmos16_1end, lomprim_pmos16, lomprim_nmos4,
       lomprim_nmos200
   * - ``lomprim_guard_ring``
     - a closed p+ substrate ring or n-well ring
     - the ring of every MOS and pair instance
   * - ``lomprim_diffpair``
     - an interdigitated MOS pair with a common source
     - lomprim_diffpair
   * - ``lomprim_cmim_ref``
     - the kit's cap_cmim with both plates brought out
     - lomprim_cmim_ref
   * - ``lomprim_neutcap``
     - a cross-coupled, common-centroid pair of cap_cmim branches
     - lomprim_neutcap
   * - ``lomprim_slotcap``
     - a slotted plate capacitor on Metal3 to Metal5 over a strip shield
     - lomprim_slotcap
   * - ``lomprim_shield``
     - a Metal1 strip shield, floating or tied to VSS
     - lomprim_shield, lomprim_shield_vss

The analyses that measure extracted instances against hand values are described in
``doc/analyses.rst``. The layout checks that cover what signoff does not judge are
described in ``doc/checks.rst``.

Shared behaviour
----------------

A generator takes its parameters as name and value pairs over its defaults, and checks
every value before it paints. Lengths are in um on the 0.005 um grid, and ``x`` and ``y``
place the lower left corner of the drawing. A value outside its limit, a garbled value or
an unknown name stops the generator with a message that names the parameter, and the limit
where there is one. Magic then writes no GDS, and ``make gds`` prints the message and
fails. For example ``w 0.46`` in ``lomprim_mos`` gives ``lomprim: w = 0.46 um is under the
minimum of 0.47 um``. The tests of each generator (``tests/test_generators.py``,
``tests/test_diffpair_generator.py``, ``tests/test_cap_generators.py``,
``tests/test_slotcap.py`` and ``tests/test_shield_generator.py``) try the last value
accepted and the first refused at every limit, and check that Magic writes no GDS for a
refused value.

The kit's layout rules that the generators draw to are kept once, in the rules dictionary
of ``layout/lomprim_lib.tcl``, each with its value and the kit's rule name, and every
generator reads them through ``lomprim::rule``. Values that are our own drawing choices
stay in the generator that draws them, and the pair generator takes the bus, spine and gate
pad values from ``lomprim_mos``.

The generator returns its ports as boxes on metal, and ``layout/reference.tcl`` labels
them as ports in the top cell of the reference instance. A MOS device or pair sits in a
guard ring 0.5 um away from it, a p+ ring to VSS around an NMOS and an n-well ring to VDD
around a PMOS.

Every reference instance passes signoff's drc and pex, and every instance that holds a
device passes lvs. The shields and the slotted capacitor hold no device, and signoff's
lvs refuses such a cell in an analog configuration with "the schematic holds no device".
These three cells stand in ``signoff/pending``, and an own check in ``doc/checks.rst``
stands in for lvs. In a configuration of kind ``cells`` that lists them with their ports,
the same layouts and schematics match with no device and every port.

The area of a reference instance is signoff's ``CELL.area_um2``, the area of its bounding
box. Its wiring is signoff's ``CELL.wiring_fF``, the sum of every capacitor in its
extracted netlist. Both figures in the tables below, and the counts of devices, ports and
wiring resistors given with them, come from ``signoff run signoff/lna.toml --only drawn``.
Its ``figures`` line prints the areas. The wiring stands with the areas among the figures
of ``build/signoff/lna/report.json``, and ``-v`` prints it on each pex item. Sizes are the
bounding boxes of the GDS that ``make gds`` writes. Cells with a device are extracted with
parasitics "rc". signoff runs Magic's resistance extraction only for a cell whose schematic
holds a device, so "rc" gives the shields and the slotted capacitor 0 resistors of wiring,
and they are set to "c".

MOS transistor
--------------

``lomprim_mos`` (``layout/lomprim_mos.tcl``) draws a multi-finger sg13_lv_nmos or
sg13_lv_pmos. A row is one diffusion stripe with the poly fingers across it. Source and
drain columns alternate between the fingers, each with a stack of contacts and a Metal1
strap. Drain straps reach up to a Metal2 drain bus and source straps down to a Metal2
source bus, so drain and source are fed from opposite sides of the row. Each strap takes
Via1 and a short Metal2 stub only at the end that faces its own bus, and keeps the
contact width elsewhere, so neighbouring drain and source straps face each other on
Metal1 alone. Every finger has a poly pad and contact at both ends. The Metal1 gate
buses run 0.38 um beyond the strap ends, with a tooth down to each gate contact, and
join the pads to a Metal1 gate spine on the left. Metal3 spines join the source buses on the left
and the drain buses on the right.

Both choices cut wiring capacitance that the LNA's gain multiplies. In the extraction
of ``make gate-analysis`` lomprim_nmos200 has 28 fF of drain-source wiring, against 66 fF
with Via1 over the whole strap, and 9.9 fF of gate-drain wiring, against 15.4 fF with the
bus beside the strap ends. The source and drain resistance rose by 2.5% and Rg fell.

The finger pitch is L + 0.38 um, which is 0.51 um at L = 0.13 um. A row is W + 1.30 um
tall, and the device adds one more 1.30 um bus region. A dummy finger sits at each end of
every row. Its diffusion on both sides belongs to the net of the end column next to it,
so LVS sees a shorted device and drops it, and its gate is tied to the source bus through
a pad in the source bus region.

A folded device stacks its rows with every second row mirrored, so that neighbouring rows
share a bus. With ``gate_ends 1`` every finger is contacted at the drain-bus end only, and
the row keeps its bus regions, so the bounding box stays the same. A PMOS gets an n-well
of its own around the diffusion.

.. list-table:: Parameters of lomprim_mos
   :header-rows: 1
   :widths: 14 12 50

   * - Parameter
     - Default
     - Meaning and limit
   * - ``type``
     - ``n``
     - ``n`` for sg13_lv_nmos, ``p`` for sg13_lv_pmos
   * - ``w``
     - 1.0
     - finger width in um, 0.47 to 10 in steps of 0.01. The lower limit is the narrowest
       finger whose source and drain straps meet the kit's minimum Metal1 area of
       0.09 um2 (M1.d).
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
     - lower left corner of the drawing

.. list-table:: Ports of lomprim_mos
   :header-rows: 1
   :widths: 10 12 54

   * - Pin
     - Layer
     - Description
   * - G
     - Metal1
     - gate spine left of the rows
   * - S
     - Metal3
     - source spine over the source buses, on the left
   * - D
     - Metal3
     - drain spine over the drain buses, on the right

The body is the substrate for an NMOS and the device's n-well for a PMOS. The generator
has no body port, and the guard ring around the device ties the body.

Reference instances
~~~~~~~~~~~~~~~~~~~

All MOS reference instances have fingers of 1 um at L = 0.13 um and sit in their guard
ring. Their ports are D, G, S and the ring's VSS (NMOS) or VDD (PMOS).

.. list-table:: MOS reference instances
   :header-rows: 1
   :widths: 22 40 14 14

   * - Cell
     - Device
     - Area (um2)
     - Wiring (fF)
   * - lomprim_nmos16
     - NMOS, 16 fingers, gates at both ends
     - 67.78
     - 8.898
   * - lomprim_nmos16_1end
     - NMOS, 16 fingers, gates at one end
     - 67.78
     - 7.282
   * - lomprim_pmos16
     - PMOS, 16 fingers, gates at both ends, n-well ring
     - 77.25
     - 10.30
   * - lomprim_nmos4
     - NMOS, 4 fingers, gates at both ends
     - 33.14
     - 3.638
   * - lomprim_nmos200
     - NMOS, 200 fingers in 5 rows of 40, gates at both ends, 24.2 um by 14.9 um
     - 359.83
     - 78.24

Each instance passes drc, lvs with one device and four ports, and pex. The gate analysis
in ``doc/analyses.rst`` measures Rg and Cgd of lomprim_nmos16, lomprim_nmos16_1end and
lomprim_nmos200 against hand values.

The open_finger fault (``tests/faults/open_finger.patch``) cuts the poly of one finger of
lomprim_nmos4 between the diffusion and its pad at both ends. signoff applies it to a copy
of the project and rebuilds the GDS there. In ``signoff run signoff/lna.toml --only faults``
lvs then fails on lomprim_nmos4 with two devices in the layout against one in the
schematic (parallel fingers count as one), and a layout net that holds only the cut
finger's gate.

Guard ring
----------

``lomprim_guard_ring`` (``layout/lomprim_guard_ring.tcl``) draws a closed ring around a
given inner box. Type ``p`` is a p+ substrate tap ring, which goes to VSS. Type ``n`` is an
n+ tap ring in an n-well that also covers the inside of the ring, so a PMOS drawn inside
shares the well and the ring ties it to VDD. A contact stripe runs along the centre line
of every side, and Magic fills it with contacts at the kit's pitch. Metal1 covers the
whole ring.

.. list-table:: Parameters of lomprim_guard_ring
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

.. list-table:: Ports of lomprim_guard_ring
   :header-rows: 1
   :widths: 10 12 54

   * - Pin
     - Layer
     - Description
   * - B
     - Metal1
     - the ring's lower side, which the reference instances label VSS on a p ring and
       VDD on an n ring

The ring has no reference instance of its own. It is signed off inside the MOS and pair
reference instances, where lvs matches the body of every device to the ring's port.

Differential pair
-----------------

``lomprim_diffpair`` (``layout/lomprim_diffpair.tcl``) draws two matched sg13_lv_nmos or
sg13_lv_pmos devices A and B with a common source, interdigitated in one diffusion row.
The unit of the pattern is two fingers around one drain column (source, gate, drain, gate,
source), so every unit holds one finger of each current direction. Pattern ABBA repeats
A B B A units along the row and is common-centroid in every row. With 8 fingers per device,
ABBA gives the finger order AABBBBAAAABBBBAA. Dummy fingers sit at both ends of the row, so
every active finger has poly at the same pitch on both sides and unbroken diffusion under
its contacts. Their gates and both sides of their diffusion are on S.

The row is the row of ``lomprim_mos``, drawn by that file's procedures at the same
0.51 um pitch. Each gate finger has a poly pad at both ends, with room for a contact on a
near and on a far Metal1 track. GA takes the near track on the drain side and the far track
on the source side, and GB the other two, so every finger of either device has one near and
one far contact and the same poly. Both tracks on each side run the whole row. GA's tracks
end in a Metal1 spine on the left and GB's in one on the right. Source columns run down on
Metal2 to the source bus. Drain columns of both devices run up on Metal2 across two Metal3
drain tracks, DA nearer the row and DB beyond it, and each column has its Via2 on its own
device's track. Every drain column therefore has the same metal, and only the via differs.

Folded rows are mirrored, so that neighbouring rows share a source region or a drain
region. In a shared source region the dummy gate pads of both rows fall on the same spot
and join. Metal4 spines then join the drain tracks of all drain regions (DA on the left,
DB on the right) and the source buses (in the middle, through Via2 and Via3). Pattern ABAB
alternates the units and is only interdigitated. A PMOS pair gets an n-well as in
``lomprim_mos``.

.. list-table:: Parameters of lomprim_diffpair
   :header-rows: 1
   :widths: 14 12 50

   * - Parameter
     - Default
     - Meaning and limit
   * - ``type``
     - ``n``
     - ``n`` for sg13_lv_nmos, ``p`` for sg13_lv_pmos
   * - ``w``
     - 1.0
     - finger width in um, 0.47 to 10 in steps of 0.01, as in ``lomprim_mos``
   * - ``l``
     - 0.13
     - gate length in um, 0.13 to 10 in steps of 0.01
   * - ``fingers``
     - 8
     - fingers of each device. Divided by ``rows``, it must be a multiple of 4 for ABBA
       and of 2 for ABAB, so that every row holds whole pattern groups.
   * - ``pattern``
     - ``ABBA``
     - ``ABBA`` (common-centroid) or ``ABAB`` (interdigitated)
   * - ``dummies``
     - 1
     - dummy fingers at each end of every row, 0 or more
   * - ``rows``
     - 1
     - rows the fingers are folded into, which must divide ``fingers``
   * - ``x``, ``y``
     - 0
     - lower left corner of the drawing

.. list-table:: Ports of lomprim_diffpair
   :header-rows: 1
   :widths: 10 22 44

   * - Pin
     - Layer
     - Description
   * - GA
     - Metal1
     - gate spine of A, on the left
   * - GB
     - Metal1
     - gate spine of B, on the right
   * - DA
     - Metal3 in one row, Metal4 folded
     - A's drain track, or the spine that joins A's tracks on the left
   * - DB
     - Metal3 in one row, Metal4 folded
     - B's drain track, or the spine that joins B's tracks on the right
   * - S
     - Metal2 in one row, Metal4 folded
     - the source bus, or the spine that joins the source buses in the middle

The body is tied by the guard ring around the pair, as for ``lomprim_mos``.

Reference instance
~~~~~~~~~~~~~~~~~~

``lomprim_diffpair`` is an NMOS pair with 8 fingers of 1 um at L = 0.13 um per device,
pattern ABBA and one dummy at each end, in one row inside a p+ guard ring to VSS. The
source region below the row is 1.40 um tall and the drain region above it 1.85 um. The
schematic ``xschem/lomprim_diffpair.sch`` has two
sg13_lv_nmos, MA and MB, with ports DA, DB, GA, GB, S and VSS.

.. list-table:: Differential pair reference instance
   :header-rows: 1
   :widths: 22 40 14 14

   * - Cell
     - Drawing
     - Area (um2)
     - Wiring (fF)
   * - lomprim_diffpair
     - 2 x 8 fingers of 1 um, ABBA, 12.41 um by 6.31 um in its ring
     - 78.31
     - 21.47

The cell passes drc, lvs with 2 devices and 6 ports, and pex with 159 wiring resistors.
Summed by net, the extracted capacitance treats the two devices alike where the signal
sees it. The table sums the netlist that ``signoff extract signoff/lna.toml
lomprim_diffpair`` writes. Its last row comes from the same command after ``dummies 0``
was added to the cell's entry in ``layout/reference.tcl``.

.. list-table:: Extracted capacitance between nets of lomprim_diffpair (fF)
   :header-rows: 1
   :widths: 40 14 14

   * - Between
     - A
     - B
   * - drain and own gate
     - 0.321
     - 0.317
   * - drain and source
     - 2.385
     - 2.309
   * - gate and source
     - 1.322
     - 0.994
   * - gate and source, drawn with ``dummies 0``
     - 0.97
     - 0.87

Gate to source differs because the dummies on S stand next to A's end fingers, which ABBA
puts at both ends of the row. The largest capacitance between two nets is 5.06 fF between
GA and GB, where their tracks run side by side and each track crosses the other device's
gate pads.

``tests/test_diffpair_generator.py`` builds five more variants in their ring and runs
signoff's drc and lvs on each. They are 8 fingers per device in 2 rows, 6 in 3 rows with
ABAB and 2 dummies, 4 fingers of 0.47 um with no dummies, 4 fingers of 10 um at
L = 1.3 um, and a PMOS with 8 fingers in 2 rows at L = 0.2 um. The test also checks the
finger order of both patterns and the six port labels of the reference instance.

Mismatch
~~~~~~~~

The bench ``xschem/tb_diffpair.sch`` (``build/benches/tb_diffpair.spice``) holds both
drains at ``{vdd}``, gate B at 0.9 V, and draws a tail current of twice ``{ibias}`` from S,
which is 100 uA per device at tt. It sweeps gate A against gate B from -40 to 40 mV in
0.5 mV steps and prints ``offset_mv``, the voltage of GA over GB at which both drains carry
the same current, with the drain current, gm and gm/Id at that point.
``signoff/study.toml`` holds the bench and a stretch row on the standard deviation of
``offset_mv`` over 20 samples, with a limit of 11 mV, twice the hand estimate below.

.. list-table:: Input offset of lomprim_diffpair on its extracted netlist at tt
   :header-rows: 1
   :widths: 46 14 14 14

   * - Run
     - Sigma (mV)
     - Mean (mV)
     - Worst (mV)
   * - ``signoff sim signoff/study.toml diffpair --samples 20``
     - 5.66
     - 1.20
     - 15.75
   * - ``signoff sim signoff/study.toml diffpair --samples 300``
     - 5.37
     -
     - 16.66
   * - ``signoff sim signoff/study.toml diffpair --samples 0``
     -
     - -0.050
     -

The mean of the 20 samples is taken from the samples' run folders, and it lies within one
standard error (1.27 mV) of zero. The worst sample is 2.8 sigma. The run without mismatch
gives gm = 1.124 mS and gm/Id = 11.24 per volt at the balance point, and its 50 uV offset
comes from the wiring resistance of the extracted netlist.

We estimate the offset from the kit's mismatch model. ``sg13g2_moslv_mismatch.lib`` sets
``sg13g2_lv_nmos_delvto_mm = 0.0039``, and ``sg13g2_moslv_mod_mismatch.lib`` applies it to
every instance as a threshold shift with a sigma of 0.0039 V / sqrt(m l w) in um, so A_VT
is 3.9 mV um. By Pelgrom's law the threshold sigma of one device is
3.9 mV / sqrt(8 um x 0.13 um) = 3.82 mV, and that of the pair's difference 5.41 mV. The
same files give a mobility factor (``factuo_mm = 0.005``, scaled in the same way) and width
and length deviations of 4 nm and 2 nm (``dw_mm``, ``dl_mm``) for every instance. Magic
extracts each finger as an instance of its own, so the length and width terms average
over 8 fingers. Referred to the input through gm/Id, with the current taken as
proportional to W/L, they add the following.

.. list-table:: Hand estimate of the input offset sigma
   :header-rows: 1
   :widths: 40 30 14

   * - Term
     - Per device
     - Pair (mV)
   * - threshold, A_VT = 3.9 mV um
     - 3.82 mV
     - 5.41
   * - mobility, 0.005 / sqrt(W L)
     - 0.49 %
     - 0.62
   * - length, 2 nm on each 0.13 um finger
     - 0.54 %
     - 0.68
   * - width, 4 nm on each 1 um finger
     - 0.14 %
     - 0.18
   * - total, root sum of squares
     -
     - 5.49

The 20-sample sigma is 3% above the estimate and the 300-sample sigma 2% below it. With
20 samples the sigma has a relative standard error of about 16%, so an estimate off by a
factor of 2 would lie far outside the spread of the run. The schematic draws one length
deviation for each whole device instead of one for each finger, which raises its length
term to 1.94 mV and its estimate to 5.78 mV.
``signoff sim signoff/study.toml diffpair --samples 20 --schematic`` gives 5.63 mV.

MIM reference capacitor
-----------------------

``lomprim_cmim_ref`` (``layout/lomprim_cmim_ref.tcl``) is the kit's cap_cmim with both
plates brought out to ports. The kit's Magic generator (``sg13g2::cap_cmim_draw``) draws
the device in a cell of its own, and we flatten it into the caller's cell at the place
asked for. The device is the MIM plate, its Metal5 bottom plate 0.6 um larger on every
side, and a TopMetal1 patch over the top-plate vias. A 1.64 um TopMetal1 lead runs from the
patch to 1 um past the Metal5 plate on the east, and a 1.64 um Metal5 tab runs 1 um out of
the bottom plate on the west.

The plate is given either as a capacitance or as its two sides. A capacitance gives the
square plate whose capacitance by the kit's model is nearest, with the side rounded to
0.01 um. The model is ``cmim_core`` at the typical corner,
C = 1.5 fF/um2 x w x l + 0.04 fF/um x 2 (w + l), and the generator and the branch match
use the same formula.

.. list-table:: Parameters of lomprim_cmim_ref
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
     - lower left corner of the drawing

.. list-table:: Ports of lomprim_cmim_ref
   :header-rows: 1
   :widths: 10 12 54

   * - Pin
     - Layer
     - Description
   * - PLUS
     - TopMetal1
     - top plate, on the outer 1 um of the lead on the east
   * - MINUS
     - Metal5
     - bottom plate, on the tab on the west

Reference instance
~~~~~~~~~~~~~~~~~~

The reference instance has ``c 100``, which gives an 8.11 um square plate, the same
nominal capacitance as ``lomprim_slotcap``.

.. list-table:: MIM reference instance
   :header-rows: 1
   :widths: 22 40 14 14

   * - Cell
     - Drawing
     - Area (um2)
     - Wiring (fF)
   * - lomprim_cmim_ref
     - 8.11 um square plate, 11.31 um by 9.31 um
     - 105.3
     - 3.631

The cell passes drc, lvs with one device and two ports, and pex with 2 wiring resistors.
The slotted capacitor analysis in ``doc/analyses.rst`` measures its C, series R and Q
as the reference for ``lomprim_slotcap``.

Neutralisation capacitor pair
-----------------------------

``lomprim_neutcap`` (``layout/lomprim_neutcap.tcl``) draws the LNA's cross-coupled pair
CN. Branch 1 joins INP (top plates) to OUTN (bottom plates), and branch 2 joins INN to
OUTP. Each branch is ``units`` cap_cmim units of the kit, drawn as in
``lomprim_cmim_ref``, in two rows. The default arrangement is ABBA over BAAB, where A is a
branch 1 unit and B a branch 2 unit.

The arrangement is common-centroid, and a half turn about the array's centre turns it into
itself with A and B exchanged. We draw branch 1's units and wiring and then draw their half
turn as branch 2, so both branches have the same geometry and the same neighbours. A mirror
about a line cannot do this here, because each branch has units on both sides of any line
through the centre, so both nets would cross the mirror line at the same point on the same
layer.

The wiring runs in a channel between the two rows. Each unit has a TopMetal1 stub from its
patch into the channel, with one TopVia1 onto a Metal5 pad, and a Metal5 connector from the
pad to its branch's top-plate lane. A second Metal5 connector leaves the bottom plate to the
branch's bottom-plate lane. The four lanes are Metal4, 0.4 um wide, and each connector lands
on its lane with one Via4. Branch 1's lanes are in the lower half of the channel and branch
2's in the upper half, with 1.3 um between the two halves to keep OUTN and OUTP apart.

.. list-table:: Parameters of lomprim_neutcap
   :header-rows: 1
   :widths: 14 12 50

   * - Parameter
     - Default
     - Meaning and limit
   * - ``c``
     - 70.4
     - capacitance of one branch in fF by the kit's model, split over ``units`` square
       units. For 4 units it is 27.804 to 5419.2, the model's value of 2.1 um and 30 um
       squares.
   * - ``w``, ``l``
     - none
     - one unit's plate in um, 2.1 to 30 in steps of 0.01, given together and instead of
       ``c``. Below 2.1 um the bottom-plate connector would not leave from the Metal5
       plate.
   * - ``units``
     - 4
     - units per branch, a multiple of 4 from 4 to 16
   * - ``arrangement``
     - ABBA... over BAAB...
     - two rows of A and B, bottom row first, with ``units`` of each. The generator
       refuses an arrangement that is not common-centroid or that a half turn does not
       turn into itself with A and B exchanged, such as AABB over BBAA.
   * - ``x``, ``y``
     - 0
     - lower left corner of the drawing

.. list-table:: Ports of lomprim_neutcap
   :header-rows: 1
   :widths: 10 12 54

   * - Pin
     - Layer
     - Description
   * - INP
     - Metal4
     - branch 1 top plates, on the outer 1 um of its lane on the west
   * - OUTN
     - Metal4
     - branch 1 bottom plates, on the outer 1 um of its lane on the east
   * - INN
     - Metal4
     - branch 2 top plates, on the outer 1 um of its lane on the east
   * - OUTP
     - Metal4
     - branch 2 bottom plates, on the outer 1 um of its lane on the west

Reference instance
~~~~~~~~~~~~~~~~~~

The reference instance has ``c 70.4`` and 4 units, which gives 3.37 um square units. The
LNA's lna_cn is drawn by the same generator at 30 fF per branch (:doc:`lna`).

.. list-table:: Neutralisation pair reference instance
   :header-rows: 1
   :widths: 22 40 14 14

   * - Cell
     - Drawing
     - Area (um2)
     - Wiring (fF)
   * - lomprim_neutcap
     - 2 x 4 units of 3.37 um, 22.08 um by 15.08 um
     - 332.97
     - 24.67

The cell passes drc, lvs with 8 devices and 4 ports, and pex with 28 wiring resistors.
The branch match in ``doc/checks.rst`` holds both branches equal within 1% on the extracted
netlist and gives each branch's capacitance with its wiring.

Slotted plate capacitor
-----------------------

``lomprim_slotcap`` (``layout/lomprim_slotcap.tcl``) draws a plate capacitor on Metal3 to
Metal5 over a floating Metal1 strip shield, after the shielded plate capacitor of "W-Band
CMOS Amplifiers Achieving +10 dBm Saturated Output Power and 7.5 dB NF", section II.B. The
plates alternate between the two terminals. With three plates, PLUS is the Metal3 and
Metal5 plates and MINUS the Metal4 plate between them, so both dielectric gaps count.

The signal runs from left to right. The PLUS plates run left into a tab, where a Metal4
island 0.6 um clear of the MINUS plate joins them with one column of Via3 and one of Via4
along the whole plate width. The MINUS plate runs right into a 1 um Metal4 tab.

Every plate has the same slots at the same places, so the slots are aligned through the
stack and the overlap area loses only one set of slots. The slots run along the signal,
which keeps the current in the strips between them. A 1 um frame of metal encloses the
slots, as the kit asks of a slit (Slt.f). We draw the slots into the plate metal, so the
kit's slit layer is not used. The slots are centred across the plate, so the frame above
and below them is at least 1 um and takes up what the pitch leaves over.

The shield is a row of Metal1 strips across the signal direction, as in section II.A of
the same paper, so that the plates' field induces no current along them. Each strip is its
own floating net. The shield covers the plates and tabs with 1 um to spare. With two
plates, PLUS is Metal3 alone and MINUS Metal4, and no island is drawn.

The limits come from the SG13G2 Layout Rules, Rev. 0.4, as the table shows. The density
is measured over the plate area without its tabs, so a plate never pushes its
neighbourhood past the limit, and the fill cannot reach inside it. The strips between the
slots are at most 30 um wide, so no part of a plate is a plate larger than 35 um by 35 um
that would need 6% of slit (Slt.i). A plate with slots under 0.6 um meets the density bound
only at a pitch under 1.5 um, so no strip beside such a slot is wider than 10 um, and the
0.6 um of Mn.f never applies to it.

.. list-table:: Slot and shield rules of lomprim_slotcap
   :header-rows: 1
   :widths: 50 50

   * - Rule
     - Limit
   * - plate metal density, Mn.j and Mn.k (section 5.17)
     - 35% to 60%
   * - strip between slots, Slt.c (section 7.3)
     - at most 30 um wide, the widest metal that needs no slit
   * - slot width, Mn.e
     - at least 0.24 um
   * - shield strip width, M1.a (section 5.16)
     - at least 0.16 um
   * - shield strip space, M1.b and M1.e (section 5.16)
     - at least 0.18 um, or 0.22 um beside strips wider than 0.3 um
   * - shield density, M1.j and M1.k (section 5.16)
     - 35% to 60%

.. list-table:: Parameters of lomprim_slotcap
   :header-rows: 1
   :widths: 16 10 50

   * - Parameter
     - Default
     - Meaning and limit
   * - ``w``
     - 33.0
     - plate width across the signal in um, from ``slot_w`` + 2 (room for one slot inside
       the frame) to 200
   * - ``l``
     - 33.5
     - plate length along the signal in um, from 4 (a 2 um slot inside the frame) to 200
   * - ``slot_w``
     - 1.0
     - slot width in um, at least 0.24
   * - ``slot_pitch``
     - 2.0
     - slot pitch in um, at least ``slot_w`` + 0.2 and at most ``slot_w`` + 30. Together
       with ``slot_w`` it must leave the plate between 35% and 60% metal.
   * - ``plates``
     - 3
     - 3 for Metal3 to Metal5, 2 for Metal3 and Metal4
   * - ``strip_w``
     - 0.3
     - shield strip width in um, 0.16 to 30
   * - ``strip_pitch``
     - 0.6
     - shield strip pitch in um, at least ``strip_w`` + 0.18 (0.22 above 0.3 um wide), with
       35% to 60% of it metal
   * - ``x``, ``y``
     - 0
     - lower left corner of the plate area

.. list-table:: Ports of lomprim_slotcap
   :header-rows: 1
   :widths: 10 12 54

   * - Pin
     - Layer
     - Description
   * - PLUS
     - Metal3
     - Metal3 and Metal5 plates, on the Metal3 tab beside the island
   * - MINUS
     - Metal4
     - Metal4 plate, on its tab on the right

Reference instance
~~~~~~~~~~~~~~~~~~

The reference instance ``lomprim_slotcap`` has the default parameters. It is sized for
100 fF, the nominal value of ``lomprim_cmim_ref``, from the estimate in
``doc/analyses.rst``. It holds 16 slots of 1 um by 31.5 um in each plate, which leaves
54.4% of the plate area as metal, and 63 shield strips. The plates and tabs take 36 um by
33 um.

.. list-table:: Slotted capacitor reference instance
   :header-rows: 1
   :widths: 22 40 14 14

   * - Cell
     - Drawing
     - Area (um2)
     - Wiring (fF)
   * - lomprim_slotcap
     - plates 33 um by 33.5 um on Metal3 to Metal5, 16 slots, 63 strips of 0.3 um,
       37.5 um by 35 um
     - 1312.5
     - 432.08

The wiring figure includes the plate capacitance itself and the capacitance between the
strips. The cell passes drc and pex, and ``make slotcap-check`` stands in for lvs
(``doc/checks.rst``).

The Metal3 plate is the one nearest the substrate, so PLUS carries 17.2 fF straight to the
substrate against 5.3 fF on MINUS, and 19.7 fF to the strips against 3.7 fF on MINUS.
These are sums over the netlist that ``signoff extract signoff/lna.toml lomprim_slotcap``
writes. In a DC block, PLUS therefore goes to the node that can bear the load better.

Strip shield
------------

``lomprim_shield`` (``layout/lomprim_shield.tcl``) draws a shield of parallel Metal1
strips under a pad or a signal route. The strips run perpendicular to the signal above
them. The signal's electric field ends on the strips instead of in the lossy substrate,
while its magnetic field drives almost no current along them. This is the slow-wave shield
of "W-Band CMOS Amplifiers Achieving +10 dBm Saturated Output Power and 7.5 dB NF"
(section II.A), which builds it from tightly spaced narrow strips in the lowest metal and
leaves them floating. Section II.B of the same paper puts the shield on Metal1 alone under
its capacitors, so that Metal2 to Metal5 stay free for the capacitor itself, and we draw
the strips on Metal1 for the same reason. Poly would sit closer to the substrate, but its
higher sheet resistance would weaken a shield tied to VSS, and poly strips would need
contacts to reach a VSS rail.

The strips fill a rectangle of ``length`` by ``width``. With orientation ``h`` every strip
runs the whole length along x, and the strips repeat at ``pitch`` from the bottom edge
upwards. With orientation ``v`` they run along y and repeat from the left edge. The number
of strips is the largest that fits, so any remainder of the rectangle lies beyond the last
strip.

A floating shield is the normal case, and nothing touches its strips. In the tied mode
(``mode vss``) a Metal1 rail of width ``rail_w`` runs along the low ends of the strips,
outside the rectangle, and carries the VSS port. Each strip joins the rail at one end only.
We chose this comb over a ring because a ring would close a loop through every pair of
strips, and the signal's magnetic field would drive current around those loops.

.. list-table:: Parameters of lomprim_shield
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
     - size of the shielded rectangle in um along x and y. The size along the strips is
       at least 1 um, and the size across them holds at least two strips
       (``pitch + strip_w``).
   * - ``strip_w``
     - 0.3
     - strip width in um, from 0.16 (M1.a) to 10
   * - ``pitch``
     - 0.6
     - strip pitch in um. The gap between strips is at least 0.18 um (M1.b), or 0.22 um
       for strips wider than 0.3 um (M1.e).
   * - ``rail_w``
     - 1.0
     - width of the VSS rail in um, at least 0.16, used only in the tied mode
   * - ``x``, ``y``
     - 0
     - lower left corner of the rectangle

.. list-table:: Ports of lomprim_shield
   :header-rows: 1
   :widths: 10 12 54

   * - Pin
     - Layer
     - Description
   * - VSS
     - Metal1
     - the rail, in the tied mode only. A floating shield has no port.

Reference instances
~~~~~~~~~~~~~~~~~~~

Both reference instances shield a 12 um by 6 um rectangle with 0.3 um strips at a 0.6 um
pitch. A 2 um wide Metal3 route SIG crosses the strips through the middle and overhangs
the rectangle by 1 um at both ends, so that each cell has a signal to shield. The
schematics hold only the ports.

.. list-table:: Shield reference instances
   :header-rows: 1
   :widths: 22 40 14 14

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

In the floating instance most of the wiring capacitance lies between neighbouring strips,
which Magic keeps as separate nets. They hold 12.4 fF of the 17.01 fF in the netlist that
``signoff extract signoff/lna.toml lomprim_shield`` writes. Both cells pass drc and pex.
LVS cannot see a fault in a shield, so ``make shield-check`` stands in for it, and the two
shield faults plant a missing and a shorted strip (``doc/checks.rst``).