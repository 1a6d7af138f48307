Own layout checks
=================

signoff judges drc, lvs and extraction. Where a fault in a primitive would pass those, the
project has a check of its own. Each check is a Python module in ``checks/``, run from the
repository root as ``python3 -m checks.NAME`` through its make target, and CI runs every
target. The checks that read a GDS run in KLayout's Python and join the kit's conducting
layers and vias into nets with ``lomprim/layout_nets.py``. The branch match and the wiring
budget read signoff's extracted netlists with ``lomprim/spice_netlist.py``. Each check
prints one line for each finding and a last verdict line. It exits with 0 on a pass, with
1 on a finding and with 2 when it cannot judge its input, so an input it could not read
never passes.

.. table:: Checks and their make targets

   =================  =================  =======================================================
   Module             Make target        Cells
   =================  =================  =======================================================
   ``shield_check``   ``shield-check``   lomprim_shield and lomprim_shield_vss, with their
                                         parameter files
   ``slotcap_nets``   ``slotcap-check``  lomprim_slotcap
   ``ring_check``     ``ring-check``     the five MOS reference instances and lomprim_diffpair
   ``gate_contacts``  ``gate-contacts``  the same six, with their parameter files
   ``pair_pattern``   ``pair-pattern``   lomprim_diffpair, with its parameter file
   ``branch_match``   ``branch-match``   lomprim_neutcap, extracted
   ``wiring_budget``  ``wiring-budget``  the LNA and its device cells, extracted
   ``antenna``        ``antenna-check``  every reference instance and the LNA
   ``wide_space``     ``wide-space``     every reference instance and the LNA
   =================  =================  =======================================================

The parameter files are ``build/gds/CELL.params.json``, which ``checks/reference_params.tcl``
writes from the reference instance's entry in ``layout/reference.tcl`` with the parameters
that the generator resolves. It and the analyses' two parameter exporters share one
skeleton, ``lomprim::export`` in ``layout/lomprim_lib.tcl``. Each fault of the tables below is a ``[[fault]]`` of
``signoff/lna.toml``. ``signoff run signoff/lna.toml --only faults`` applies its patch from
``tests/faults/`` to a copy of the project, and the check must fail there with the line
given.

Shield check
------------

LVS cannot see a fault in a shield. A floating strip that touches a signal only makes that
signal's net larger, and a tied strip that is cut off becomes one more floating net.
``checks/shield_check.py`` therefore works out from the parameters alone, without the
generator's code, where each strip must be. It joins Activ, GatPoly, Cont, every metal and
every via into nets and names each net by the labels on it.

It reports a strip that is missing or cut. In a floating shield it also reports a strip
that is merged with another strip, touched by other Metal1, or reached by a contact or via,
and names the net's labels. In a tied shield it reports a strip whose metal is not all on
the net labelled VSS, a cell with no VSS label, and a VSS net that carries another label.
A missing or unreadable GDS or parameter file, a GDS without the named cell or a parameter
out of its type or range ends in an ``ERROR`` line and exit code 2. ``make shield-check``
prints the following on the two reference instances.

.. code-block:: text

   shield_check: PASS lomprim_shield, 10 strips floating
   shield_check: PASS lomprim_shield_vss, 20 strips tied to VSS

Both damaged layouts of the faults still pass drc, and lvs in a configuration of kind
``cells``, so only the shield check finds them.

.. list-table:: Shield faults
   :header-rows: 1
   :widths: 24 36 40

   * - Fault
     - Damage
     - Line of ``make shield-check``
   * - shield_missing_strip
     - the fourth of the ten strips of lomprim_shield erased after drawing
     - ``strip 4 of 10 at (0, 1.8; 12, 2.1) um is missing``
   * - shield_strip_shorted
     - the fifth strip joined to SIG by a Via1, Metal2 and Via2 stack where the route
       crosses it
     - ``strip 5 of 10 at (0, 2.4; 12, 2.7) um is connected where it must float``, followed
       by the layers its net reaches and the label SIG

.. list-table:: Tests of the shield check, in ``tests/test_shield_check.py``
   :header-rows: 1
   :widths: 32 34 34

   * - Test
     - Input
     - What must happen
   * - ``test_clean_shield_passes``, ``test_route_over_floating_shield_passes``,
       ``test_reference_instances_pass``
     - a floating and a tied shield built with Magic from
       ``tests/cases/generator_cell.tcl``, a route over the floating one, and both reference
       instances
     - pass
   * - ``test_missing_strip`` and seven more
     - copies damaged with ``klayout.db``, with a missing strip, a strip shorted to the
       route SIG, two merged strips, a strip touched by Metal1 or contacted to poly, a tied
       strip cut off from the rail, a tied shield without its VSS label, and VSS joined to
       SIG
     - a finding that names the strip or the label
   * - ``test_missing_gds`` and four more
     - a missing, empty or garbled GDS, a GDS without the cell, and a missing or garbled
       parameter file
     - an ``ERROR`` line and exit code 2

Slotted capacitor net check
---------------------------

The slotted capacitor holds no device, so in a configuration of kind ``cells`` its lvs
matches no device and two ports. A short between PLUS and MINUS fails there, but a Metal5
plate cut off from PLUS passes, because a floating plate is only a net with no device.
``checks/slotcap_nets.py`` stands in for lvs. It reads the GDS and fails unless PLUS and
MINUS are two separate labelled nets, every piece of Metal3 to Metal5 belongs to one of
them, MINUS holds only Metal4, and every Metal1 net is a floating strip. A missing or
unreadable GDS, or a wrong number of arguments, ends in an ``ERROR`` line with exit code 2.
``make slotcap-check`` prints the following.

.. code-block:: text

   slotcap_nets: PASS lomprim_slotcap: PLUS on metal3 metal4 metal5, MINUS on metal4, 63 floating strips

Both damaged layouts of the faults pass drc. In a configuration of kind ``cells`` lvs fails
the short and passes the cut-off plate.

.. list-table:: Slotted capacitor faults
   :header-rows: 1
   :widths: 24 36 40

   * - Fault
     - Damage
     - Line of ``make slotcap-check``
   * - slotcap_open_plate
     - the Via4 column dropped, so the Metal5 plate floats
     - ``metal5 at (-1.5, 0) um belongs to neither PLUS nor MINUS``
   * - slotcap_plates_shorted
     - one Via3 between the Metal3 and Metal4 plates
     - ``PLUS and MINUS are one net``

.. list-table:: Tests of the net check, in ``tests/test_slotcap.py``
   :header-rows: 1
   :widths: 32 34 34

   * - Test
     - Input
     - What must happen
   * - ``test_reference_nets``, ``test_two_plates_nets``
     - the reference instance and the two-plate variant
     - pass
   * - ``test_short_fails``, ``test_open_plate_fails``, ``test_tied_strip_fails``,
       ``test_missing_label_fails``
     - copies damaged with ``klayout.db``, with a short between the plates, a cut-off Metal5
       plate, a strip tied to PLUS, and a missing MINUS label
     - the finding that names the damage
   * - ``test_missing_gds_fails``, ``test_garbled_gds_fails``
     - a missing and a garbled GDS
     - exit code 2

Guard ring closure
------------------

Every MOS and pair reference instance sits in a guard ring of tap diffusion, a contact
stripe and Metal1. A ring with one side missing still ties the body to its rail through the
other three sides, so drc and lvs pass it. ``checks/ring_check.py`` checks that each part
of the ring forms a closed loop and that every gate (GatPoly over Activ) of the cell lies
inside that loop. Neighbouring contacts count as one stripe when they are no more than
0.5 um apart, so a single missing contact opens the stripe as well.

.. list-table:: What ``make ring-check`` judges
   :header-rows: 1

   * - Part
     - Taken from
     - Required
   * - Tap
     - Activ with pSD outside NWell (p ring), or Activ in NWell without pSD (n ring)
     - a closed loop with every gate in its opening
   * - Contact stripe
     - Cont on the tap
     - a closed loop with every gate in its opening
   * - Metal1
     - Metal1 touching the tap
     - a closed loop with every gate in its opening
   * - Input
     - one GDS with one top cell
     - a tap and at least one gate, or exit 2

Nested rings are judged together, so an open inner ring inside a closed outer one would
pass. None of the cells that the check runs on has nested rings.

.. list-table:: Guard ring fault
   :header-rows: 1
   :widths: 24 36 40

   * - Fault
     - Damage
     - Line of ``make ring-check``
   * - guard_ring_open_side
     - the right side of every ring left out, in tap, contact stripe and Metal1
     - ``ring_check: lomprim_nmos16 MISS: p ring not closed in tap, contact stripe and
       metal1``

.. list-table:: Tests of the ring check, in ``tests/test_ring_check.py``
   :header-rows: 1
   :widths: 32 34 34

   * - Test
     - Input
     - What must happen
   * - ``test_reference_rings_pass``
     - the six cells as Magic builds them
     - pass on each, with its gates counted
   * - ``test_side_removed``, ``test_well_ring_side_removed``
     - one side of the tap, the contact stripe, Metal1 or all three removed, on a p ring and
       on an n ring
     - a miss that names each open part
   * - ``test_contact_gap_limit``
     - a contact of the stripe removed, so that its neighbours lie 0.50 um or 0.505 um apart
     - a pass at 0.50 um and a miss of the contact stripe at 0.505 um
   * - ``test_gate_outside_ring``
     - a gate drawn outside the ring
     - a miss
   * - ``test_missing_gds`` and four more
     - a missing, empty or garbled GDS, a cell without a ring or without a gate, and a wrong
       command line
     - exit code 2

Gate contacts
-------------

A finger that has lost one of its two gate contacts passes drc and lvs, and moves the gate
analysis by only 1.4% when one contact of 32 is missing. ``checks/gate_contacts.py``
counts the poly contacts of every finger against the cell's parameter file. Each piece of
GatPoly over Activ is one finger. A finger whose poly reaches the gate label is a gate
finger, and one whose poly reaches S is a dummy, since the generator ties dummies to the
source bus. The check prints a line for each cell with its fingers, dummies and contacted
ends, and a line for each finger that misses, with its index and x position.

.. list-table:: What ``make gate-contacts`` judges
   :header-rows: 1

   * - Item
     - Expected
   * - Gate fingers on each gate net
     - ``fingers``, on G, or on GA and on GB each for the pair
   * - Dummies tied to S
     - 2 x ``dummies`` x ``rows``
   * - Poly contacts of a two-ended finger
     - at least one above and one below its channel
   * - Poly contacts of a one-ended finger
     - at the top in the first row and at the bottom in each mirrored row, none at the other
       end
   * - Poly across Activ that reaches neither a gate nor S
     - none

The check asks for at least one contact at each end. The generator draws one, so a second
contact lost at the same end would not be seen.

.. list-table:: Gate contact fault
   :header-rows: 1
   :widths: 24 36 40

   * - Fault
     - Damage
     - Line of ``make gate-contacts``
   * - gate_contact_missing
     - the top contact of the sixth finger of lomprim_nmos16 erased, 31 of 32 left
     - ``gate_contacts: lomprim_nmos16 G finger 6 of 16 at x = 3.465 um in row 1 has no poly
       contact at its top end``

.. list-table:: Tests of the gate contact check, in ``tests/test_gate_contacts.py``
   :header-rows: 1
   :widths: 32 34 34

   * - Test
     - Input
     - What must happen
   * - ``test_clean_device_passes``
     - a 4-finger device with gates at both ends and one with gates at one end, built by
       Magic
     - pass, with the fingers, dummies and contacted ends counted
   * - ``test_missing_contact``, ``test_finger_without_contacts``,
       ``test_contact_on_joined_poly_counts_for_the_nearest_finger``
     - one or both contacts of a finger removed, and a contact on poly joined to the next
       finger
     - the finger and its open end named
   * - ``test_layout_against_other_parameters``
     - the same layouts against parameters with other fingers, dummies or gate ends
     - the count or the end that differs named
   * - ``test_missing_gds`` and five more
     - a missing or garbled GDS, a cell without a finger, a missing or garbled parameter
       file, and a wrong command line
     - exit code 2

Differential pair finger order
------------------------------

lomprim_diffpair is drawn in units of two fingers around one drain, and its pattern names
the device of each unit in turn. A pair drawn ABAB where its parameters say ABBA holds the
same devices and nets, so drc and lvs pass it. ``checks/pair_pattern.py`` takes each place
where GatPoly crosses Activ as a finger, gives it to A or B by the label of its gate net,
and counts a finger whose gate is on neither GA nor GB as a dummy. For the common-centroid
pattern ABBA we also require the area-weighted centroids of the A and B channels to lie
within 1% of the widest diffusion row of each other, which is 0.0948 um for the reference
instance. For ABAB the check prints the distance without judging it.

.. list-table:: What ``make pair-pattern`` judges
   :header-rows: 1

   * - Item
     - Passes when
   * - Finger order
     - each row, left to right, holds the dummies, the pattern's units in turn and the
       dummies again
   * - Rows
     - as many rows are drawn as the parameters give
   * - Source and drain
     - each A finger lies between S and DA, and each B finger between S and DB
   * - Centroids (ABBA)
     - the A and B centroids lie within the tolerance
   * - Inputs
     - the GDS and parameter file read, the pattern is known, every gate net is labelled and
       a finger is found, or exit 2

Dummies are found by their gate alone, and their sources and drains are not checked.

.. list-table:: Pair pattern fault
   :header-rows: 1
   :widths: 24 36 40

   * - Fault
     - Damage
     - Line of ``make pair-pattern``
   * - pair_pattern_abab
     - lomprim_diffpair drawn ABAB while its parameters say ABBA
     - ``pair_pattern: row 1 of 1 drawn dAABBAABBAABBAABBd where ABBA calls for
       dAABBBBAAAABBBBAAd``

.. list-table:: Tests of the pair pattern check, in ``tests/test_pair_pattern.py``
   :header-rows: 1
   :widths: 32 34 34

   * - Test
     - Input
     - What must happen
   * - ``test_reference_passes``, ``test_two_rows_pass``,
       ``test_abab_drawing_against_abab_passes``
     - the reference instance, a pair in two rows, and an ABAB pair against ABAB
     - pass, with the centroids 0.0000 um apart for ABBA and printed unjudged for ABAB
   * - ``test_abab_drawing_against_abba``, ``test_abba_drawing_against_abab``
     - each pattern drawn against the other's parameters
     - the row named as drawn and as called for
   * - ``test_devices_swapped_end_to_end``, ``test_drains_swapped``
     - copies with GA, GB, DA and DB relabelled, or DA and DB alone
     - the order or every finger with the wrong drain named
   * - ``test_centroid_limit``
     - centroids 0.0998 um and 0.1002 um apart in a 10 um wide pair
     - a pass and a miss, either way round
   * - ``test_missing_gds`` and five more
     - a missing or garbled GDS, an unlabelled gate, no finger, and a missing or garbled
       parameter file
     - exit code 2

Branch match
------------

``checks/branch_match.py`` reads the extracted netlist of ``lomprim_neutcap`` and adds up
each branch's capacitance between its two ports. The device part is the kit's formula on
every cap_cmim line, with the coefficients read from the kit's ``cornerCAP.lib`` (cap_typ)
and ``capacitors_mod.lib``. The wiring part is every extracted capacitor between the
branch's two nets, where nodes joined by wiring resistors count as one net. The check fails
when the branches differ by more than 1% of their mean. It ends in exit code 2 when it
cannot read the netlist or the kit, when a branch has no unit, or when a unit joins two
nets that are no branch. ``make branch-match`` runs
``signoff extract signoff/lna.toml lomprim_neutcap`` and then the check.

.. table:: Branches of lomprim_neutcap, from ``make branch-match``

   ==============  ==========  ===========  ==========
   Branch          Units (fF)  Wiring (fF)  Total (fF)
   ==============  ==========  ===========  ==========
   1, INP to OUTN  70.298      5.541        75.839
   2, INN to OUTP  70.298      5.541        75.839
   ==============  ==========  ===========  ==========

The two branches agree to the last digit that Magic writes, as the half turn promises, and
the wiring adds 7.9% to each. The same run gives 2.21 fF from INP to INN, 2.61 fF from OUTN
to OUTP, 0.62 fF from INP to OUTP and from INN to OUTN, and 1.8 to 2.0 fF from each net to
the substrate. The check runs on the reference instance of 70.4 fF per branch. The LNA's
lna_cn is the same generator at 30 fF per branch, and signoff extracts it with the LNA.

.. list-table:: Tests of the branch match, in ``tests/test_branch_match.py``
   :header-rows: 1
   :widths: 32 34 34

   * - Test
     - Input
     - What must happen
   * - ``test_kit_formula_and_wiring``
     - a hand-written netlist in ``tests/cases/`` with equal branches
     - the kit's formula and the wiring summed as by hand
   * - ``test_just_past_one_percent_fails``, ``test_just_under_one_percent_passes``
     - branches 1.005% apart with either branch the larger, and branches 0.980% apart
     - a fail at 1.005% and a pass at 0.980%
   * - ``test_unusable_netlist_fails``, ``test_missing_kit_models_fail``,
       ``test_missing_branch_fails``
     - a garbled, truncated or missing netlist, one without the cell, a unit that joins INP
       and OUTP, a missing branch, and missing kit models
     - an error

Wiring budget
-------------

``checks/wiring_budget.py`` holds the routes of the drawn LNA to the wiring allowance of
the LNA's study, which added 30 fF to ground on each input and 25 fF on each output and no
coupling from an input to its own output beyond the device cells (:doc:`lna`). Both
allowances come from ``layout/sizes.txt``. A resistor of 1e12 ohm or more is one of
signoff's ties of a floating net, which it writes at 1e15 ohm, and joins no nets. The check
reads signoff's flat extracted netlist of the LNA and the extracted netlists of lna_mn,
lna_mp, lna_mr and lna_cn that ``make devices`` writes. Nodes joined by wiring resistors,
or named after a net, count as one net, and VSS, VDD, IBIAS and the substrate count as
ground. For each judged net the check adds up the extracted capacitors to ground, or to the
own side's output, and takes off what the cells hold alone on the ports that reach that
net. ``make wiring-budget`` runs ``signoff extract signoff/lna.toml lna`` and then the
check.

We judge the output on the pin net, on the drain net and on both together, because RS of
30.4 ohm leaves them nearly one node while the study put its allowance at the pin. The
coupling allowance of 2 fF is our own choice. Coupling from an input to its own output adds
to the Cgd of MN that CN cancels. The signoff run simulates the extracted LNA with this
coupling in place, and no run simulates its effect alone.

.. list-table:: What the wiring budget judges
   :header-rows: 1
   :widths: 22 40 14

   * - Row
     - Capacitance, less the cells' own
     - Allowance (fF)
   * - input, INP and INN
     - the input net to ground
     - 30
   * - output pin, OUTP and OUTN
     - the pin net after RS to ground
     - 25
   * - drain, DP and DN
     - the drain net to ground
     - 25
   * - output side, DP+OUTP and DN+OUTN
     - drain and pin nets together to ground
     - 25
   * - coupling, INP to DP+OUTP and INN to DN+OUTN
     - an input to its own drain and pin nets
     - 2

The check prints a table, the worse net of each pair and a verdict, and exits with 1 when a
net is over its allowance. It exits with 2 on a missing or garbled netlist, on a missing
cell netlist, when a pin or drain net is missing or holds no capacitor, when two named nets
are one, when a capacitor reaches a net that is neither named, the substrate nor tied off
as floating, and when a routing capacitance is below zero by more than 0.01 fF. The
parasitics of RF, RS, CC and RB are not in the four cells, so the check counts them as
routing. A route drawn over a cell can move some of that cell's own capacitance from ground
to the route's net, which reads as less routing than there is. The figures of the routed
LNA are in :doc:`lna`, Layout.

.. list-table:: Tests of the wiring budget, in ``tests/test_wiring_budget.py``
   :header-rows: 1
   :widths: 32 34 34

   * - Test
     - Input
     - What must happen
   * - ``test_hand_sums``, ``test_pass_prints_table_and_choice``
     - a hand-written LNA and device cells in ``tests/cases/`` with known sums
     - every row equal to its hand sum, and a pass
   * - ``test_worst_of_each_pair``
     - one net of a pair raised
     - the worse net of each pair named
   * - ``test_just_past_an_allowance_fails``, ``test_just_inside_an_allowance_passes``
     - each row 0.01 fF over or under its allowance
     - a fail that names the row over, and a pass
   * - ``test_negative_routing_fails``, ``test_rounding_inside_tolerance_passes``
     - routing of -0.011 fF and -0.009 fF
     - exit code 2, and a pass
   * - ``test_unusable_lna_netlist_fails`` and four more
     - a missing port, a pin net without a capacitor, RF written as a wire, an unexpected
       element, a ground of another name, a missing drain net, a missing or garbled LNA or
       cell netlist, and a cell with other ports
     - exit code 2

Antenna rules
-------------

The specification asks for no error on the kit's full deck, and signoff's drc does not run
the kit's antenna rules. ``checks/antenna.py`` runs them on their own. For each layout it
calls the kit's ``run_drc.py`` in ``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/`` with
``--antenna_only``, which runs ``rule_decks/antenna.drc`` and nothing else, and reads the
report database of the run. A layout passes when no antenna rule holds a marker.

The deck joins GatPoly, Cont, the metals and the vias into nets and divides the area of each
layer on a net by the area of the gates (GatPoly over Activ) on that net. The metal and via
ratios add up from Metal1 and Via1 to each layer above, so one long Metal1 route fails the
rule of every metal from Metal1 to TopMetal2. A net counts as protected by a diode when more
than 0.16 um² of diffusion off the gates reaches it through contacts. The limits below are
the kit's rule values, and a ratio equal to its limit fails.

.. list-table:: The kit's antenna rules
   :header-rows: 1
   :widths: 30 50 20

   * - Rule
     - Ratio to the gate area of the net, or condition
     - Limit
   * - Ant.a
     - GatPoly over field oxide
     - 200
   * - Ant.c
     - Cont
     - 20
   * - Ant.b_Metal1 to Ant.b_TopMetal2
     - metal from Metal1 up to the named metal, without a diode
     - 200
   * - Ant.e_Metal1 to Ant.e_TopMetal2
     - the same, with a diode
     - 20000
   * - Ant.d_Via1 to Ant.d_TopVia2
     - via from Via1 up to the named via, without a diode
     - 20
   * - Ant.f_Via1 to Ant.f_TopVia2
     - the same, with a diode
     - 500
   * - Ant.g
     - area of a drawn protection diode on a gate net
     - at least 0.16 um²
   * - Ant.h and Ant.i
     - a drawn n diode in NWell, or a drawn p diode in the p-well
     - none

Each layout runs in its own emptied folder ``build/antenna/CELL/``, with the name of its GDS
file as its top cell. A run writes ``CELL_CELL_antenna.lyrdb``, the deck's log
``CELL_CELL_antenna.log`` and its own log ``drc_run_TIME.log``, and the check keeps the
run's output in ``run.log``. The report lists all 31 antenna rules as categories whether or
not they hold a marker, so a report without markers is a clean run only when it lists them.
``run_drc.py`` exits with 1 on violations and on a failed run alike, so the check holds the
report, the exit code and the log to each other.

.. list-table:: Run settings of ``make antenna-check``
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - threads
     - one, with ``--mp=1`` and ``--density_thr=1``, the thread count that ``run_drc.py``
       hands to KLayout for every deck. The deck's log reads "KLayout will use 1 thread(s)".
   * - mode
     - flat (``--run_mode=flat``). In the kit's default deep mode a violation in a subcell
       placed several times gives one marker in the subcell, and the flat run gives one
       marker in the top cell for each gate. On the LNA both modes took about 4 s.
   * - processor time limit
     - 300 s for each process of the run, set with ``prlimit``, over 50 times the longest
       run of 5.4 s. Other jobs on the machine do not eat into it.
   * - wall clock limit
     - 3000 s. It catches only a run that waits, and ends the run's whole process group.
   * - start of a run
     - about 2.5 s to start KLayout and read the deck

.. list-table:: What ``make antenna-check`` judges
   :header-rows: 1
   :widths: 24 76

   * - Item
     - Passes when
   * - Markers
     - no rule holds a marker, or no more than ``LISTED`` in the module accepts for the cell
       and rule
   * - Report
     - the run folder holds one report, written by ``antenna.drc`` on the cell, listing the
       31 antenna rules and no other rule, with every marker in a listed rule and in the top
       cell
   * - Run
     - it exits with 0 and the report holds no marker, or with 1 and the report holds
       markers, and its output says that the antenna checks ran to completion
   * - Tools and input
     - ``$PDK_ROOT``, ``run_drc.py``, ``klayout`` and ``prlimit`` are found, and the GDS
       reads and holds a cell of its file's name
   * - Time
     - the run stays within the processor time and wall clock limits

Anything but a pass or a marker ends in an ``ERROR`` line and exit code 2. ``LISTED`` is
empty. A violation that cannot be fixed at once goes there with its cell, rule, count and
reason, and more markers than listed still fail.

The check prints a line for each cell with its gates, its markers by rule and the time of
its run, and for a failing cell up to ten places with the rules that fail there. The gates
are the pieces of GatPoly over Activ, dummies included. A cell without a gate can only fail
Ant.h and Ant.i, which need drawn diodes, so the shields and capacitors pass because they
hold neither gates nor diodes. The layouts are judged as drawn. A net of the LNA that
reaches a pad or a route outside the LNA gains metal there, which this check does not see.
The check reports no margin, since the deck writes a ratio only for a net that fails.

.. table:: Antenna rules on the project's layouts, from ``make antenna-check``

   ===================  =====  ===================  =======
   Cell                 Gates  Markers in 31 rules  Run (s)
   ===================  =====  ===================  =======
   lomprim_nmos16       18     0                    3.5
   lomprim_nmos16_1end  18     0                    3.0
   lomprim_pmos16       18     0                    4.0
   lomprim_nmos4        6      0                    3.9
   lomprim_nmos200      210    0                    3.8
   lomprim_shield       0      0                    2.9
   lomprim_shield_vss   0      0                    2.8
   lomprim_slotcap      0      0                    2.9
   lomprim_cmim_ref     0      0                    2.5
   lomprim_neutcap      0      0                    2.6
   lomprim_diffpair     18     0                    2.9
   lna                  638    0                    3.3
   ===================  =====  ===================  =======

.. list-table:: Tests of the antenna check, in ``tests/test_antenna.py``
   :header-rows: 1
   :widths: 32 34 34

   * - Test
     - Input
     - What must happen
   * - ``test_long_route_fails``, ``test_short_route_passes``
     - a 1 um by 1 um gate without a diode drawn with ``klayout.db``, with a Metal1 route of
       200.2 um² or 199.8 um², run through the kit's deck
     - Ant.b from Metal1 to TopMetal2 failing once each, and a pass
   * - ``test_two_rules``, ``test_clean_report``
     - reports written by hand in ``tests/cases/`` with two markers of Ant.b_Metal1 and one
       of Ant.d_Via1 in both orders, and a clean report
     - both counts, and no marker
   * - ``test_listed``
     - two markers where ``LISTED`` accepts two or one
     - a pass and a fail
   * - ``test_unreadable_report``
     - a missing, empty, garbled or truncated report, one without the antenna rules, one
       that misses Ant.i, one on another cell and one from the main deck
     - an error
   * - ``test_exit_code_and_report``
     - the run replaced, exiting with 1 and a clean report, 0 with markers, 0 without the
       completion line, and 1 with markers but a traceback in its place
     - an error
   * - ``test_run_exits_non_zero``, ``test_time_out``, ``test_missing_tool`` and four more
     - a run that exits with 1 and writes no report, 5000 gates at a limit of 1 s of
       processor time, a missing ``run_drc.py``, an unset ``$PDK_ROOT``, no ``klayout``, and
       a missing or garbled GDS or one without its cell
     - an error

The wall clock limit and a missing ``prlimit`` have no test, and the test does not run the
reference instances.

Wide-line spaces
----------------

The kit asks for more space beside a wide line than between two narrow ones, where the two
run side by side for more than a given length. The kit's deck forms each of these rules as
a separation between the metal and its own wide part. It finds a narrow line too close to
a wide one, but it passes two wide lines that are too close to each other. We saw this with
the kit's ``run_drc.py``. Run with ``--table=metaln``, it failed a 0.2 um Metal3 line 0.21 um
from a 1.14 um one over 1.4 um, and passed the same pair with the 0.2 um line widened to
1.4 um. Run whole without the density rules, it passed the cell of ``test_strap_beside_lane``
below, which breaks M3.e in two places. signoff's drc passed the LNA with the same two
spaces. ``checks/wide_space.py`` therefore measures these rules itself on every layout.

.. list-table:: The kit's wide-line space rules, measured by ``make wide-space``
   :header-rows: 1
   :widths: 22 26 26 26

   * - Rule
     - Least space (um)
     - Beside a line wider than (um)
     - Over a run of more than (um)
   * - M1.e
     - 0.22
     - 0.3
     - 1.0
   * - M2.e to M5.e
     - 0.24
     - 0.39
     - 1.0
   * - M1.f to M5.f
     - 0.6
     - 10.0
     - 10.0

The check reads these values from the kit's rule values,
``rule_decks/sg13g2_tech_default.json`` beside ``run_drc.py``, each time it runs. For each
rule it merges the metal and finds every space and notch under the least space whose two
edges face each other over more than the run. The wide part of the metal is what is left
after shrinking it by half the width and growing it back, so a line exactly as wide as the
rule's width is not wide. A pair is a finding when the part of one of its edges that lies
along the wide part faces the other edge over more than the run. A narrow line beside the
narrow neck of a wide piece of metal is therefore judged by the kit's plain space rule
alone. The check measures only edges along the axes, and a layer with another edge cannot
be checked.

For a failing cell the check prints one line for each rule it breaks, with the number of
pairs, the closest space and the middles of up to ten pairs, in the form of the case of
``test_strap_beside_lane``. That case is the LNA's VDD strap, 1.14 um wide, with the Metal3
of the PMOS gate lane 0.21 um from it on either side over 1.4 um.

.. code-block:: text

   wide_space: strap_beside_lane FAIL M3.e: 2 spaces under 0.24 um beside a line wider than 0.39 um over more than 1 um, the closest 0.210 um, at (-0.675, 32.1), (0.675, 32.1)
   wide_space: FAIL 1 of 1 cells

A missing or unreadable GDS, a GDS without a cell of its file's name, missing or garbled
rule values, an unset ``$PDK_ROOT`` and an edge off the axes end in an ``ERROR`` line and
exit code 2. ``make wide-space`` prints ``PASS 10 rules`` for each of the twelve layouts and
``wide_space: PASS 12 cells``.

.. list-table:: Tests of the wide-line space check, in ``tests/test_wide_space.py``
   :header-rows: 1
   :widths: 32 40 28

   * - Test
     - Input
     - What must happen
   * - ``test_strap_beside_lane``
     - the VDD strap and the gate lane's Metal3 as above
     - the two lines above and exit code 1
   * - ``test_space_past_and_at_bar``
     - a 1.14 um line with a 0.2 um or a 1.4 um line beside it over 1.4 um, on each metal,
       one grid step of 5 nm under the least space and at it
     - the rule's finding with the space drawn, and a pass
   * - ``test_width_past_and_at_bar``, ``test_run_past_and_at_bar``
     - a line one grid step wider than the rule's width and one as wide, and a run one
       step longer than 1.0 um and one of 1.0 um
     - a finding, and a pass
   * - ``test_very_wide_line``
     - a 10.005 um Metal4 line with a neighbour over 10.5 um at 0.55 um and at 0.6 um
     - M4.f and not M4.e, and a pass
   * - ``test_wide_line_on_either_side``, ``test_closest_of_two``
     - the wide line left or right of the narrow one, and neighbours at 0.21 um and 0.23 um
       on its two sides in both orders
     - the space drawn, and 0.210 um as the closest
   * - ``test_notch``, ``test_narrow_beside_narrow``
     - the wide and the narrow arm of one polygon 0.22 um apart, two narrow lines, and a
       line beside the narrow neck of a wide piece
     - M2.e, and two passes
   * - ``test_missing_and_garbled_layouts``, ``test_off_axis_edge_cannot_be_checked``,
       ``test_rule_values_missing_or_garbled``
     - a missing or garbled GDS, one without its cell, a slanted edge, missing, garbled or
       short rule values and an unset ``$PDK_ROOT``
     - an error
