Analyses
========

The analyses measure extracted cells in ngspice and compare each figure with a hand value
or a sum that must hold. They are Python modules in ``analyses/``, run from the repository
root as ``python3 -m analyses.NAME`` through their make targets, which first have signoff
extract the cells they read. They read netlists with ``lomprim/spice_netlist.py`` and run
ngspice with the kit's ``.spiceinit``, one thread and a run folder of their own under
``build/sim/``.

An analysis exits with 0 when every judged figure is within its limit or is a listed miss,
with 1 on any other miss, and with 2 when it cannot run, for example on a missing or
garbled netlist, a missing kit file or an ngspice error. GNU make turns either failure into
its own exit 2, and its message ``Error 1`` or ``Error 2`` keeps the analysis's code. No
analysis has a listed miss.

.. table:: Analyses and their make targets

   ====================  ====================  ============================================  ===
   Module                Make target           Reads                                         CI
   ====================  ====================  ============================================  ===
   ``gate_analysis``     ``gate-analysis``     lomprim_nmos16, lomprim_nmos16_1end and       yes
                                               lomprim_nmos200, extracted
   ``slotcap_analysis``  ``slotcap-analysis``  lomprim_slotcap and lomprim_cmim_ref,         yes
                                               extracted, and the slotted capacitor's GDS
   ``noise_breakdown``   ``noise-breakdown``   the extracted LNA at slow_hot and             yes
                                               slow_hot_fast_passives
   ``lna_study``         ``study``             the schematic and the extracted devices       no
   ``device_split``      ``device-split``      lna_mn and lna_mp, extracted                  no
   ``noise_margin``      ``noise-margin``      the extracted LNA at every corner             no
   ``crossings``         ``crossings``         the extracted LNA at the crossings            no
   ``signoff_table``     ``signoff-table``     the last ``signoff run signoff/lna.toml``     no
   ====================  ====================  ============================================  ===

The last five serve the LNA and are described in :doc:`lna`. Their netlist edits, corner
lists and table reading are tested in ``tests/test_noise_margin.py`` and
``tests/test_signoff_table.py``. This page describes the first three.

Gate analysis
-------------

``analyses/gate_analysis.py`` measures the gate resistance Rg and the gate-drain
capacitance Cgd of an extracted ``lomprim_mos`` instance with the kit's models at
``mos_tt`` and 27 C, and compares both with hand values. It judges the two 16-finger
instances, which differ only in their gate ends. On the 200-finger instance it judges only
the flatness over the sweep, because the hand value of the gate bus holds for one row only.

Measurement
~~~~~~~~~~~

We bias every device at VGS = VDS = 0.56 V, the LNA's input and output level, since MN is
diode-connected through RF at DC. Rg comes from Re(Zin) at the gate with the drain
AC-shorted, and Cgd is -Im(Y12)/(2 pi f), the gate current per unit drain voltage with the
gate AC-grounded. Both are read at 1 GHz from a sweep of 0.5 to 2 GHz.

Re(Zin) also holds the series resistance of the source and drain, which the model carries
itself (``rsw1``) and the extracted wiring adds. We therefore compare three runs of each
netlist. The full run has every finger's poly in place, the wiring run leaves the poly
out, and the shorted run also joins every node of the gate net into G. Rg is the full
run's Re(Zin) less the shorted run's, and the difference between full and wiring is the
added poly. The extracted capacitors on the gate net are left out of these three runs, so
that the whole gate current reaches the devices. Two more runs with them in place give the
gate network's part of Re(Zin) when part of the gate current flows into wiring
capacitance, which we report beside Rg. Cgd comes from a sixth run on the extracted
netlist as it is. Each run is a deck of its own in
``build/sim/gate_analysis/CELL-Nend/RUN/``, with ``.lib cornerMOSlv.lib mos_tt``.

Poly resistance
~~~~~~~~~~~~~~~

Magic's SG13G2 extraction gives each poly contact 15 ohm and the poly itself no
resistance, and the ``sg13_lv`` models run with ``rfmode = 0``, a model card without gate
resistance. We therefore add the poly of every finger from the drawn geometry, with the
values below.

.. table:: Process values of the gate analysis

   =====================  ========================  ============================================
   Value                  Figure                    Source
   =====================  ========================  ============================================
   poly sheet resistance  7.0 ohm per square        RSNRSIL (6.2 to 7.8), section 2.7 of the
                                                    SG13G2 Process Specification, Rev. 1.2. The
                                                    analysis reads GatPoly's RPSQ in the kit's
                                                    ``libs.tech/parasitics/itf/sg13g2_typ.itf``.
   poly contact           15 ohm                    RCM1NPLY, section 2.14, read from Magic's
                                                    ``ihp-sg13g2-extract.tech``
   Metal1 sheet           0.110 ohm per square      RSMET1, section 2.13, read from the same
                                                    file
   least model width      0.15 um                   ``wmin`` of the kit's ``sg13_lv_nmos``
   ``rfmode = 1`` card    ``rshg`` 3 ohm per        not used
                          square, ``rgo`` 40 ohm
   =====================  ========================  ============================================

Each finger is split into 6 sub-devices of W/6 = 0.167 um in parallel, the most that keeps
them at or above the least width. Each sub-device sits at the middle of its section of
poly, whose resistance is Rsh (W/6)/L = 8.97 ohm. A pad stub lies between the diffusion and
each contact. It is 0.09 um of finger poly at L and then 0.07 um of the 0.30 um pad,
0.926 squares or 6.48 ohm. A two-ended finger is fed at both ends from its gate node in
the extracted netlist, where Magic joins both contacts of a finger. A one-ended finger is
fed at its contact and open at its far end.

Hand values
~~~~~~~~~~~

The hand value of Rg adds four parts for n fingers and e contacted ends. The channel poly
is Rsh W/(3 n L) one-ended and Rsh W/(12 n L) two-ended. The pad stubs give
6.48 ohm/(n e) and the contacts 15 ohm/(n e). The Metal1 gate bus is 0.16 um wide and runs
from the gate spine past the dummy to the first finger and then on at the 0.51 um finger
pitch. Every finger draws the same current, so each segment of the bus carries the fingers
beyond it, and the bus counts r (n - 1)(2n - 1)/(6n) for a segment of r ohm, plus the
lead. Two-ended instances have two buses in parallel. The hand values take the pad,
contact and bus geometry from ``analyses/gate_params.tcl``, which reads it from
``lomprim_mos`` into ``build/sim/gate_analysis/params.json``. The analysis exits with 2
when that file is missing or garbled or describes a different drawing from the netlist.
The hand value of Cgd is the sum of ``cgd`` and ``cgdol`` of every device at the operating
point, plus the extracted capacitance between the gate and drain nets.

.. table:: Hand value of Rg in ohm, from ``make gate-analysis``

   ===================  ============  =========  ========  ==========  =====
   Cell                 Channel poly  Pad stubs  Contacts  Metal1 bus  Total
   ===================  ============  =========  ========  ==========  =====
   lomprim_nmos16       0.280         0.203      0.469     1.210       2.162
   lomprim_nmos16_1end  1.122         0.405      0.938     2.420       4.884
   ===================  ============  =========  ========  ==========  =====

The Cgd hand values hold 7.736 fF from the model on both instances, and 0.848 fF
(two-ended) and 0.685 fF (one-ended) of extracted gate-drain wiring. The hand Rg takes
the gate bus as a plain 0.16 um track. The drawn bus has a Metal1 tooth down to each gate
contact, which widens it over about half its length, so the measured bus part lies below
the hand value.

Each measured figure must lie within 25% of its hand value, and Rg and Cgd must each stay
within 2% of their 1 GHz value over the sweep. A figure outside either limit is a miss,
and so is a hand value that is zero or not a number.

Results
~~~~~~~

.. table:: Gate analysis of the 16-finger instances at 1 GHz, from ``make gate-analysis``

   ===================  =======================================  ========  =====  =====
   Cell                 Figure                                   Measured  Hand   Ratio
   ===================  =======================================  ========  =====  =====
   lomprim_nmos16       Rg, extracted contacts and wiring (ohm)  1.551     1.679  0.924
   lomprim_nmos16       Rg, added poly (ohm)                     0.499     0.483  1.032
   lomprim_nmos16       Rg, total (ohm)                          2.049     2.162  0.948
   lomprim_nmos16       Cgd (fF)                                 8.586     8.583  1.000
   lomprim_nmos16_1end  Rg, extracted contacts and wiring (ohm)  2.933     3.358  0.873
   lomprim_nmos16_1end  Rg, added poly (ohm)                     1.542     1.527  1.010
   lomprim_nmos16_1end  Rg, total (ohm)                          4.475     4.884  0.916
   lomprim_nmos16_1end  Cgd (fF)                                 8.423     8.421  1.000
   ===================  =======================================  ========  =====  =====

Every row passes, and Rg and Cgd move by less than 0.005% over the sweep. The shorted run
reads 9.36 ohm on both instances, more than their Rg. The added poly row compares the
ladder with the closed formula, and the two agree within 3.2%. The model's Cgd of 0.48 fF
per um of width at this bias lies above the 0.36 fF/um that section 2.1 of the process
specification lists as the NMOS Miller capacitance (CMILLERN).

The comparison tells the variants apart. Given as two-ended, the one-ended netlist
measures a total Rg of 3.431 ohm against 2.162 ohm (ratio 1.587), and the two-ended
netlist given as one-ended measures 3.093 ohm against 4.884 ohm (ratio 0.633). Both come
from ``python3 -m analyses.gate_analysis --two-ended build/extracted/lomprim_nmos16_1end.spice
--one-ended build/extracted/lomprim_nmos16.spice``, which exits with 1. An error of a
factor of 2 in either the ladder or the hand formula would show in the added poly row as
a ratio near 2 or 0.5.

Contacting the gates at both ends lowers Rg of the 16-finger device by a factor of 2.18.
By the hand values the channel poly falls by four and the contacts, pad stubs and bus by
two, and the Metal1 gate bus is the largest part in both variants, larger than all the
poly. With the gate net's extracted capacitance in place, the gate network adds 4.035 ohm
(one-ended) and 1.822 ohm (two-ended) to Re(Zin). The second gate bus and its pads add
0.16 fF of extracted gate-drain wiring, so the two-ended device has 1.9% more Cgd.

.. table:: Rg against Cgd, from ``make gate-analysis``

   ===================  =========  ========  ========  ======================
   Cell                 Gate ends  Rg (ohm)  Cgd (fF)  Gate-drain wiring (fF)
   ===================  =========  ========  ========  ======================
   lomprim_nmos16_1end  1          4.475     8.423     0.685
   lomprim_nmos16       2          2.049     8.586     0.848
   lomprim_nmos200      2          0.822     106.8     9.9
   ===================  =========  ========  ========  ======================

Half the gate resistance for 2% more Cgd makes two-ended fingers the better trade in the
LNA. The gate bus is drawn 0.38 um beyond the ends of the source and drain straps, so that
a strap end does not face the bus across the Metal1 space.

The 200-finger device
~~~~~~~~~~~~~~~~~~~~~

lomprim_nmos200 has 200 two-ended fingers in 5 rows of 40, close to the LNA's MN of 170
fingers in 5 rows of 34. ``make gate-analysis`` measures Rg = 0.822 ohm on it, of which the
added poly is 0.040 ohm and the extracted contacts and wiring 0.782 ohm, and Cgd =
106.8 fF. With the gate net's capacitance in place the gate network adds 0.847 ohm to
Re(Zin). In the shunt-feedback stage a noise voltage in series with the gate reaches the
output much as one in series with the source does. Against the 50 ohm source of each side
this Rg therefore adds about 1.6% to the source's noise and raises the noise figure by
less than 0.1 dB, by hand. It barely touches the input match, because it sits in series
with a gate capacitance whose reactance at 1 GHz is several hundred ohm.

"W-Band CMOS Amplifiers Achieving +10 dBm Saturated Output Power and 7.5 dB NF", section
III.A, keeps the fingers near 1 um and contacts every gate on both sides, because the gate
resistance limits fmax and enters the noise figure. Our fingers follow it. At 1 GHz and
with 200 fingers in parallel the poly part is small, and the 16-finger pair suggests that
contacting one end only would make Rg up to about twice as large. The extracted contacts
and wiring make 95% of Rg in this device, almost all of it gate wiring. A wider gate bus
or spine therefore lowers Rg more than any change in the finger, and the LNA's routes
double each gate spine on Metal1 and Metal2 (:doc:`lna`, Layout).

Tests and fault
~~~~~~~~~~~~~~~

.. list-table:: Tests of the gate analysis, in ``tests/test_gate_analysis.py``
   :header-rows: 1
   :widths: 30 30 40

   * - Test
     - Input
     - What must happen
   * - ``test_both_variants_within_tolerance``
     - copies of both extracted 16-finger netlists in ``tests/fixtures/``
     - both pass
   * - ``test_swapped_variants_are_caught``
     - the same netlists given as the other variant
     - each misses
   * - ``test_rg_near_the_tolerance``
     - the one-ended netlist with a resistor in series with G, or with its gate resistors
       scaled
     - Rg misses at ratios 1.260 and 0.740 and passes at 1.240 and 0.760
   * - ``test_cgd_near_the_tolerance``
     - capacitors to nodes that the hand sum or the AC run does not see
     - Cgd misses and passes at the same ratios
   * - ``test_tolerance_on_both_sides`` and five more
     - made-up results, with the miss in either variant
     - the tolerance, the flatness and the overall verdict name the miss, and a hand value
       of zero or not a number cannot pass
   * - ``test_unusable_netlist_fails`` and five more
     - a garbled, truncated, empty or missing netlist, one with no finger on G, a missing
       kit, and a missing, garbled or other drawing's parameter file
     - exit code 2

.. table:: Fault of the gate analysis

   =================  ==================================================  ======================================
   Fault              Damage                                              Line of ``make gate-analysis``
   =================  ==================================================  ======================================
   gate_ends_swapped  lomprim_nmos16 drawn with gate contacts at one end  ``within 25% of the hand values: MISS``
                      only
   =================  ==================================================  ======================================

``signoff run signoff/lna.toml --only faults`` applies ``tests/faults/gate_ends_swapped.patch``
to a copy of the project, and ``make gate-analysis`` fails there with the line above.

Slotted capacitor analysis
--------------------------

``analyses/slotcap_analysis.py`` measures C, series R and Q of the extracted
``lomprim_slotcap`` and ``lomprim_cmim_ref`` and compares them with hand estimates. It
reads ``build/gds/lomprim_slotcap.gds`` for the slotted capacitor's series resistance, and
the geometry of both reference instances from a file that ``analyses/slotcap_params.tcl``
writes. That file merges the parameters of ``layout/reference.tcl`` with each generator's
defaults and drawing constants, so every estimate follows the drawn cell.

Measurement
~~~~~~~~~~~

Each netlist runs with ``cornerCAP.lib`` at cap_typ in its own folder under
``build/sim/slotcap_analysis/``. PLUS is driven with 1 V of AC. MINUS is held at ground by
a 0 V source, and so is the substrate node, which the extracted netlist ties to ground
itself. The floating Metal1 strips stay floating with their extracted capacitances. We
take Y as the current in MINUS over the voltage on PLUS, which is the series branch between
the two ports and leaves out what PLUS and MINUS carry to the substrate. Then
C = Im(Y)/(2 pi f), Z = 1/Y, the series R is Re(Z), and Q = -Im(Z)/Re(Z). The run also
prints the capacitance seen at PLUS with everything else at ground.

Estimates
~~~~~~~~~

The process figures are the target values of the SG13G2 Process Specification, Rev. 1.2
(2023_12_20).

.. list-table:: Process values of the slotted capacitor analysis
   :header-rows: 1
   :widths: 34 20 46

   * - Value
     - Figure
     - Source
   * - relative permittivity
     - 4.1
     - the remark under Fig. 1.1.2 in section 1.1, and ER of ox3 and ox4 in the kit's
       ``libs.tech/parasitics/itf/sg13g2_typ.itf``
   * - dielectric, TILD3 and TILD4
     - d = 0.54 um
     - section 2.16
   * - metal, TMET3 to TMET5
     - t = 0.49 um
     - section 2.16
   * - sheet, RSMET3 to RSMET5
     - 88 mohm per square
     - section 2.13
   * - via, RVIA3 and RVIA4
     - 9 ohm per via
     - section 2.14
   * - MIM area, CMIMA
     - 1.5 fF/um2
     - section 2.12, kept in ``layout/sizes.txt``
   * - MIM perimeter, CMIMP
     - 40 aF/um
     - section 2.12, kept in ``layout/sizes.txt``
   * - plate overlap, CAMET3/4 and CAMET4/5
     - 68 aF/um2
     - section 2.17, against 67.2 aF/um2 per gap from the permittivity and thickness

The capacitance estimate of the slotted capacitor counts, per gap, the overlap, both long
edges of every slot, the two aligned outer edges along the signal (2 l), and the two edges
where one plate runs on into its tab (2 w). The fringe follows a circular-arc model of the
field lines. At an edge where both plates end together, the arcs run between the two
facing corners and reach out at most half a slot (inside a slot) or one plate thickness
(at the plate's outer edge). This gives (eps/pi) ln(r/(d/2)) per unit length of edge, with
r = min(s/2, d/2 + t) inside a slot and r = d/2 + t outside. Where one plate runs on past
the other's edge, quarter arcs from that edge's side to the running plate give
(2 eps/pi) ln((d + t)/d). The Metal4 island of PLUS also faces the MINUS plate across its
0.6 um gap, which adds a side wall of eps t/s over the plate width.

The series resistance estimate takes the displacement current as uniform along the
plates. A plate fed from one end then gives a third of its end-to-end resistance, which is
88 mohm per square over the two solid 1 um frames and the 31.5 um of strips between them.
MINUS is the Metal4 plate alone, fed from the right. PLUS feeds the Metal3 plate directly
and the Metal5 plate through the island, with one column of Via3 and one of Via4. We count
80 vias in each column from Magic's cut rule for the drawn via box, as in the GDS. The two
gaps have the same capacitance, so they and not the resistances split the current between
the PLUS plates. Each branch carries half of it, and the two branches add as a quarter of
their sum.

The MIM reference's capacitance is the 8.11 um square at CMIMA and CMIMP. Its series
resistance has no estimate from the specification. Its reference is what the netlist
itself holds, the 55 mohm resistor R1 inside the kit's cap_cmim subcircuit and the
23.8 mohm and 71.3 mohm that Magic extracts on the TopMetal1 lead and the Metal5 plate.
That row checks the measurement on a real netlist with a resistance in it.

.. table:: Estimates for the reference instances, from ``make slotcap-analysis``

   =========================================================================  ==========
   Part                                                                       Value
   =========================================================================  ==========
   slotted capacitor, overlap of two gaps                                     80.873 fF
   fringe along the slots                                                     14.354 fF
   fringe at the aligned outer edges                                          1.602 fF
   fringe where one plate runs on                                             1.970 fF
   Metal4 island side wall                                                    0.978 fF
   slotted capacitor, C estimate                                              99.778 fF
   Metal4 plate (MINUS), a third of 0.1684 ohm                                0.0561 ohm
   Metal3 and Metal5 plates (PLUS), a quarter of a third each                 0.0281 ohm
   Via3 and Via4 columns of 80 vias, a quarter                                0.0563 ohm
   Metal3, Metal4 and Metal5 tabs between the vias and the plates, a quarter  0.0017 ohm
   slotted capacitor, series R estimate                                       0.1421 ohm
   MIM reference, C estimate                                                  99.956 fF
   MIM reference, R1 and Magic's two wiring resistors                         0.1501 ohm
   =========================================================================  ==========

Series resistance from the drawn plates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic writes no resistor for the slotted capacitor, so its extracted netlist has a series
R of almost nothing. We therefore put the plate and via resistance in from the drawing and
the specification, and keep the capacitance that Magic extracts. The plate mesh does this
from the GDS, and its figure is the cell's series R. A ladder from the generator's
parameters, the row with plate resistance, does it a second way without the GDS.

The plate mesh, ``lomprim/plate_mesh.py``, reads the GDS with KLayout and cuts the plates
into one rectangular grid. Grid lines run along every edge of the plates and of the pin
shapes, and further lines split each interval so that no cell is longer than 0.5 um. Every
cell whose middle lies on a plate's metal is a node. Two neighbouring cells on the same
metal are joined by two half cells of sheet resistance in series, at 88 mohm per square.
Each Via3 and Via4 cut is a 9 ohm resistor between the cells that its middle lies in on
the metals below and above it, and cuts that share a pair of cells are in parallel. The
cells under a port's pin shape, the one that holds the port's label, are one node, the port
itself, so the pin counts no resistance. Every other cell must reach PLUS or MINUS through
the mesh.

.. table:: Ports and plates of the mesh of lomprim_slotcap

   =====  ==========================================  ==========================================
   Port   Pin                                         Metal it reaches
   =====  ==========================================  ==========================================
   PLUS   Metal3, on the tab between the island and   Metal3 plate, through Via3 the Metal4
          the plates                                  island, through Via4 the Metal5 plate
   MINUS  Metal4, on the tab right of the plates      Metal4 plate
   =====  ==========================================  ==========================================

With ``plates`` at 2 the mesh holds Metal3 and Metal4 and no vias. The capacitors that
Magic writes straight between PLUS and MINUS are spread over every pair of cells where a
PLUS cell and a MINUS cell lie over each other on neighbouring metals, in proportion to
the pair's area. For the reference instance these are 4812 pairs over 1203 um2, the
overlap of both gaps. Magic's other capacitors, to the substrate and the strips, stay on
the port nodes as extracted. The mesh then runs with the same deck as the other netlists.

The mesh has limits that we accept for these plates. A cell lies on metal or not by its
middle, so a Manhattan drawing is meshed exactly, but a slanted edge would become a
staircase. The mesh holds sheet resistance and via cuts only. It has no resistance across
the metal's thickness, no current crowding inside a cut, and no skin effect, which the
0.49 um plates do not need at 5 GHz (see below). All of the capacitance between the ports,
its fringe included, sits on the facing area. The fringe along the slots lies on the
strips' edges, and the spread puts it on the same strips, each two cells wide. The
capacitance from a port to the strips carries no plate current, so the part of the series
branch that runs through the strips lowers Re(Z) a little. With the grid step at 0.25 um
and 0.125 um, in runs of the module outside the analysis, the series R moves from
0.13697 ohm to 0.13682 ohm and 0.13668 ohm.

The mesh cannot run, and the analysis ends with exit code 2, when the GDS or its cell is
missing or unreadable, a plate's metal is empty, a port has no pin shape under its label or
its pin covers no metal, a via lands off metal, a cell reaches neither port, PLUS and MINUS
are one conductor, the netlist holds no capacitor between the ports, or a resistor already
sits on a port.

The ladder takes the capacitors straight between PLUS and MINUS, splits them equally
between the two gaps and spreads them over 40 segments along each plate in proportion to
the metal width of each segment. Each plate becomes a ladder of 40 resistors from its sheet
resistance. PLUS feeds the Metal3 ladder at its left end and the Metal5 ladder through the
via columns and tabs, and MINUS leaves the Metal4 ladder at its right end. Magic's other
capacitors stay on the port nodes, as in the mesh.

Each comparison passes when the measured figure is within 25% of the estimate at both
1 GHz and 5 GHz. The analysis prints every point with its ratio and judges each row by its
worst point. It prints the series R of the slotted capacitor as Magic extracts it for
information only, since the extracted netlist holds no resistor for it.

Results
~~~~~~~

.. table:: Comparisons from ``make slotcap-analysis``, the same at 1 and 5 GHz

   =========================================  =============  ==========  =======  ==========
   Row                                        Measured       Estimate    Ratio    Verdict
   =========================================  =============  ==========  =======  ==========
   slotted capacitor C                        87.657 fF      99.778 fF   0.879    pass
   slotted capacitor R as extracted           -3.09e-05 ohm  0.1421 ohm  -0.0002  not judged
   slotted capacitor R of the plate mesh      0.1370 ohm     0.1421 ohm  0.964    pass
   slotted capacitor R with plate resistance  0.1359 ohm     0.1421 ohm  0.956    pass
   MIM reference C                            100.643 fF     99.956 fF   1.007    pass
   MIM reference R                            0.1509 ohm     0.1501 ohm  1.005    pass
   =========================================  =============  ==========  =======  ==========

The slotted capacitor's C is 12% under the estimate, and the slots account for it. Magic
counts a plate edge's fringe only onto the other layer's area beyond that edge, and
aligned slots leave no such area, so the fringe along the slots is missing from its
netlist. Its overlap term, 67.225 aF/um2 for Metal3 to Metal4 in
``ihp-sg13g2-extract.tech``, agrees with ours. Without the slot fringe the estimate would
be 85.424 fF. Magic's capacitance straight between the plates is 86.652 fF, 1.4% above
that, and the 1.0 fF that PLUS and MINUS couple through the floating strips brings the
measured value to 2.6% above it.

The plate mesh comes out 3.6% under the closed form. Run outside the analysis with only
Magic's capacitor straight between the ports, it reads 0.1402 ohm (ratio 0.986), so the
path through the strips makes about 2.3 points of the difference. In two more such runs,
the mesh reads 0.0819 ohm with the vias at no resistance, against 0.0859 ohm for the
plates and tabs in the estimate, and 0.0549 ohm with the metal at no resistance, against
0.0563 ohm for the via columns. The ladder comes out 4.4% under the closed form. By hand,
about 2% of that is the strip path and about 1.4% is the solid frame at each fed end. The
mesh and the ladder agree within 0.8%. The via columns are 40% of the estimate, so a
second column of Via3 and Via4 would take about 0.03 ohm off. The plates are 0.49 um
thick, and the skin depth that RSMET and TMET give for aluminium at 5 GHz is about 1.5 um
by hand, so the sheet resistance holds at both frequencies.

.. table:: lomprim_slotcap against lomprim_cmim_ref, from ``make slotcap-analysis``

   ============================================  ======================  =======================
   Figure                                        lomprim_slotcap         lomprim_cmim_ref
   ============================================  ======================  =======================
   C between PLUS and MINUS                      87.657 fF               100.643 fF
   C at PLUS, MINUS and the substrate at ground  118.104 fF              101.877 fF
   C per plate area (w l)                        0.0793 fF/um2 over      1.530 fF/um2 over 65.77
                                                 1105.5 um2              um2
   series R                                      0.1370 ohm of the       0.1509 ohm
                                                 plate mesh
   Q at 1 GHz                                    13260 of the plate      10480
                                                 mesh
   Q at 5 GHz                                    2651 of the plate mesh  2097
   ============================================  ======================  =======================

With the resistance of its plate mesh the slotted capacitor has 9% less series resistance
and 26% more Q than the MIM reference. Divided by the cell areas in :doc:`primitives`, it
takes 14 times the MIM reference's cell area per fF. Its PLUS also carries 30 fF to the
substrate and the strips, against 1.2 fF for the MIM. Neither Q counts loss in the
substrate, because Magic's netlist ties the substrate node to ground without resistance.

Tests
~~~~~

.. list-table:: Tests of the slotted capacitor analysis, in ``tests/test_slotcap_analysis.py``
   :header-rows: 1
   :widths: 30 30 40

   * - Test
     - Input
     - What must happen
   * - ``test_ideal_rc_against_hand_values``
     - 2 ohm in series with 100 fF
     - 100 fF, 2 ohm and Q = 795.77 at 1 GHz, each within 0.1%
   * - ``test_capacitance_estimate_by_hand``, ``test_resistance_estimate_by_hand``
     - the estimates of the reference geometry
     - equal to hand formulas, 80 vias per column included
   * - ``test_tolerance_edges``, ``test_netlists_at_the_tolerance``
     - a 10 um cap_cmim (151.6 fF by the kit) beside or in series with an ideal capacitor
     - C at 1.2501 and 0.7499 times the estimate misses, and at 1.2499 and 0.7501 passes
   * - ``test_worst_frequency_decides``, ``test_worst_point_in_both_orders``
     - a cap_cmim behind 1.5 nH, and one beside 48.5 fF behind 984 ohm
     - the first rises to 1.289 times the estimate at 5 GHz, the second falls from 1.293
       times at 1 GHz, and each misses at that worst point
   * - ``test_extracted_r_for_information``, ``test_information_row_is_not_judged``
     - a capacitor-only netlist with the reference instance drawn in Magic
     - exit code 0, the extracted R row printed for information and both resistance rows
       passing
   * - ``test_unusable_input_fails`` and three more
     - a missing or garbled netlist, one without MINUS, without a capacitor between the
       plates or without a cap_cmim, a device that ngspice does not know, a missing or
       garbled geometry file or GDS, no GDS given, a missing kit
     - exit code 2

``tests/test_slotcap_mesh.py`` holds the plate mesh to plates that the tests draw with
KLayout, with R_sheet = 88 mohm per square and answers by hand.

.. list-table:: Tests of the plate mesh, in ``tests/test_slotcap_mesh.py``
   :header-rows: 1
   :widths: 30 30 40

   * - Test
     - Input
     - What must happen
   * - ``test_plate_over_ground_is_a_third``
     - a 20 um by 10 um Metal3 plate fed along its left edge, over a Metal4 ground plane
       wholly under the MINUS pin, 1 pF between the ports
     - Re(Z) at 1 GHz within 1% of R_sheet L/(3 W) = 58.67 mohm, far below the RC corner
       near 900 GHz. It reads 58.685 mohm.
   * - ``test_plate_shorted_at_the_far_edge``
     - the same plate with MINUS on its right edge and no capacitance
     - R_sheet L/W = 0.176 ohm within 0.01%. It reads 0.17600 ohm.
   * - ``test_cut_raises_r``
     - either plate with a cut 1 um wide across 80% of its width, half way along
     - more than 1.1 times the R without the cut. They read 102.9 mohm and 0.3545 ohm.
   * - ``test_vias_in_parallel``
     - four Via3 cuts between plates under PLUS and MINUS, two of them in one grid cell
     - 9 ohm/4 within 0.01%
   * - ``test_mesh_row_at_the_tolerance``
     - the mesh row against estimates at 1/1.2501, 1/1.2499, 1/0.7499 and 1/0.7501 of the
       ground-plane plate's R
     - a miss at 1.2501 and 0.7499, a pass at 1.2499 and 0.7501
   * - ``test_drawn_slotcap_against_the_estimate``
     - the reference instance drawn by Magic, with the capacitor-only netlist
     - 80 cuts in each via column, 2 x 601.5 um2 of facing area, R within 25% of the
       estimate
   * - ``test_drawn_slotcap_via_part``
     - the same with RVIA doubled
     - R higher by the estimate's via part, 2 x 9 ohm/80/4, within 5%
   * - ``test_two_plates_against_the_estimate``
     - the two-plate variant drawn by Magic
     - R within 25% of its estimate
   * - ``test_damaged_slotcap_fails`` and five more
     - the reference instance without its Via4 cuts, without Metal5, without the MINUS label
       or without the PLUS pin shape, a Via3 cut in a slot, a missing or garbled GDS, a GDS
       without the cell or a plate layer, a netlist that lacks the cell, cannot be read,
       holds a value that is no number or a line cut short, has no capacitor between the
       ports or a resistor on a port, and a capacitor between ports that the mesh finds on
       one conductor
     - an error that names the fault

Noise breakdown
---------------

``analyses/noise_breakdown.py`` splits the output noise of the extracted LNA at 1 GHz into
the parts of its device groups. It runs at slow_hot and slow_hot_fast_passives, the two
corners of the highest noise figure. ``make noise-breakdown`` runs
``signoff extract signoff/lna.toml lna``, then the bench noise_parts of
``signoff/study.toml`` with ``signoff sim`` at both corners on
``build/extracted/lna.spice``, and then the analysis, which writes
``doc/reports/noise_breakdown.txt``. Unlike the other analyses it writes no deck of its
own. It reads the runs that signoff leaves in ``build/sim/noise_breakdown/``, one ngspice
thread each. It compares no figure with a hand value, and checks its sums against
ngspice's own totals instead.

Measurement
~~~~~~~~~~~

The bench ``xschem/tb_noise_parts.sch`` is ``xschem/tb_noise.sch`` with two changes to its
control code. Its noise analysis ``noise v(outp,outn) vin lin 1 1e9 1e9 1`` asks for a
summary at every point, which makes ngspice keep the output noise of each generator as a
vector, and after printing ``nf_db`` it writes every vector to the ASCII raw file
``noise_parts.raw``. Each run folder also holds ``run.log`` and ``cells.spice``, the
netlist that signoff simulated, with the ties that signoff adds on floating nets.

Each noisy device has a total, for example ``onoise_n.xdut.x141.nr1`` or
``onoise_r.xdut.rw12``, and components with the same name followed by ``_`` and the
generator, such as ``_thermal``, ``_flicker`` or ``_idid``. A name that begins with another
variable's name and ``_`` is a component. Every other ``onoise_`` name except
``onoise_spectrum`` is a device total. The first element after ``xdut.`` names the instance
in ``.subckt lna`` of ``cells.spice``, and that instance's line sets the group. A net is
named by the part of the node before ``__``, so ``dp__a_n4605_1460t2`` lies on dp.

.. table:: Device groups

   ====================  =======================================================================
   Group                 Elements of ``.subckt lna``
   ====================  =======================================================================
   MN                    every ``sg13_lv_nmos``, the dummies included
   MP                    every ``sg13_lv_pmos`` without a terminal on IBIAS or mrmid, the
                         dummies included
   mirror                every ``sg13_lv_pmos`` with a terminal on IBIAS or mrmid
   RF                    ``rppd`` between an input net (INP, INN) and a drain net (dp, dn)
   RS                    ``rppd`` with a terminal on OUTP or OUTN
   RB                    ``rhigh``
   CC                    ``cap_cmim`` with a terminal on pgate1 or pgate2, noisy through the
                         series resistor of the kit's model
   CN                    ``cap_cmim`` between an input net and a drain net
   wiring resistance     the extracted ``Rw`` resistors
   signoff's float ties  the ``Rfloat`` resistors of 1e15 ohm that signoff ties floating nets
                         with
   ====================  =======================================================================

The bench's source resistors are noiseless (``noisy=0``), so the source has no vector of its
own. Its output noise density squared is 4 k T0 R (onoise/inoise)^2 with T0 = 290 K and
R = 100 ohm, since ``inoise_spectrum`` is the output noise over the gain from Vin. The total
is onoise_spectrum squared plus the source's part. A group's share is the sum of its
devices' squares over that total, and the source's share is 1/F.

Limits
~~~~~~

The squares of all device totals must sum to ``onoise_spectrum`` squared within 1%, and the
breakdown's own noise figure, 10 log10(total/source), must lie within 0.01 dB of the
``nf_db`` that the bench prints in ``run.log``. A miss of either ends in exit code 1. The
analysis cannot run, and ends in exit code 2, on a missing or garbled raw file, run log or
netlist, on an ngspice error in the log, on a device total that is listed twice or has no
components, on a noisy element of the netlist without a contribution, on a contribution
outside xdut or of no element, on an element that fits no group, and when ``cells.spice``
holds another ``.subckt lna`` than the netlist given.

Results
~~~~~~~

.. literalinclude:: reports/noise_breakdown.txt
   :caption: ``doc/reports/noise_breakdown.txt``, from ``make noise-breakdown``

At both corners the source makes about two fifths of the output noise. Of the LNA's own
noise, the PMOS transconductors MP and the input devices MN make the largest parts,
followed by the feedback resistors RF. The extracted wiring resistors together add about a
third of RF's share, and RS about half of that again. The mirror, CC, CN and signoff's
float ties add less than 0.01% each, so they cost no noise figure that the report
resolves. From slow_hot to slow_hot_fast_passives, RF's share rises with the bcs sheet
resistance while those of MN and MP fall. :doc:`lna` uses these shares to choose RF.

Tests
~~~~~

.. list-table:: Tests of the noise breakdown, in ``tests/test_noise_breakdown.py``
   :header-rows: 1
   :widths: 30 30 40

   * - Test
     - Input
     - What must happen
   * - ``test_case_shares_by_hand``
     - a hand-written run in ``tests/cases/``, a small ``.subckt lna`` with one or two
       devices of each group, its raw file and its log
     - shares equal to the hand values, 40% for the source and the groups' squares over
       6.25/0.6 for the rest
   * - ``test_sum_just_past_the_limit_misses``, ``test_sum_just_inside_the_limit_passes``
     - a device total raised or lowered so that the squares sum to 1.0101, 0.9899, 1.0099 or
       0.9901 times onoise squared
     - a miss at 1.0101 and 0.9899, a pass at 1.0099 and 0.9901
   * - ``test_noise_figure_against_the_bench``
     - a bench nf_db 0.0101 dB or 0.0099 dB above or below the breakdown's
     - a miss at 0.0101 dB and a pass at 0.0099 dB
   * - ``test_miss_at_either_corner_is_named``
     - two corners with a miss at either
     - the verdict names the corner
   * - ``test_missing_or_unparsed_contribution_fails`` and seven more
     - a device total left out, a total without components, a value that is no number or not
       finite, a total listed twice, a contribution outside xdut or of no element, no
       ``onoise_spectrum``, a zero ``inoise_spectrum``, a point at another frequency, a
       missing or garbled raw file, log or netlist, and a netlist other than ``cells.spice``
     - exit code 2
   * - ``test_device_that_fits_no_group_fails``, ``test_resistor_of_no_known_name_fails``
     - an ``rppd`` from an input to VSS, a ``cap_cmim`` from OUTP to VSS, an
       ``sg13_hv_nmos``, an ``rsil`` and a resistor named neither ``Rw`` nor ``Rfloat``
     - exit code 2
   * - ``test_hand_network``
     - ``tests/cases/noise_breakdown_hand.spice``, dividers of 200 and 100 ohm and of 300
       and 400 ohm behind a noiseless 100 ohm differential source at 27 C, run in ngspice
     - each resistor's part within 1% of 4 k T R times the square of its divider's transfer,
       and the source's share and the noise figure within 1% and 0.01 dB of the hand values
   * - ``test_noise_figure_against_the_bench_at_one_point``
     - the bench's own deck ``build/benches/tb_noise_parts.spice`` on the same network
     - the breakdown's noise figure within 0.01 dB of the deck's ``nf_db``. With the
       source's part doubled or halved, onoise and inoise swapped in it, or the output noise
       doubled, it moves by more than 0.01 dB.
