LNA
===

The LNA is a differential pair of current-reuse common-source stages with resistive
shunt feedback. It has no inductor and is built from kit devices only. This page
describes the circuit, its ports, the benches and corners that judge it, the study on
its extracted devices, the layout, and the results of signoff on the extracted layout.

Circuit
-------

Each side has an NMOS MN and a PMOS MP whose drains join at the drain node DP (DN on
the other side). The input pin drives the gate of MN directly, and the feedback
resistor RF from the drain node back to the input sets both the input match and the
bias of MN, which is diode-connected through RF at DC. The input also drives the gate
of MP through the coupling capacitor CC, and MP is biased through RB from the mirror
node. MP is therefore the current source at DC and a second transconductor at RF. A
series resistor RS leads from the drain node to the output pin.

The mirror diode is two series groups MRA and MRB of 11 PMOS fingers each. It takes
the reference current that the IBIAS pin sinks, and each MP of 120 fingers mirrors
it. The cross-coupled capacitors CN tie each drain node to the opposite input and
cancel part of the Miller feedback through Cgd for differential signals. RS adds loss
where the devices still have gain, which keeps Rollett K above 1 in both modes.

The table gives the sizes of one side. Each size is kept once in ``layout/sizes.txt``,
one ``name value`` pair a line. The layout generators read it through ``lomprim::size``
and the Python scripts through ``lomprim.sizes``, so the device fingers, the passives, the
per-finger diffusion, the study's wiring allowance and the MIM coefficients have one source.

.. table:: Devices per side

   =================  ============  ============================================================
   Element            Device        Size
   =================  ============  ============================================================
   MN                 sg13_lv_nmos  170 fingers of 1 um, L = 0.13 um, in 5 rows of 34
   MP                 sg13_lv_pmos  120 fingers of 1 um, L = 0.13 um, in 3 rows of 40
   MRA, MRB (shared)  sg13_lv_pmos  two series groups of 11 fingers of 1 um, L = 0.13 um
   RF                 rppd          1.82 um by 3.15 um, straight bar, 487 ohm by the kit's
                                    formula
   RS                 rppd          7 um by 0.55 um, straight bar, 30.4 ohm by the kit's formula
   CC                 cap_cmim      two 25 um by 25 um plates in parallel, 1.88 pF
   RB                 rhigh         1 um by 14 um, straight bar, 20.0 kohm by the kit's formula
   CN                 cap_cmim      4 units of 2.18 um by 2.18 um per branch, 30 fF by the kit's
                                    model, drawn by lomprim_neutcap
   =================  ============  ============================================================

``python3 -m scripts.lna_schematic`` writes the schematic ``xschem/lna.sch``, with CN's
plate side taken from ``layout/lna_devices.tcl``. Every MOS is drawn
as one instance per finger, with the shared diffusion that signoff's extraction gives a
finger of lomprim_mos (``ad=as=0.19p``, ``pd=ps=1.38u``). The kit draws mismatch once per
instance, so a device drawn as one instance of many fingers would move as a whole, and
the mismatch rows would overstate its spread. A mirror group of 11 fingers ends on a
drain column, so the layout keeps its far dummy shorted on its own net, and the
schematic draws that dummy as MRDA and MRDB.

CC is split into two plates because the kit's Magic cap_cmim generator draws at most
30 um a side. The kit's resistor symbols compute their value with ``expr_eng()``, which
this xschem leaves unevaluated, so RF, RS and RB carry the same formula in ``expr()``.
The resistor lines of the LVS netlist carry their body as ``$SUB=VSS``.

Ports
-----

.. table:: Ports

   ==========  =========  ======================================================================
   Pin         Direction  Description
   ==========  =========  ======================================================================
   INP, INN    input      differential RF input, 50 ohm per side. The LNA sets its own DC level
                          of about 0.56 V, so the source must be AC-coupled.
   OUTP, OUTN  output     differential RF output at the same DC level
   IBIAS       input      reference current sunk out of the pin, 100 uA nominal
   VDD         supply     1.2 V
   VSS         supply     ground and substrate
   ==========  =========  ======================================================================

Benches
-------

The testbenches are the xschem schematics ``xschem/tb_*.sch``, netlisted into
``build/benches/`` as the decks that signoff runs. Each instantiates the LNA and a small
set of bench parts. The balun source is one AC source driving an ideal balun with a
noiseless 50 ohm resistor on each side (``noisy=0``). Ideal 1 uF capacitors block DC at
the input and towards the output port. Each output carries a 50 fF load, and the output
port is 50 ohm per side. The reference sink takes the corner's ``{ibias}``, and
``bench_wiring`` adds a wiring allowance at the LNA's pins when a run sets ``cwire_in``
and ``cwire_out``. signoff runs the extracted layout without an allowance, since its
routes are in the extraction.

.. table:: Benches

   ======  ================  ===========================================================
   Bench   Figures           Measurement
   ======  ================  ===========================================================
   dc      ``idd_ma``        all current from VDD at the operating point
   ac      ``gain_db``,      gain at 1 GHz and the -3 dB point against 0.1 GHz, with the
           ``bw_ghz``,       output port opened. S11 from 0.1 to 2 GHz with the loads
           ``s11_db``,       only, and again with the port terminated. S12 from 0.1 to
           ``s11_term_db``,  10 GHz, driven from the terminated output port.
           ``s12_db``
   noise   ``nf_db``         F = 1 + (added output noise)/(output noise of a 290 K
                             100 ohm source) at 1 GHz
   sparam  ``k_min``,        Rollett K from 10 MHz to 50 GHz of the two-port terminated
           ``s11_term_db``   in 50 ohm per side
   cm      ``k_min``,        both inputs driven in phase through 50 ohm per side (25 ohm
           ``k_min_ghz``,    common mode) and both outputs terminated the same way, with
           ``gain_db``       the loads and the allowance as in sparam. Rollett K of that
                             two-port from 10 MHz to 50 GHz and its frequency, then the
                             common-mode gain at 1 GHz with the output port opened.
   ip3     ``iip3_dbm``      tones at 1.00 and 1.01 GHz of -30 dBm available each, read
                             over a 100 ns window after 30 ns of settling at a 5 ps
                             maximum step, referred to the power available from the
                             source
   ======  ================  ===========================================================

signoff runs every bench with ngspice's KLU solver and ``rshunt=1e12`` (``[spice]`` of
``signoff/lna.toml``). SPARSE took over 25 minutes on one AC sweep of the extracted-device
netlist at slow_cold, where KLU gives the same figures in 17 s a sweep. Without 1e12 ohm
from every node to ground the extracted LNA finds no operating point at tt. ngspice has
no noise analysis with KLU, so the noise bench turns SPARSE back on for itself.

Against a 1 ps step with 50 ns of settling, the ip3 bench's 5 ps step and 30 ns move
IIP3 by -0.016 dB at tt and -0.034 dB at slow_hot, and cut a corner from 21.2 to 3.0
minutes with SPARSE. These runs used the schematic with one instance per finger
(``signoff sim signoff/lna.toml ip3 --schematic --corner tt,slow_hot``).

Bench calibration
~~~~~~~~~~~~~~~~~

``tests/test_bench_calibration.py`` runs each deck in plain ngspice with the LNA replaced
by a network of ``tests/cases/`` with a known answer. Every case must land within 0.2 dB
or 2% of its hand value, and each wrong twin must miss it. K is calibrated on
non-reciprocal VCCS two-ports with unequal port conductances, because a reciprocal
network would read the same K for a formula with abs(S12)^2 in its denominator. A swap of
S12 and S21 throughout leaves K unchanged, so the twin that must miss reads S21 from the
port-2 drive. ``make test`` writes the measured values to
``build/test/bench_calibration.txt``.

.. table:: Calibration cases, from ``make test``

   =======================  ===========  ========  ======  =====================================
   Network                  Figure       Measured  Hand    Wrong twin and its result
   =======================  ===========  ========  ======  =====================================
   supply_load              idd_ma       2.1       2.1
   rc_amplifier             bw_ghz       1.594     1.594
   shunt_feedback           s11_db       -7.686    -7.686  S11 read at the swapped port, -17.76
                                                           dB
   shunt_feedback           s11_term_db  -3.862    -3.862  input match read from the terminated
                                                           two-port, -3.86 dB against -7.69 dB
   series_resistor          s12_db       -3.807    -3.807  S12 read as S21 of the shunt-feedback
                                                           network, +5.79 dB against -19.78 dB
   series_resistor          k_min        1.100     1.1
   nonreciprocal_below_one  k_min        0.6006    0.6006  abs(S12)^2 in place of abs(S12 S21)
                                                           30.03, S21 from the port-2 drive
                                                           29.87, the maximum in place of the
                                                           minimum 4.599
   nonreciprocal_above_one  k_min        1.504     1.504   the same three twins, 15.04, 12.00
                                                           and 2.500
   shunt_feedback           k_min        1.632     1.632
   cross_coupled_below_one  cm k_min     0.2537    0.2537  common-mode bench driven and read
                                                           differentially, 3.507
   cross_coupled_above_one  cm k_min     1.510     1.510   the same twin, 6.020
   cross_coupled_above_one  cm gain_db   18.04     18.04   the same twin, 12.04 dB
   attenuator at 85 C       nf_db        6.726     6.726   circuit temperature taken as the
                                                           reference, 6.02 dB
   cubic                    iip3_dbm     1.243     1.240   tone taken as twice its amplitude,
                                                           7.26 dBm
   =======================  ===========  ========  ======  =====================================

A reference of 300 K in place of 290 K moves the noise figure by at most 0.15 dB for any
network, which is inside the 0.2 dB tolerance, so that twin cannot miss. The test checks
the shift itself instead.

Corners
-------

Every row holds at the specification's three corners and at three crossings of its
ranges that ``signoff/lna.toml`` adds as corners of our own. slow_cold is where the
schematic had its lowest bandwidth, and on the extracted LNA it has the lowest IIP3.
fast_hot has the highest supply current, and slow_hot_fast_passives the highest noise
figure. The project row ``supply_current_mismatch_hot`` holds every one of 20 mismatch
samples of the dc bench to 6 mA at fast_hot.

.. table:: Corners of ``signoff/lna.toml``

   ======================  =======  =======  ========  ========  ==========  =================
   Corner                  Process  VDD (V)  Temp (C)  Passives  IBIAS (uA)  Set by
   ======================  =======  =======  ========  ========  ==========  =================
   tt                      tt       1.2      27        typ       100         the specification
   slow_hot                ss       1.14     85        wcs       90          the specification
   fast_cold               ff       1.26     -40       bcs       110         the specification
   slow_cold               ss       1.14     -40       wcs       90          ours
   fast_hot                ff       1.2      85        bcs       110         ours
   slow_hot_fast_passives  ss       1.14     85        bcs       110         ours
   ======================  =======  =======  ========  ========  ==========  =================

We take IBIAS to come from a bandgap voltage over an rppd resistor, so it follows the
resistor corner. The range therefore allows wcs passives with 90 uA, typical passives
with 100 uA and bcs passives with 110 uA, each with any process, VDD from 1.14 to 1.26 V
and -40 to 85 C. A case with bcs passives and 90 uA, or wcs passives and 110 uA, lies
outside it. ``signoff/study.toml`` holds five crossings at the ends of that range that
are not corners, and ``make crossings`` runs every RF bench there once on the extracted
LNA (Results).

.. table:: Crossings of ``signoff/study.toml``

   ====================  =======  =======  ========  ========  ==========
   Crossing              Process  VDD (V)  Temp (C)  Passives  IBIAS (uA)
   ====================  =======  =======  ========  ========  ==========
   fast_hot_low          ff       1.14     85        bcs       110
   fast_hot_low_typical  ff       1.14     85        typ       100
   slow_hot_typical      ss       1.14     85        typ       100
   slow_hot_high         ss       1.26     85        wcs       90
   fast_slow_passives    ff       1.26     -40       wcs       90
   ====================  =======  =======  ========  ========  ==========

Over 300 mismatch samples at fast_hot the schematic draws 5.514 to 5.902 mA, with a
standard deviation of 0.059 mA around 5.734 mA (``signoff sim signoff/lna.toml dc
--schematic --corner fast_hot --samples 300``).

Study on the extracted devices
------------------------------

The schematic's devices miss the capacitance and resistance of their own layout, so we
size the LNA on its devices as drawn and extracted. ``layout/lna_devices.tcl`` draws four
cells. lna_mn holds MN1 and MN2 as two folded lomprim_mos devices, mirrored about the
cell's axis in one p+ ring, with the drain spines at the outer edges and both source
spines joined by a Metal3 bus on the axis. Metal3 straps with Via2 along their length
double every source bus. lna_mp does the same for MP1 and MP2 in one n-well ring. lna_mr
is the stacked mirror diode and lna_cn the lomprim_neutcap pair. ``make devices``
(``analyses/device_netlist.py``) extracts them with ``signoff extract`` and writes the
LNA netlist with the extracted cells in place of the model devices.

``make study`` (``analyses/lna_study.py``) runs the schematic and that netlist at five
corners with ``signoff sim --schematic``, and writes ``doc/reports/lna_study.txt``. The
RF benches carry an allowance of 30 fF per input and 25 fF per output for the routes
between the cells, and dc runs at 1.2 V. The study chooses CN, RS, the mirror and the
number of MN fingers, with the passives of the table in Circuit. The figures of the drawn
LNA are those of the signoff run in Results.

.. literalinclude:: reports/lna_study.txt
   :caption: Five corners, schematic and extracted devices, from ``make study``
   :start-after: Five corners, schematic and extracted devices, with the wiring allowance on the RF benches
   :end-before: CN sweep on the extracted devices

The extracted devices cost about 13% of bandwidth and under 0.1 dB of noise figure at
every corner. ``make device-split`` (``analyses/device_split.py``) splits the gate
capacitances of the chosen cells at the operating point, at VGS = VDS = 0.56 V for MN and
VSG = VSD = 0.6 V for MP.

.. table:: Gate capacitance of side A at 1 GHz, tt, in fF, from ``make device-split``

   =================================  ======  ======  ======  ======
   Part                               MN Cgd  MN Cgs  MP Cgd  MP Cgs
   =================================  ======  ======  ======  ======
   model, one instance of ng fingers  70.14   129.53  44.35   97.56
   per finger, less the model         12.05   -8.45   -3.18   -31.40
   wiring of the cell                 8.32    31.74   5.96    23.01
   total                              90.51   152.82  47.13   89.17
   =================================  ======  ======  ======  ======

The per-finger part is small because two effects of the kit's model card nearly cancel.
Single fingers add 33.5 fF of outer gate fringe to the Cgd of MN, since the card counts
it once per instance, and ``pre_layout=0`` on the extracted device lines takes 21.4 fF of
overlap off again. The two sides of each cell couple by under 0.7 fF.

The sweeps below run on the extracted devices with RS in. Less CN gives bandwidth and
input match and costs isolation. 28 fF is the smallest pair that lomprim_neutcap draws,
and we keep 30 fF, which leaves 1.9 dB of isolation under mismatch at tt. RS sets the
common-mode K at slow_cold and costs a little noise figure. 15 ohm leaves common-mode K
below 1, and we keep 30 ohm. The mirror of two groups of 11 fingers holds the supply
current under 6 mA at fast_hot under mismatch. Two groups of 10 pass 6 mA at fast_cold
and fast_hot, and two groups of 12 lose current, and with it bandwidth and noise figure,
at the slow corners.

.. literalinclude:: reports/lna_study.txt
   :caption: CN sweep with isolation under 20 mismatch samples at tt, then the RS and mirror sweeps, on the extracted devices, from ``make study``
   :start-after: CN sweep on the extracted devices with RS in, with the wiring allowance; 20 samples at tt
   :end-before: Attempts on the extracted devices

Bandwidth and noise figure trade against each other at slow_hot through the MN fingers, CN
and RF. More MN fingers buy noise figure and cost bandwidth, and so does a longer RF. Each
attempt changes the design as named and runs at slow_hot (SH), slow_cold (SC) and fast_hot
(FH) with the study's allowance, and again with 50 fF per input and 40 fF per output,
which the report's allowance column calls plan. We take MN of 170 fingers with CN of 30
fF, the row marked chosen, which holds bandwidth and noise figure with the study's
allowance. With 50 and 40 fF its bandwidth at slow_hot falls under 2 GHz. The drawn routes
hold less than the study's allowance (Layout), so the study's allowance is the one that
the layout must keep.

.. literalinclude:: reports/lna_study.txt
   :caption: Attempts on the extracted devices, from ``make study``
   :start-after: cwire_in=50f cwire_out=40f)

Floorplan
---------

``layout/lna_floorplan.tcl`` places the LNA's blocks at their drawn sizes,
mirror-symmetric about the vertical axis, and ``make floorplan`` prints each block's box
and the outline. The device cells are those of the study at the sizes of the table in
Circuit. The NMOS pair sits at the bottom centre with the PMOS pair above it, then the
mirror, CN, and the coupling capacitors with RB at the top. RF and RS sit beside the NMOS
pair, next to its outward drain spines, and each input runs up a 6 um channel over its
shield at the block's side. RF sits centred in a 2 um row at the top of the drain lane
with RS below the row, so RF's width can change without moving RS or any route. The
mirror is one cell of two unequal groups, so it sits on the axis rather than beside one
device.

.. table:: Placed blocks of the left side and the centre, in um, from ``make floorplan`` (the right-hand copies mirror x)

   =========================  =======  ======  =======  =======  ==========
   Block                      x0       y0      x1       y1       Area (um2)
   =========================  =======  ======  =======  =======  ==========
   CC, two 25 um plates       -30.000  57.260  -3.800   110.260  1388.6
   RB                         -2.700   57.080  -1.300   72.300   21.3
   input shield               -33.605  0.500   -28.605  56.600   280.5
   lna_cn                     -8.660   42.560  8.660    55.260   220.0
   lna_mr                     -9.215   34.480  9.215    40.560   112.1
   lna_mp in its n-well ring  -24.205  20.300  24.205   30.980   517.0
   RF                         -26.785  15.190  -22.415  17.410   9.7
   lna_mn in its p+ ring      -20.625  2.470   20.625   17.330   613.0
   RS                         -24.185  7.100   -22.415  14.500   13.1
   outline                    -35.105  0.000   35.105   111.260  7811.6
   =========================  =======  ======  =======  =======  ==========

The outline is 70.21 um by 111.26 um, against the 10000 um2 of the core_area row, and the
routed LNA keeps it. The supply channel between the PMOS pair and the mirror is 3.5 um, so
that the buried n-layers under lna_mp and lna_mr stay the 3.2 um apart that the kit's rule
NBL.c asks while the two wells are on separate nets in the floorplan cell. In the routed
LNA the Metal3 VDD strap on the axis joins them.

Layout
------

``layout/lna.tcl`` draws the whole LNA on the floorplan and routes it, mirror-symmetric
about the vertical axis. Its routes are measured on the blocks at the sizes in Circuit,
and the build stops with a message when a block is drawn at another size. ``make
build/gds/lna.gds`` builds it with Magic, and ``scripts/resistor_layers.py`` then adds the
EXTBlock that Magic leaves off rppd and rhigh, and the nSD that it leaves off rhigh.
signoff signs the LNA off as a cell of ``signoff/lna.toml`` with RC parasitics, against
the LVS netlist of ``xschem/lna.sch``, and lvs matches its rppd and rhigh lines with their
bodies.

.. table:: Routes of side 1 (side 2 mirrors them)

   ========  ===================================================================================
   Net       Route
   ========  ===================================================================================
   INP       A Metal4 trunk, doubled on Metal5, runs over the input shield, with the pin where
             it meets a 2 um lane on Metal3 to Metal5 in the pair channel. Metal1 and Metal2
             double the MN gate spine, and Metal3 joins its top to the lane. TopMetal1 leads
             from the lane to the CC top plates, a Metal4 run with a via stack reaches RF's far
             head, and Metal3 leads to the CN branch.
   DP        Metal3 runs from the MN drain spine to the near heads of RF and RS and up to the MP
             drain spine, and Metal2 runs on up to the CN branch of the opposite input.
   OUTP      A Metal2 stub leaves the far head of RS and carries the pin.
   PGATE1    Metal5 joins the CC bottom plates and RB's lower head. A column on Metal4 and
             Metal5 drops to the PMOS gate lane, which runs on Metal2 to Metal4 to the MP gate
             spine. Metal1 and Metal2 double that spine.
   IBIAS     The mirror's gate and drain rise to Metal5 columns, and a Metal3 lane runs to the
             axis and up it to the upper heads of both RB, with the pin on the axis.
   VDD, VSS  The source buses of lna_mp and lna_mn run along the axis to their rings and pins.
             VDD also feeds the mirror's source.
   ========  ===================================================================================

``make wiring-budget`` gives the routing capacitance of each pin beyond the
device cells' own, against the study's allowance (:doc:`checks`, Wiring budget).

.. table:: Wiring budget of the routed LNA in fF, from ``make wiring-budget``

   ==================  =======  ==========  =========
   Net                 Routing  Cells' own  Allowance
   ==================  =======  ==========  =========
   INP                 21.1     30.1        30
   OUTP                1.4      0.0         25
   DP                  4.8      47.9        25
   DP and OUTP         6.2      47.9        25
   INP to DP and OUTP  1.96     9.0         2
   ==================  =======  ==========  =========

INN, OUTN and DN read within 0.13 fF of their pairs. The coupling from each input to its
own output side holds its allowance by only 0.04 fF.

Results
-------

``signoff run signoff/lna.toml`` simulates every row on the extracted LNA at the six
corners, and every row holds at every corner, the stretch rows included. signoff's drc,
lvs and pex pass on the routed LNA. ``make signoff-table`` generates the table
below from that run's ``values.csv``. slow_hot_fast_passives and slow_hot are the tight
corners for noise figure, slow_hot for bandwidth and input match, and slow_cold for IIP3.
IDD is the supply current row, taken at 1.2 V at every corner, and the core area is
signoff's ``lna.area_um2``.

.. literalinclude:: reports/lna_signoff.txt
   :caption: ``doc/reports/lna_signoff.txt``, from ``make signoff-table`` after ``signoff run signoff/lna.toml``

``make crossings`` ran every RF bench once at the five crossings on the same extracted
netlist. slow_hot_high, at 1.26 V with wcs passives, has the lowest bandwidth of the
range, 2 MHz under slow_hot's.

.. literalinclude:: reports/crossings.txt
   :caption: ``doc/reports/crossings.txt``, from ``make crossings``

Noise margin
------------

The noise figure is at most 3.9 dB, 0.1 dB inside its 4 dB limit, at every corner and
crossing. The tight case is slow_hot_fast_passives. It has fast_hot's bias of 110 uA,
whose 20 mismatch samples already reach close to 6 mA at fast_hot, so more current is not
available there.

The noise breakdown of :doc:`analyses` (``make noise-breakdown``) splits the output noise
at slow_hot and slow_hot_fast_passives by device group. Of the LNA's own noise, MP and MN
make the largest parts, then RF, the wiring resistance and RS. The levers, ranked by what
they can give at slow_hot_fast_passives, are RF against the input match, the split of the
same current between MN and MP, the wiring resistance of the input and PMOS gate routes,
and a bias that depends less on the resistor corner. The last helps only the wcs corners.

A larger RF carries less noise current into the input and raises the gain, at the cost of
input match and bandwidth. bcs passives lower RF with the sheet resistance, which is why
RF's share is highest at slow_hot_fast_passives. ``make noise-margin`` edits RF's width,
and CN, in the extracted netlist of the drawn LNA, and runs every RF bench at every
corner, 20 mismatch samples of the supply current at fast_hot, and IIP3 at slow_cold,
where it is lowest.

.. literalinclude:: reports/noise_margin.txt
   :caption: ``doc/reports/noise_margin.txt``, from ``make noise-margin``
   :lines: 1-13

We draw RF 1.82 um wide at its 3.15 um length, 1.10 times the value of a 2 um bar. It meets the
noise figure target at every corner and keeps IIP3 above 0 dBm at slow_cold. A narrower RF
gives more noise margin but takes IIP3 below 0 dBm and bandwidth closer to 2 GHz. An RF of
the same value drawn 2 um wide and 3.655 um long gives the same noise figure and bandwidth
within 0.002 dB and 0.002 GHz, but it would widen the drain lane. Fewer CN units return
bandwidth but cost isolation and K, and a new split between MN and MP would need new
device rows and routes, so we take neither. The wiring resistance adds about a third of
RF's share and stays as routed.

The no_neutralisation fault leaves CN out of the schematic, and lna_cn and its routes out
of the layout, and must fail the isolation row. ``scripts/no_neutralisation.sh`` prints
the isolation and K_min of the patched copy beside the clean figures at every corner in
CI. On the drawn LNA it gives -14.78 dB at slow_hot and -14.88 dB at
slow_hot_fast_passives without CN, and -15.09 dB or lower at the other four corners, so
the catch rests on the two hot slow corners by 0.22 and 0.12 dB. The column S12 no CN of
the attempts report drops CN's unit capacitors from the netlist but keeps their routes, so
it reads better than the patched layout, and only the patched copy judges the catch.

Datasheet
---------

The LNA's datasheet is ``doc/datasheets/lna.md``, written by ``make datasheet`` with CACE
2.13.0. ``cace/generate.py`` writes its source ``cace/lna.yaml`` from
``signoff/lna.limits.toml`` and ``signoff/lna.toml``, with the pins, the corners and every
row with its limit and unit. Each corner is one section of the generated
``cace/corners.lib``, which loads the kit's model sections as signoff's runs do and sets
the temperature, VDD and IBIAS. The rows with samples use the mismatch sections with seeds 1
to 20, the seeds of signoff's samples. The templates ``cace/templates/tb_*.sch`` are the
benches above with their bench parts and control code, a header that loads the corner, the
DUT and the options of ``[spice]``, and lines that write each figure for CACE.

CACE characterises two views, its own xschem netlist of ``xschem/lna.sch`` and
``build/extracted/lna.spice`` from ``signoff extract``. The extracted netlist is copied in
newer than the layout, so that CACE extracts nothing of its own. Every figure comes from
CACE except the core area. Magic does not read the prBoundary layer, so CACE's magic_area
reads 7377 um2, and the row takes signoff's figure. DRC and LVS stay with signoff. At tt
every extracted figure must agree with signoff's within 0.2 dB for rows in dB and dBm and
within 2% for the others (``analyses/datasheet_compare.py``). CI runs the rows without
mismatch or two tones at tt with ``make datasheet-check``.

Open items
----------

``signoff/pending`` lists every open row. The coupling from each input to its own output side lies just inside its
wiring allowance (Layout), and only the two hot slow corners catch the no_neutralisation
fault (Noise margin). No run measures the offset that a horizontal process gradient
leaves across the mirror-symmetric layout (:doc:`design_review`, finding 24).
