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
     - exists on the schematic (``make study``, :doc:`lna`); against the extracted
       Cgd not yet
   * - 3
     - The budget was taken at 100 uA with typical passives, while slow_hot runs at
       90 uA with wcs passives. A literal 100 uA sink would judge slow_hot at the
       wrong bias.
     - high
     - Benches take the corner's ``{ibias}``. The budget is redone at the locked
       corners with 50 fF on each input and 40 fF on each output.
     - The dc bench at slow_hot, the ac bench at slow_hot with the allowance
       capacitors, and the wiring budget check on the extracted netlist.
     - dc and ac runs exist (``make study``), the wiring budget check not yet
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
     - MOS areas exist (:doc:`primitives`), floorplan not yet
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
     - MOS part exists. The LNA's LVS netlist carries the rppd line with its body,
       but no laid-out cell with an rppd is checked yet
   * - 8
     - signoff runs a fault on its named row alone, so the stretch K row never prints
       under no_neutralisation.
     - medium
     - CI applies the patch to a copy, rebuilds it and runs ``signoff sim`` on the
       S-parameter bench there.
     - The CI log holds spec:isolation failing under the fault and a K_min line from
       the patched copy.
     - not yet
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
     - schematic only, about 14 s a corner by wall time (:doc:`lna`); the extracted
       netlist not yet
