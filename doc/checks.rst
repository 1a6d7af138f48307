Own layout checks
=================

signoff judges drc, lvs and extraction. Where a fault in a primitive would pass those, the
project has a check of its own. Each check is a Python module in ``checks/``, run from the
repository root as ``python3 -m checks.NAME`` through its make target, and CI runs every
target. The checks that read a GDS run in KLayout's Python and join the kit's conducting
layers and vias into nets with ``lomprim/layout_nets.py``. The branch match reads signoff's
extracted netlist with ``lomprim/spice_netlist.py``. Each check prints one line for each
finding and a last verdict line. It exits with 0 on a pass, with 1 on a finding and with 2
when it cannot judge its input, so an input it could not read never passes.

Shield check
------------

LVS cannot see a fault in a shield. A floating strip that touches a signal only makes that
signal's net larger, and a tied strip that is cut off becomes one more floating net.
``checks/shield_check.py`` therefore checks every shield against its parameters.

The check reads a GDS and the shield's parameter file, a flat JSON object with the cell
name, the layer and the generator's parameters. ``make shield-check`` writes that file as
``build/gds/CELL.params.json`` from the reference instance's entry in
``layout/reference.tcl`` with ``checks/reference_params.tcl``, and checks both shield reference
instances. The check works out where each strip must be from the parameters alone, without
the generator's code. It joins Activ, GatPoly, Cont, every metal and every via into nets
and names each net by the labels on it.

It reports a strip that is missing or cut. In a floating shield it also reports a strip
that is merged with another strip, touched by other Metal1, or reached by a contact or via,
and names the net's labels. In a tied shield it reports a strip whose metal is not all on
the net labelled VSS, a cell with no VSS label, and a VSS net that carries another label.
A missing or unreadable GDS or parameter file, a GDS without the named cell or a parameter
out of its type or range ends in an ``ERROR`` line and exit code 2.

``make shield-check`` prints the following on the two reference instances.

.. code-block:: text

   shield_check: PASS lomprim_shield, 10 strips floating
   shield_check: PASS lomprim_shield_vss, 20 strips tied to VSS

``tests/test_shield_check.py`` builds a floating and a tied shield with Magic from
``tests/cases/generator_cell.tcl`` and damages copies of them with ``klayout.db``. The check
must pass the clean shields and a route over the floating one. It must find a missing
strip, a strip shorted to the route SIG, two merged strips, a strip touched by Metal1 or
contacted to poly, a tied strip cut off from the rail, a tied shield without its VSS label
and VSS joined to SIG. It must end in an error on a missing, empty or garbled GDS, on a GDS
without the cell, and on a missing or garbled parameter file. The test also builds both
reference instances and checks them.

Two faults plant a damaged shield in a copy of the project. In
``signoff run signoff/lna.toml --only faults`` the shield check fails on each with the
line below. Both damaged layouts still pass drc, and lvs in a configuration of kind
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
     - ``strip 5 of 10 at (0, 2.4; 12, 2.7) um is connected where it must float``,
       followed by the layers its net reaches and the label SIG

Slotted capacitor net check
---------------------------

The slotted capacitor holds no device, so in a configuration of kind ``cells`` its lvs
matches no device and two ports. A short between PLUS and MINUS fails there, but a Metal5
plate cut off from PLUS passes, because a floating plate is only a net with no device.
``checks/slotcap_nets.py`` stands in for lvs. It reads the GDS and fails unless PLUS and
MINUS are two separate labelled nets, every piece of Metal3 to Metal5 belongs to one of
them, MINUS holds only Metal4, and every Metal1 net is a floating strip.
``make slotcap-check`` runs it on ``build/gds/lomprim_slotcap.gds`` and prints the
following.

.. code-block:: text

   slotcap_nets: PASS lomprim_slotcap: PLUS on metal3 metal4 metal5, MINUS on metal4, 63 floating strips

A missing or unreadable GDS ends in an ``ERROR`` line with exit code 2, as does a wrong
number of arguments.

``tests/test_slotcap.py`` damages copies of the reference instance with ``klayout.db``. The
check must fail a short between the plates, a cut-off Metal5 plate, a strip tied to PLUS
and a missing MINUS label, and it must fail on a missing and a garbled GDS. The test also
passes the two-plate variant.

Two faults plant the first two in the generator. In
``signoff run signoff/lna.toml --only faults`` the check fails on each with the line below.
Both damaged layouts pass drc. In a configuration of kind ``cells`` lvs fails the short and
passes the cut-off plate.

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

Guard ring closure
------------------

Every MOS and pair reference instance sits in a guard ring of tap diffusion, a contact stripe and
Metal1. A ring with one side missing still ties the body to its rail through the other three sides,
so drc and lvs pass it. We check that each part of the ring forms a closed loop and that every gate
(GatPoly over Activ) of the cell lies inside that loop. ``make ring-check`` runs
``python3 -m checks.ring_check`` on lomprim_nmos16, lomprim_nmos16_1end, lomprim_pmos16,
lomprim_nmos4, lomprim_nmos200 and lomprim_diffpair.

A p ring is found as Activ with pSD outside NWell, and an n ring as Activ inside NWell without pSD.
Neighbouring contacts count as one stripe when they are no more than 0.5 um apart, so a single
missing contact opens the stripe as well. The planted fault ``guard_ring_open_side`` leaves out one
side of every ring and must be caught.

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

Nested rings are judged together, so an open inner ring inside a closed outer one would pass.
No cell has nested rings yet.

Gate contacts
-------------

A finger that has lost one of its two gate contacts passes drc and lvs, and moves the gate
analysis by only 1.4% when one contact of 32 is missing. We count the poly contacts of every
finger against the parameters that the generator resolves for each reference instance, which
``checks/reference_params.tcl`` writes. Each piece of GatPoly over Activ is one finger. A finger
whose poly reaches the gate label is a gate finger, and one whose poly reaches S is a dummy,
since the generator ties dummies to the source bus.

``make gate-contacts`` runs ``python3 -m checks.gate_contacts`` on the five MOS reference
instances and lomprim_diffpair. It prints a line for each cell with its fingers, dummies and
contacted ends, and a line for each finger that misses, with its index and x position. The
planted fault ``gate_contact_missing`` removes the top contact of the sixth finger of
lomprim_nmos16, and the check names that finger.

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
     - at the top in the first row and at the bottom in each mirrored row, none at the other end
   * - Poly across Activ that reaches neither a gate nor S
     - none

The check asks for at least one contact at each end. The generator draws one, so a second
contact lost at the same end would not be seen.

Differential pair finger order
------------------------------

lomprim_diffpair is drawn in units of two fingers around one drain, and its pattern names the
device of each unit in turn. A pair drawn ABAB where its parameters say ABBA holds the same
devices and nets, so drc and lvs pass it. ``make pair-pattern`` runs
``python3 -m checks.pair_pattern`` on the GDS and on the parameters from
``checks/reference_params.tcl``. The check takes each place where GatPoly crosses Activ as a
finger, gives it to A or B by the label of its gate net, and counts a finger whose gate is on
neither GA nor GB as a dummy.

For the common-centroid pattern ABBA we also require the area-weighted centroids of the A and B
channels to lie within 1% of the widest diffusion row of each other, which is 0.0948 um for the
reference instance. For ABAB we print the distance without judging it. The planted fault
``pair_pattern_abab`` makes the generator draw ABAB while the reference table says ABBA.

.. list-table:: What ``make pair-pattern`` judges
   :header-rows: 1

   * - Item
     - Passes when
   * - Finger order
     - each row, left to right, holds the dummies, the pattern's units in turn and the dummies again
   * - Rows
     - as many rows are drawn as the parameters give
   * - Source and drain
     - each A finger lies between S and DA, and each B finger between S and DB
   * - Centroids (ABBA)
     - the A and B centroids lie within the tolerance
   * - Inputs
     - the GDS and parameter file read, the pattern is known, every gate net is labelled and a
       finger is found, or exit 2

Dummies are found by their gate alone, and their sources and drains are not checked.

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

.. list-table:: Branches of lomprim_neutcap, from ``make branch-match``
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

The two branches agree to the last digit that Magic writes, as the half turn promises, and
the wiring adds 7.9% to each. The same run gives 2.21 fF from INP to INN, 2.61 fF from OUTN
to OUTP, 0.62 fF from INP to OUTP and from INN to OUTN, and 1.8 to 2.0 fF from each net to
the substrate. The LNA's sweep should take the 75.8 fF total, or a smaller ``c`` if CN is
to stay at 70 fF with its wiring.

``tests/test_branch_match.py`` holds the check to hand-written netlists in
``tests/cases/``. Branches 1.005% apart must fail with either branch the larger, and
branches 0.980% apart must pass. A garbled or truncated netlist, a missing one, one without
the cell, a unit that joins INP and OUTP, a missing branch and missing kit models must each
end in an error.

Wiring budget
-------------

``checks/wiring_budget.py`` holds the routes of the drawn LNA to the wiring allowance of
the design study, which added 30 fF to ground on each input and 25 fF on each output and
no coupling from an input to its own output beyond the device cells. The check reads
signoff's flat extracted netlist of the LNA and the extracted netlists of lna_mn, lna_mp,
lna_mr and lna_cn that ``make devices`` writes. Nodes joined by wiring resistors, or named
after a net, count as one net, and VSS, VDD, IBIAS and the substrate count as ground. For
each judged net the check adds up the extracted capacitors to ground, or to the own side's
output, and takes off what the cells hold alone on the ports that reach that net. We judge
the output on the pin net, on the drain net and on both together, because RS of 30.4 ohm
leaves them nearly one node while the study put its allowance at the pin. The coupling
allowance of 2 fF is our own choice. Coupling from an input to its own output adds to the
Cgd of MN that CN cancels, and we have not simulated its effect.

The check prints a table, the worse net of each pair and a verdict. It exits with 1 when
a net is over its allowance. It exits with 2 on a missing or garbled netlist, on a missing
cell netlist, when a pin or drain net is missing or holds no capacitor, when two named
nets are one, when a capacitor reaches a net that is neither named, the substrate nor tied
off as floating, and when a routing capacitance is below zero by more than 0.01 fF.
``make wiring-budget`` runs ``signoff extract signoff/lna.toml lna`` and then the check.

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

The parasitics of RF, RS, CC and RB are not in the four cells, so the check counts them as
routing. A route drawn over a cell can move some of that cell's own capacitance from ground
to the route's net, which reads as less routing than there is.

Antenna rules
-------------

The specification asks for no error on the kit's full deck, and signoff's drc does not run
the kit's antenna rules. ``checks/antenna.py`` runs them on their own. For each layout it
calls the kit's ``run_drc.py`` in ``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/`` with
``--antenna_only``, which runs ``rule_decks/antenna.drc`` and nothing else, and reads the
report database of the run. A layout passes when no antenna rule holds a marker.
``make antenna-check`` runs ``python3 -m checks.antenna`` on the reference instances of
``make cells`` and on ``build/gds/lna.gds``.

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
file as its top cell. The run uses one thread. It is given ``--mp=1`` and ``--density_thr=1``,
the thread count that ``run_drc.py`` hands to KLayout for every deck, and the deck's log then
reads "KLayout will use 1 thread(s)". We run the deck flat (``--run_mode=flat``). In the kit's
default deep mode a violation in a subcell that is placed several times gives one marker in
the subcell, while the flat run gives one marker in the top cell for each gate. On the LNA both
modes took about 4 s.

A run writes ``CELL_CELL_antenna.lyrdb``, the deck's log ``CELL_CELL_antenna.log`` and its own
log ``drc_run_TIME.log``, and the check keeps the run's output in ``run.log``. The report lists
all 31 antenna rules as categories whether or not they hold a marker, so a report without
markers is a clean run only when it lists them. ``run_drc.py`` exits with 1 on violations and
on a failed run alike, so the exit code alone does not tell them apart. The check therefore
holds the report, the exit code and the log to each other, as the table shows.

.. list-table:: What ``make antenna-check`` judges
   :header-rows: 1
   :widths: 24 76

   * - Item
     - Passes when
   * - Markers
     - no rule holds a marker, or no more than ``LISTED`` in the module accepts for the cell and
       rule
   * - Report
     - the run folder holds one report, written by ``antenna.drc`` on the cell, listing the 31
       antenna rules and no other rule, with every marker in a listed rule and in the top cell
   * - Run
     - it exits with 0 and the report holds no marker, or with 1 and the report holds markers,
       and its output says that the antenna checks ran to completion
   * - Tools and input
     - ``$PDK_ROOT``, ``run_drc.py``, ``klayout`` and ``prlimit`` are found, and the GDS reads
       and holds a cell of its file's name
   * - Time
     - the run stays within 300 s of processor time, and 3000 s on the wall clock

Anything but a pass or a marker ends in an ``ERROR`` line and exit code 2. KLayout's DRC has no
step count we could bound, so the time limit is the processor time of each process of the run,
set with ``prlimit``, which other jobs on the machine do not eat into. It is over 50 times the
longest run, which took 5.4 s. The wall clock limit, ten times as long, catches only a run that
waits, and ends the run's whole process group. ``LISTED`` is empty. A violation that cannot be
fixed at once goes there with its cell, rule, count and reason, and more markers than listed
still fail.

The check prints a line for each cell with its gates, its markers by rule and the time of its
run, and for a failing cell up to ten places with the rules that fail there. The gates are the
pieces of GatPoly over Activ, dummies included. A cell without a gate can only fail Ant.h and
Ant.i, which need drawn diodes, so the shields and capacitors pass because they hold neither
gates nor diodes. The layouts are judged as drawn. A net of the LNA that reaches a pad
or a route outside the LNA gains metal there, which this check does not see. The check reports
no margin, since the deck writes a ratio only for a net that fails.

``tests/test_antenna.py`` draws MOS gates with ``klayout.db`` and runs the kit's deck on them. A
gate of 1 um by 1 um without a diode, with a Metal1 route of 200.2 um², must fail Ant.b from
Metal1 to TopMetal2 once each, and the same gate with a route of 199.8 um² must pass. Reports
written by hand in ``tests/cases/`` hold two markers of Ant.b_Metal1 and one of Ant.d_Via1, listed
in both orders, and must give both counts. A missing, empty, garbled or truncated report, one
without the antenna rules, one that misses Ant.i, one on another cell and one from the main deck
must each end in an error. With the run replaced in the test, exit code 1 with a clean report,
0 with markers, 0 without the completion line, and 1 with markers but a traceback in place of
the completion line must each end in an error. A run that exits with 1 and writes no report, a
run of 5000 gates at a limit of 1 s of processor time, a missing ``run_drc.py``, an unset
``$PDK_ROOT``, no ``klayout`` on the path, and a missing or garbled GDS or one without its cell
must end in an error too. Two markers must pass where ``LISTED`` accepts two and fail where it
accepts one. The wall clock limit and a missing ``prlimit`` have no test, and the test does not
run the reference instances.

``make antenna-check`` gives the following on the project's layouts. Each run takes about 2.5 s
to start KLayout and read the deck.

.. list-table:: Antenna rules on the project's layouts, from ``make antenna-check``
   :header-rows: 1
   :widths: 30 14 24 14

   * - Cell
     - Gates
     - Markers in 31 rules
     - Run (s)
   * - lomprim_nmos16
     - 18
     - 0
     - 3.5
   * - lomprim_nmos16_1end
     - 18
     - 0
     - 3.0
   * - lomprim_pmos16
     - 18
     - 0
     - 4.0
   * - lomprim_nmos4
     - 6
     - 0
     - 3.9
   * - lomprim_nmos200
     - 210
     - 0
     - 3.8
   * - lomprim_shield
     - 0
     - 0
     - 2.9
   * - lomprim_shield_vss
     - 0
     - 0
     - 2.8
   * - lomprim_slotcap
     - 0
     - 0
     - 2.9
   * - lomprim_cmim_ref
     - 0
     - 0
     - 2.5
   * - lomprim_neutcap
     - 0
     - 0
     - 2.6
   * - lomprim_diffpair
     - 18
     - 0
     - 2.9
   * - lna
     - 638
     - 0
     - 3.3
