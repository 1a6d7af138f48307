Design review
=============

The design review of the plan found the failing cases below, before design work began.
Each finding below is a failing case, with its severity, the fix taken in the plan
(or the reason there is none), and the test or run that covers it. The status column
says whether that test or run exists in this repository yet.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - The input match was not tied to an output termination. With 50 ohm per side
       on the outputs, S11 rises from about -16 dB to about -5 dB.
     - high
     - Each row names its termination. Gain, bandwidth, noise figure and input match
       see the outputs with only their 50 fF loads. Isolation and K come from the
       two-port terminated in 50 ohm per side.
     - The ac bench prints S11 for both terminations at tt, and a calibration network
       whose two reflections differ is checked against hand values.
     - exists: ``s11_db`` and ``s11_term_db`` of the ac bench, and the
       shunt_feedback case in ``tests/test_bench_calibration.py``
   * - 2
     - CN sized to the full Cgd sum makes both outputs carry Cgd plus CN, and at
       slow_hot the bandwidth falls to 1.83 GHz and S11 to -7.5 dB.
     - high
     - CN is about half of the extracted Cgd sum, chosen by a sweep. lomprim_neutcap
       may use off lomprim_mos fingers, which follow Cgd over process.
     - A CN sweep from 0.3 to 1.1 times the Cgd sum at slow_hot and fast_cold, for
       bandwidth, S11, isolation and K.
     - exists on the extracted devices (``make study``, :doc:`lna`)
   * - 3
     - The budget was taken at 100 uA with typical passives, while slow_hot runs at
       90 uA with wcs passives. A literal 100 uA sink would judge slow_hot at the
       wrong bias.
     - high
     - Benches take the corner's ``{ibias}``. The budget is redone at the locked
       corners with 50 fF on each input and 40 fF on each output.
     - The dc bench at slow_hot, the ac bench at slow_hot with the allowance
       capacitors, and the wiring budget check on the extracted netlist.
     - exists; ``make wiring-budget`` runs in CI on the routed LNA against the study's
       allowance of 30 fF per input and 25 fF per output
   * - 4
     - At ff, 85 C, 1.2 V and 110 uA the mirror ratio grows from 24 to 26.5 and IDD
       reaches 6.03 mA.
     - medium
     - MR is 5 fingers of 1 um and MP 120 fingers, a ratio of 24.
     - A DC operating point at that crossing, below 6 mA.
     - exists on the schematic (``make study``, 5.73 mA)
   * - 5
     - At the real finger pitch with gate contacts at both ends and real buses, the
       transistor rows could take 3300 to 5000 um2 and the total could pass
       10000 um2.
     - medium
     - Fewer PMOS fingers, CC of 1.5 to 2 pF, folded rows of about 40 fingers, and a
       floorplan drawn at the real pitch before routing.
     - The area of each primitive from signoff's lvs check, and the floorplan's
       bounding box before routing.
     - exists; the floorplan is 7811.6 um2 before routing and the routed LNA the same
   * - 6
     - One xschem testbench cannot be both a CACE template and a signoff deck.
     - medium
     - The xschem testbenches are the signoff decks, and CACE templates are separate
       schematics that reuse the same bench-part symbols.
     - One CACE run at tt compared row by row with signoff's figures.
     - not yet
   * - 7
     - xschem's plain netlist comments out the ``.subckt`` line, so the LVS schematic
       would define no cell.
     - medium
     - LVS schematics are written with ``lvs_netlist`` set, and the rppd line form is
       proven on the first cell that has one.
     - ``signoff run --only lvs`` on the MOS reference instances, and on a cell with
       an rppd.
     - exists; lvs of the routed LNA matches its rppd and rhigh lines
   * - 8
     - signoff runs a fault on its named row alone, so the stretch K row never prints
       under no_neutralisation.
     - medium
     - CI applies the patch to a copy, rebuilds it and runs ``signoff sim`` on the
       S-parameter bench there.
     - The CI log holds spec:isolation failing under the fault and a K_min line from
       the patched copy.
     - exists; the no_neutralisation fault fails spec:isolation, and
       ``scripts/no_neutralisation.sh``
       prints K_min from the patched copy in CI
   * - 9
     - Lifting one gate contact of a two-ended finger leaves it driven from the other
       end, and deleting one finger of 200 stays inside LVS's 1%.
     - medium
     - The patch cuts the gate of one finger at both ends, on a 4-finger reference
       instance.
     - The open_finger fault in ``signoff/lna.toml`` fails lvs on lomprim_nmos4, and
       the clean instance passes.
     - exists
   * - 10
     - A two-tone IIP3 transient with tones 1 MHz apart would take over 10 minutes a
       corner.
     - low
     - Tones 10 MHz apart and a window of at most 100 ns after settling.
     - The run time of the ip3 bench per corner, from signoff's logs.
     - exists; about 490 s a corner on the extracted LNA with the five corners together
       (:doc:`lna`)

Second review and the re-centring plan
--------------------------------------

A second reading of the plan against the specification found findings 11 to 13. The
review of the re-centring plan that followed found findings 14 to 18. Both are recorded
in full in the plan's design review. The table gives each finding briefly, with what
this repository now holds for it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
   * - 11
     - The lowest bandwidth of the specified range lies at ss, -40 C, 1.14 V, 90 uA with
       wcs passives, a crossing that no row was held to.
     - high
     - The crossing is the corner slow_cold of ``signoff/lna.toml``, so every row holds
       there in CI.
     - exists on the schematic; the extracted-device study runs it (:doc:`lna`)
   * - 12
     - Supply current under mismatch was held only at tt, and at ff, 85 C, 1.2 V,
       110 uA three of 20 samples passed 6 mA.
     - high
     - The corner fast_hot and the row ``supply_current_mismatch_hot``, every one of 20
       samples at most 6 mA, judged on one instance per finger.
     - exists; 300 samples on the schematic are in :doc:`lna`
   * - 13
     - A reciprocal calibration network reads the same K for a wrong formula.
     - medium
     - K is calibrated on non-reciprocal VCCS networks with hand K below and above 1,
       and three wrong twins must miss.
     - exists in ``tests/test_bench_calibration.py``
   * - 14
     - A series stack of the mirror diode at the same W/L carries less current than one
       finger, and a model that draws mismatch once per instance overstates the spread.
     - high
     - MR is two series groups of 11 fingers, and every MOS of the schematic is one
       instance per finger.
     - exists
   * - 15
     - CN at half of the extracted Cgd sum takes both slow corners below 2 GHz.
     - high
     - CN chosen by a sweep on the extracted devices with RS in, at slow_cold, slow_hot
       and fast_cold, isolation under mismatch included.
     - exists, ``make study`` (:doc:`lna`)
   * - 16
     - RS of 20 ohm leaves common-mode K below 1 at slow_cold.
     - high
     - RS sized on common-mode K at slow_cold, with a common-mode bench and its
       stretch row.
     - exists, the ``cm`` bench and the RS sweep of ``make study``
   * - 17
     - A constant-gm bias spends its current at fast_hot, where there is none to spare.
     - high
     - The fallback is dropped. The design is re-centred on its extracted devices.
     - exists, :doc:`lna`
   * - 18
     - The IIP3 bench took 25.5 minutes a corner on one instance per finger at a 1 ps
       step.
     - high
     - A 5 ps step and 30 ns of settling, checked within 0.2 dB of the 1 ps step.
     - exists; the times on the extracted LNA are in :doc:`lna`

Separate devices in place of the interdigitated pairs
-----------------------------------------------------

The extracted-device study showed the interdigitated pairs coupling their two gates by
106 fF (NMOS) and 71 fF (PMOS) and their two drains by 27 fF and 15 fF, with tt
bandwidth at 1.69 GHz. We proposed drawing each pair as two separate folded lomprim_mos
devices, mirrored about the axis in one guard ring, with both source spines joined by a
bus on the axis. One reviewer, given only the requirements and this change, found the
cases below by simulation and by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
   * - 19
     - The evidence ran without the wiring allowance. With 50 fF per input and 40 fF
       per output the same netlist gives 1.84 GHz at slow_hot.
     - high
     - The change is one step. The design is re-sized on top of it with the allowance in
       every run.
     - done, :doc:`lna`
   * - 20
     - The evidence halved drain-source wiring without a drawing, and kept the pair's
       cross gate-drain wiring, which helped neutralise.
     - high
     - Judge only extracted drawings. lomprim_mos now takes Via1 and Metal2 only at the
       column ends, and CN is swept again on the new cells.
     - done; drain-source wiring of lomprim_nmos200 fell from 66 fF to 28 fF
   * - 21
     - Sources strapped through the guard ring would carry the branch current through a
       Metal1 ring, with a drop that no row measures.
     - medium
     - The source spines join on a bus along the axis, not through the ring.
     - done in ``layout/lna_devices.tcl``
   * - 22
     - Lower source resistance raises the current at fast_hot towards 6 mA.
     - medium
     - Check the fast_hot current under mismatch after each change.
     - the mirror sweep of ``make study`` and the fast_hot row
   * - 23
     - Removing the cross couplings changes differential figures only, and the source
       strap moves common-mode loss, where common-mode K has the least margin.
     - medium
     - Run the cm bench at every corner on the new cells.
     - done, :doc:`lna`
   * - 24
     - Mirror symmetry cancels a horizontal process gradient only to second order in
       isolation, and leaves an offset that no row measures.
     - low
     - Accepted. The kit's mismatch is random per finger, so no row can see the
       difference between the two layouts.
     - open, no own gradient run
   * - 25
     - With separate devices each CN route is about 20 um longer and the two routes cross.
     - low
     - Swap layers symmetrically at the crossing and include the routes in the LNA's
       extraction.
     - not built yet (LNA layout)
   * - 26
     - The cell schematics would flag S merged with the supply, and the plan still names
       the interdigitated pair.
     - low
     - S stays its own port of the device cells, and the LNA joins it to the rail.
     - done for the cells; the plan's text is not ours to change

Noise margin
------------

The plan's review for the noise margin found finding 30. One reviewer then read the change
that answers it, RF narrowed at its length, given only the requirements and the change, and
ran each case on the extracted LNA with ``signoff sim``. The change read was RF of 1.74 um.
The drawn RF is 1.82 um wide, chosen afterwards for IIP3 at slow_cold, so findings 32 to 34
were checked again on it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
   * - 30
     - The noise figure is 4.006 dB at ss, 85 C, 1.14 V with bcs passives and 110 uA, a
       crossing that no row held, so the block looked signed off at a case it misses.
       More current is not available there.
     - high
     - The crossing is the corner slow_hot_fast_passives of ``signoff/lna.toml``, and RF
       is chosen from the attempts of ``make noise-margin``.
     - done; ``signoff run signoff/lna.toml`` holds the noise figure at six corners
       (``doc/reports/lna_signoff.txt``), and the attempts are in
       ``doc/reports/noise_margin.txt``
   * - 32
     - ``tests/faults/no_neutralisation.patch`` carries RF2's width as context in
       ``xschem/lna.sch``, so it no longer applied and the fault could not be built.
     - high
     - The patch is made again from the changed tree.
     - done; signoff's faults check catches no_neutralisation on the drawn LNA
   * - 33
     - Dropping CN's unit capacitors from the extracted netlist leaves isolation at
       -15.17 dB at slow_hot, a pass, with RF at 2, 1.82 or 1.74 um. The edit keeps CN's
       routes.
     - high
     - The catch is judged only on the patched layout, which leaves out lna_cn and its
       routes. The attempts report names its edit as weaker than the fault.
     - done; the patched layout fails isolation at slow_hot and slow_hot_fast_passives
   * - 34
     - The lowest bandwidth of the range lies at ss, 1.26 V, 85 C, wcs passives and 90 uA,
       2 MHz under slow_hot, and the comment in ``signoff/lna.toml`` still named slow_cold.
     - low
     - The crossing slow_hot_high joins ``signoff/study.toml``, and the comment is
       corrected.
     - done; ``doc/reports/crossings.txt``

The same reviewer found that a 2 um wide RF of the same value, 3.655 um long, gives the same
noise figure and bandwidth within 0.002 dB and 0.002 GHz. It would keep RF's width, but
would widen the drain lane, so we keep the length.
