Design review
=============

Each finding below is a failing case of the LNA's design, with its severity, the fix in
the design as it is (or the reason there is none), the test or run that checks it, and
its status. A status of done or exists means that the fix is in the repository and that
the named test or run exists. The design itself is described in :doc:`lna`.

Architecture and budget
-----------------------

Findings 1 to 10 came from reading the LNA's architecture, its budget and its benches
against the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 22 12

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
     - ``s11_db`` and ``s11_term_db`` of the ac bench, and the shunt_feedback case of
       ``tests/test_bench_calibration.py``, whose two reflections differ
     - exists
   * - 2
     - CN sized to the full Cgd sum makes both outputs carry Cgd plus CN, and at
       slow_hot the bandwidth falls to 1.83 GHz and S11 to -7.5 dB.
     - high
     - CN is chosen by a sweep on the extracted devices and drawn by lomprim_neutcap at
       30 fF per branch, against 138 fF of Cgd in MN and MP of one side from
       ``make device-split``.
     - the CN sweep of ``make study`` from 28 to 50 fF at slow_cold, slow_hot and
       fast_cold, for bandwidth, S11, isolation and K
     - exists
   * - 3
     - The budget was taken at 100 uA with typical passives, while slow_hot runs at
       90 uA with wcs passives. A literal 100 uA sink would judge slow_hot at the
       wrong bias.
     - high
     - Benches take the corner's ``{ibias}``. The study runs with a wiring allowance of
       30 fF on each input and 25 fF on each output, and signoff runs the routed LNA's
       extracted netlist.
     - the dc and ac benches at slow_hot in ``signoff run``, and ``make wiring-budget``
       in CI on the routed LNA against the study's allowance
     - exists
   * - 4
     - At ff, 85 C, 1.2 V and 110 uA the mirror ratio grows, and IDD can pass 6 mA.
     - medium
     - MR is two series groups of 11 fingers of 1 um, and MP 120 fingers. The crossing
       is the corner fast_hot.
     - the rows ``supply_current`` and ``supply_current_mismatch_hot`` at fast_hot in
       ``signoff run``, and the mirror sweep of ``make study``
     - exists. The extracted LNA draws 5.768 mA there, and at most 5.878 mA over 20
       mismatch samples (:doc:`lna`, Results).
   * - 5
     - At the real finger pitch with gate contacts at both ends and real buses, the
       transistor rows could take 3300 to 5000 um2 and the total could pass
       10000 um2.
     - medium
     - MN in 5 rows of 34 fingers, MP in 3 rows of 40, CC of 1.88 pF, and a floorplan
       drawn at the real pitch before routing.
     - ``make floorplan``, and the core_area row of ``signoff run`` on the routed LNA
     - exists. The routed LNA keeps the floorplan's outline of 7811.6 um2.
   * - 6
     - One xschem testbench cannot be both a CACE template and a signoff deck.
     - medium
     - The xschem testbenches are the signoff decks, and CACE templates are separate
       schematics that reuse the same bench-part symbols.
     - one CACE run at tt compared row by row with signoff's figures
     - open. The templates are not built, and ``signoff/pending`` lists
       lomprim:check:cace_datasheet.
   * - 7
     - xschem's plain netlist comments out the ``.subckt`` line, so the LVS schematic
       would define no cell.
     - medium
     - LVS schematics are written with ``lvs_netlist`` set, and the rppd line form is
       proven on a cell that has one.
     - ``signoff run`` lvs on the MOS reference instances and on the routed LNA, which
       holds rppd and rhigh
     - exists. lvs of the routed LNA matches its rppd and rhigh lines.
   * - 8
     - signoff runs a fault on its named row alone, so the stretch K row never prints
       under no_neutralisation.
     - medium
     - CI applies the patch to a copy, rebuilds it and runs ``signoff sim`` on the
       S-parameter bench there.
     - spec:isolation failing under the fault in ``signoff run``, and the K_min line of
       the patched copy from ``scripts/no_neutralisation.sh`` in CI
     - exists
   * - 9
     - Lifting one gate contact of a two-ended finger leaves it driven from the other
       end, and deleting one finger of 200 stays inside LVS's 1%.
     - medium
     - The patch cuts the gate of one finger at both ends, on a 4-finger reference
       instance.
     - the open_finger fault in ``signoff/lna.toml``, which must fail lvs on
       lomprim_nmos4 while the clean instance passes
     - exists
   * - 10
     - A two-tone IIP3 transient with tones 1 MHz apart would take over 10 minutes a
       corner.
     - low
     - Tones 10 MHz apart and a window of at most 100 ns after settling.
     - the run time of the ip3 bench per corner, from signoff's logs
     - partly. No report in the documents gives the ip3 bench's time per corner. CI's
       signoff stage gives 400 s for the whole spec check at six corners on an 8-core
       machine.

Specification and extracted devices
-----------------------------------

Findings 11 to 13 came from a second reading of the same architecture and budget against
the specification. Findings 14 to 18 came from reading the change that sizes the LNA on its
extracted devices.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 22 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 11
     - The lowest bandwidth of the specified range lies at ss, -40 C, 1.14 V, 90 uA with
       wcs passives, a crossing that no row was held to.
     - high
     - The crossing is the corner slow_cold of ``signoff/lna.toml``.
     - every row at slow_cold in ``signoff run`` on the extracted LNA
     - exists
   * - 12
     - Supply current under mismatch was held only at tt, and at ff, 85 C, 1.2 V,
       110 uA three of 20 samples passed 6 mA.
     - high
     - The corner fast_hot and the row ``supply_current_mismatch_hot``, every one of 20
       samples at most 6 mA, judged on one instance per finger.
     - ``supply_current_mismatch_hot`` in ``signoff run``, and 300 samples on the
       schematic (:doc:`lna`, Corners)
     - exists
   * - 13
     - A reciprocal calibration network reads the same K for a wrong formula.
     - medium
     - K is calibrated on non-reciprocal VCCS networks with hand K below and above 1,
       and three wrong twins must miss.
     - ``tests/test_bench_calibration.py``
     - exists
   * - 14
     - A series stack of the mirror diode at the same W/L carries less current than one
       finger, and a model that draws mismatch once per instance overstates the spread.
     - high
     - MR is two series groups of 11 fingers, and every MOS of the schematic is one
       instance per finger.
     - the mirror sweep of ``make study``, and the mismatch rows of ``signoff run``
     - exists
   * - 15
     - CN at half of the extracted Cgd sum takes both slow corners below 2 GHz.
     - high
     - CN is chosen by a sweep on the extracted devices with RS in, at slow_cold,
       slow_hot and fast_cold, isolation under mismatch included.
     - the CN sweep of ``make study``
     - exists
   * - 16
     - RS of 20 ohm leaves common-mode K below 1 at slow_cold.
     - high
     - RS of 30 ohm, sized on common-mode K at slow_cold, with a common-mode bench and
       its stretch row.
     - the ``cm`` bench and its row ``stability_common_mode`` in ``signoff run``, and
       the RS sweep of ``make study``
     - exists
   * - 17
     - A constant-gm bias spends its current at fast_hot, where there is none to spare.
     - high
     - The LNA has no constant-gm bias. MP mirrors the IBIAS reference, and the design
       is sized on its extracted devices.
     - the supply current rows at fast_hot in ``signoff run``
     - done
   * - 18
     - The IIP3 bench took 25.5 minutes a corner on one instance per finger at a 1 ps
       step.
     - high
     - A 5 ps step and 30 ns of settling, checked within 0.2 dB of the 1 ps step.
     - ``signoff sim signoff/lna.toml ip3 --schematic --corner tt,slow_hot`` at both
       steps (:doc:`lna`, Benches)
     - exists

Separate devices in place of the interdigitated pairs
-----------------------------------------------------

Findings 19 to 26 came from reading the change that draws each pair of the LNA as two
separate folded lomprim_mos devices, mirrored about the axis in one guard ring with both
source spines joined by a bus on the axis, with the requirements alone. The cases were
run by simulation and by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 22 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 19
     - The evidence for the change ran without the wiring allowance. With 50 fF per
       input and 40 fF per output the same netlist gives 1.84 GHz at slow_hot.
     - high
     - The design is sized on top of the change with the allowance in every study run.
     - ``make study``
     - done
   * - 20
     - The evidence halved drain-source wiring without a drawing, and kept the pair's
       cross gate-drain wiring, which helped neutralise.
     - high
     - Only extracted drawings are judged. lomprim_mos takes Via1 and Metal2 only at the
       column ends, and CN is swept on the new cells.
     - ``make gate-analysis`` and the CN sweep of ``make study``
     - done (:doc:`primitives`, MOS transistor)
   * - 21
     - Sources strapped through the guard ring would carry the branch current through a
       Metal1 ring, with a drop that no row measures.
     - medium
     - The source spines join on a bus along the axis, not through the ring.
     - ``layout/lna_devices.tcl``, extracted in every ``signoff run``
     - done
   * - 22
     - Lower source resistance raises the current at fast_hot towards 6 mA.
     - medium
     - The fast_hot current under mismatch is checked after each change.
     - the mirror sweep of ``make study`` and the row ``supply_current_mismatch_hot``
     - exists
   * - 23
     - Removing the cross couplings changes differential figures only, and the source
       strap moves common-mode loss, where common-mode K has the least margin.
     - medium
     - The cm bench runs at every corner on the new cells.
     - the ``cm`` bench at six corners in ``signoff run``
     - exists
   * - 24
     - Mirror symmetry cancels a horizontal process gradient only to second order in
       isolation, and leaves an offset that no row measures.
     - low
     - Accepted. The kit's mismatch is random per finger, so no row can see the
       difference between the two layouts.
     - none
     - open
   * - 25
     - With separate devices each CN route is about 20 um longer and the two routes cross.
     - low
     - lna_cn brings out both nets of each side on that side, so the LNA's CN routes stay
       on their own side and do not cross. signoff extracts them with the LNA.
     - the routed LNA in ``signoff run`` with RC parasitics, and ``make wiring-budget``
     - done
   * - 26
     - The cell schematics would flag S merged with the supply.
     - low
     - S stays its own port of the device cells, and the LNA joins it to the rail.
     - the port check of ``make devices`` on each extracted cell, and lvs of the routed
       LNA in ``signoff run``
     - done

Noise margin
------------

Finding 30 came from reading the noise figure against the whole specified range. Findings
32 to 34 came from reading the change that answers it, RF narrowed at its length, with
the requirements alone. Each case ran on the extracted LNA with ``signoff sim`` at RF of
1.74 um and again at the drawn 1.82 um.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 22 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 30
     - The noise figure is 4.006 dB at ss, 85 C, 1.14 V with bcs passives and 110 uA, a
       crossing that no row held, so the block looked signed off at a case it misses.
       More current is not available there.
     - high
     - The crossing is the corner slow_hot_fast_passives of ``signoff/lna.toml``, and RF
       is 1.82 um wide, chosen from the attempts of ``make noise-margin``.
     - the noise figure row at six corners in ``signoff run``
       (``doc/reports/lna_signoff.txt``), and the attempts in
       ``doc/reports/noise_margin.txt``
     - done
   * - 32
     - ``tests/faults/no_neutralisation.patch`` carries RF2's width as context in
       ``xschem/lna.sch``, so it no longer applied and the fault could not be built.
     - high
     - The patch is made against the schematic with RF at 1.82 um.
     - signoff's faults check, which builds the fault and must see spec:isolation fail
     - done
   * - 33
     - Dropping CN's unit capacitors from the extracted netlist leaves isolation at
       -15.17 dB at slow_hot, a pass, with RF at 2, 1.82 or 1.74 um. The edit keeps CN's
       routes.
     - high
     - The catch is judged only on the patched layout, which leaves out lna_cn and its
       routes. The attempts report names its edit as weaker than the fault.
     - ``scripts/no_neutralisation.sh`` in CI
     - done. The patched layout fails isolation at slow_hot and slow_hot_fast_passives.
   * - 34
     - The lowest bandwidth of the range lies at ss, 1.26 V, 85 C, wcs passives and 90 uA,
       2 MHz under slow_hot, and the comment in ``signoff/lna.toml`` named slow_cold.
     - low
     - The crossing slow_hot_high joins ``signoff/study.toml``, and the comment is
       corrected.
     - ``make crossings`` (``doc/reports/crossings.txt``)
     - done
