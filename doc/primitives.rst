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
     - finger width in um, 0.47 to 10 in steps of 0.01. The lower limit is the
       narrowest finger whose source and drain straps meet the kit's minimum Metal1
       area (M1.d, 0.09 um2).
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
parameter and the limit, and no GDS is written. For example ``w 0.46`` gives
``lomprim: w = 0.46 um is under the minimum of 0.47 um``.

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

Differential pair
-----------------

``lomprim_diffpair`` (``layout/lomprim_diffpair.tcl``) draws two matched sg13_lv_nmos
or sg13_lv_pmos devices A and B with a common source, interdigitated in one diffusion
row or in several folded rows. The unit of the pattern is two fingers around one drain
column, source, gate, drain, gate, source, so every unit holds one finger of each
current direction. Pattern ABBA repeats A B B A units along the row and is
common-centroid in every row. Pattern ABAB alternates the units and is only
interdigitated. With 8 fingers per device in one row, ABBA gives the finger order
AABBBBAAAABBBBAA. Dummy fingers sit at both ends of every row, so every active finger
has poly at the same pitch on both sides and unbroken diffusion under its contacts.

The row is the row of ``lomprim_mos``, and the generator calls that file's procedures
for it. ``plan`` places the columns and fingers at the same 0.51 um pitch (L + 0.38 um),
``contact_stack`` and ``column`` draw the contacts, Metal1 straps and Via1 of every
column, ``dummy_gate`` draws a dummy whose gate pad lands on the source bus, and
``check_device`` checks type, W and L. These procedures were factored out of
``lomprim_mos`` without changing its drawing, and the five MOS reference instances
build the same GDS as before (``strmcmp`` on the files built before and after) and
still pass drc, lvs and pex.

Each gate finger has a poly pad at both ends, with room for a contact on a near and
on a far Metal1 track. GA takes the near track on the drain side and the far track on
the source side, and GB the other two, so every finger of either device has one near
and one far contact and the same poly. Both tracks on each side run the whole row.
GA's tracks end in a Metal1 spine on the left and GB's in one on the right. Source
columns run down on Metal2 to the source bus, as in ``lomprim_mos``. Drain columns of
both devices run up on Metal2 across two Metal3 drain tracks, DA nearer the row and DB
beyond it, and each column has its Via2 on its own device's track. Every drain column
therefore has the same metal, and only the via differs.

Folded rows are mirrored as in ``lomprim_mos``, so that neighbouring rows share a
source region or a drain region. In a shared source region the dummy gate pads of both
rows fall on the same spot and join. Metal4 spines join the drain tracks of all drain
regions (DA on the left, DB on the right) and the source buses (in the middle, through
Via2 and Via3).

.. list-table:: Parameters
   :header-rows: 1
   :widths: 14 12 50

   * - Parameter
     - Default
     - Meaning and limit
   * - ``type``
     - ``n``
     - ``n`` for sg13_lv_nmos, ``p`` for sg13_lv_pmos, which gets an n-well as in
       ``lomprim_mos``
   * - ``w``
     - 1.0
     - finger width in um, 0.47 to 10 in steps of 0.01. Below 0.47 um the Metal1 strap
       of a column is under the kit's minimum Metal1 area of 0.09 um2 (M1.d).
   * - ``l``
     - 0.13
     - gate length in um, 0.13 to 10 in steps of 0.01
   * - ``fingers``
     - 8
     - fingers of each device. Divided by ``rows``, it must be a multiple of 4 for
       ABBA and of 2 for ABAB, so that every row holds whole pattern groups.
   * - ``pattern``
     - ``ABBA``
     - ``ABBA`` (common-centroid) or ``ABAB`` (interdigitated)
   * - ``dummies``
     - 1
     - dummy fingers at each end of every row, 0 or more. Their gates and both sides
       of their diffusion are on S.
   * - ``rows``
     - 1
     - rows the fingers are folded into, which must divide ``fingers``
   * - ``x``, ``y``
     - 0
     - lower left corner of the drawing, on the 0.005 um grid

A parameter outside these limits stops the generator with a message that names the
parameter and the limit, and no GDS is written. For example ``fingers 6`` gives
``lomprim: fingers = 6 over rows = 1 gives 6 per device in a row, and pattern ABBA
needs a multiple of 4``, and ``pattern AABB`` gives ``lomprim: pattern must be one of
ABBA, ABAB, got 'AABB'``.

The ports are GA and GB on the Metal1 gate spines. In one row DA and DB are the Metal3
drain tracks and S is the Metal2 source bus. In folded rows DA, DB and S are the
Metal4 spines. The body is the substrate for an NMOS and the n-well for a PMOS, tied
by the guard ring around the pair.

Reference instance
~~~~~~~~~~~~~~~~~~

``lomprim_diffpair`` is an NMOS pair with 8 fingers of 1 um at L = 0.13 um per device,
pattern ABBA, one dummy at each end, in one row inside a p+ guard ring to VSS with
0.5 um between the pair and the ring. The row holds 16 active fingers and 2 dummies.
The drawing is 10.35 um by 4.25 um, of which 1.40 um is the source region below the
row and 1.85 um the drain region above it. The schematic ``xschem/lomprim_diffpair.sch``
has two sg13_lv_nmos, MA and MB, with ports DA, DB, GA, GB, S and VSS.

.. list-table:: Reference instance
   :header-rows: 1
   :widths: 22 34 14 14

   * - Cell
     - Drawing
     - Area (um2)
     - Wiring (fF)
   * - lomprim_diffpair
     - 2 x 8 fingers of 1 um, ABBA, 12.41 um by 6.31 um in its ring
     - 78.31
     - 21.47

The area is signoff's ``lomprim_diffpair.area_um2`` and the wiring capacitance its
``lomprim_diffpair.wiring_fF``, from ``signoff run signoff/lna.toml`` on the commit
that added this section, with ``parasitics = "rc"``. The cell passes drc, lvs (2 devices and
6 ports match) and pex with 159 wiring resistors.

Summed by net from the same extracted netlist, the wiring treats the two devices
alike where the signal sees it. Drain to own gate is 0.321 fF for A and 0.317 fF for
B, and drain to source 2.385 fF and 2.309 fF. Gate to source is 1.322 fF for GA and
0.994 fF for GB, because the dummies on S stand next to A's end fingers, which ABBA
puts at both ends of the row. The same pair drawn with ``dummies 0`` and extracted in
the same way has 0.97 fF and 0.87 fF. The largest single coupling is 5.06 fF between
GA and GB, where their tracks run side by side and each track crosses the other
device's gate pads.

The same generator with 8 fingers per device in 2 rows, 6 in 3 rows with ABAB and
2 dummies, 4 fingers of 0.47 um with no dummies, 4 fingers of 10 um at L = 1.3 um, and
a PMOS with 8 fingers in 2 rows at L = 0.2 um passes drc and lvs in its ring
(``tests/test_diffpair_generator.py``).

Mismatch
~~~~~~~~

The bench ``xschem/tb_diffpair.sch`` (``build/benches/tb_diffpair.spice``) holds both
drains at ``{vdd}``, gate B at 0.9 V and draws a tail current of twice ``{ibias}``
from S, which is 100 uA per device at tt. It sweeps gate A against gate B from -40 to
40 mV in 0.5 mV steps and prints ``offset_mv``, the voltage of GA over GB at which
both drains carry the same current. It also prints the drain current, gm and gm/Id at
that point. ``signoff/study.toml`` holds the bench and a stretch row on the
standard deviation of ``offset_mv`` over 20 samples, with a limit of 11 mV, twice the
hand estimate below.

.. list-table:: Input offset on the extracted netlist at tt
   :header-rows: 1
   :widths: 40 16 16 16

   * - Run
     - Sigma (mV)
     - Mean (mV)
     - Worst (mV)
   * - 20 samples, seeds 1 to 20
     - 5.66
     - 1.20
     - 15.75
   * - 300 samples
     - 5.37
     -
     - 16.66
   * - no mismatch
     -
     - -0.050
     -

The rows come from ``signoff sim signoff/study.toml diffpair --samples 20``,
``--samples 300`` and ``--samples 0``, on signoff's extracted netlist. At the balance
point gm is 1.124 mS and gm/Id 11.24 per volt. The mean of the 20 samples is within
one standard error (1.27 mV) of zero, and the worst sample is 2.8 sigma. The offset
without mismatch, 50 uV, comes from the wiring resistance of the extracted netlist.

We estimate the offset from the kit's mismatch model. ``sg13g2_moslv_mismatch.lib``
sets ``sg13g2_lv_nmos_delvto_mm = 0.0039``, and ``sg13g2_moslv_mod_mismatch.lib``
applies it to every instance as a threshold shift with a sigma of
0.0039 V / sqrt(m l w) in um, so A_VT is 3.9 mV um. By Pelgrom's law the threshold
sigma of one device is 3.9 mV / sqrt(8 um x 0.13 um) = 3.82 mV, and the difference of
the pair 5.41 mV. The same files give the mobility factor (``factuo_mm = 0.005``,
scaled in the same way), and width and length deviations of 4 nm and 2 nm
(``dw_mm``, ``dl_mm``) for every instance. Magic extracts each finger as an instance of
its own, so the length and width terms average over 8 fingers. Referred to the input
through gm/Id = 11.24 per volt, with the current taken as proportional to W/L, they add
the following.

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

The 20-sample sigma of 5.66 mV is 3% above the estimate of 5.49 mV, and the 300-sample
sigma of 5.37 mV 2% below it. With 20 samples the sigma has a relative standard error
of about 16%, so an estimate off by a factor of 2 would lie far outside the spread of
the run. The schematic draws one length deviation for each whole device instead of
one for each finger, which raises its length term to 1.94 mV and its estimate to
5.78 mV. ``signoff sim signoff/study.toml diffpair --samples 20 --schematic``
gave 5.63 mV.

Tests
~~~~~

``tests/test_diffpair_generator.py`` tries every parameter limit with the last value
accepted and the first refused, an unknown pattern (``AABB``, ``ABCD``, lower case and
empty), garbled and missing values and an unknown parameter. It checks the finger
order of both patterns, that Magic writes a GDS for four variants and none for a
refused parameter, that the reference instance labels its six ports on Metal1,
Metal2 and Metal3 in the top cell, and that the five variants above pass signoff's
drc and lvs.

Gate analysis
-------------

``scripts/gate_analysis.py`` measures the gate resistance Rg and the gate-drain
capacitance Cgd of an extracted MOS reference instance in plain ngspice, with the kit's
models at ``mos_tt`` and 27 C, and compares both with hand values. ``make gate-analysis``
runs ``signoff extract signoff/lna.toml`` on lomprim_nmos16, lomprim_nmos16_1end and
lomprim_nmos200 and then the script. It judges the two 16-finger instances, and it
measures the 200-finger one without judging it, because the hand value of the gate bus
holds for one row only. The command exits with 1 on a miss and with 2 when it cannot
run, for example on a missing or garbled netlist or a missing kit file.

Operating point and measurement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We bias every device at VGS = VDS = 0.56 V, the LNA's input and output level, since MN is
diode-connected through RF at DC. Rg comes from Re(Zin) at the gate with the drain
AC-shorted, and Cgd is -Im(Y12)/(2 pi f), the gate current per unit drain voltage with
the gate AC-grounded. Both are read at 1 GHz from a sweep of 0.5 to 2 GHz, and each must
stay within 2% of its 1 GHz value over the sweep. They moved by less than 0.005%.

Re(Zin) also holds the series resistance of the source and drain, which the model
carries itself (``rsw1``) and the extracted wiring adds. We therefore compare three
runs of each netlist. The full run has every finger's poly in place, the wiring run
leaves the poly out, and the shorted run also joins every node of the gate net into G.
Rg is the full run's Re(Zin) less the shorted run's, and the difference between full
and wiring is the added poly. The shorted run reads 9.11 ohm on both 16-finger
instances, which is more than their Rg. The extracted capacitors on the gate net are
left out of these three runs, so that the whole gate current reaches the devices. With
them in place, part of the gate current flows into wiring capacitance, and two more
runs give the gate network's part of Re(Zin) in that case, which we report beside Rg.
Cgd comes from a sixth run on the extracted netlist as it is.

Each run is a deck of its own in ``build/sim/gate_analysis/CELL-Nend/RUN/``, beside a
copy of the kit's ``.spiceinit``, with ``.lib cornerMOSlv.lib mos_tt`` and one ngspice
thread.

Poly resistance
~~~~~~~~~~~~~~~

Magic's SG13G2 extraction gives each poly contact 15 ohm and the poly itself no
resistance. The ``sg13_lv`` models run with ``rfmode = 0``, which selects a model card
without gate resistance. The ``rfmode = 1`` card carries ``rshg`` = 3 ohm per square
and ``rgo`` = 40 ohm, and we do not use it. We therefore add the poly of every
finger from the drawn geometry. The sheet resistance is 7.0 ohm per square, the target
for salicided n+ gate polysilicon (RSNRSIL, 6.2 to 7.8) in the SG13G2 Process
Specification, Rev. 1.2, section 2.7. The script reads the same value from GatPoly's
RPSQ in the kit's ``libs.tech/parasitics/itf/sg13g2_typ.itf``. The 15 ohm contact is
RCM1NPLY in section 2.14 and the 0.110 ohm per square of Metal1 is RSMET1 in section
2.13 of the same specification, and the script reads both from Magic's
``ihp-sg13g2-extract.tech``.

Each finger is split into 6 sub-devices of W/6 = 0.167 um in parallel, the most that
keeps them at or above the model's least width of 0.15 um (``wmin`` of the kit's
``sg13_lv_nmos``). Each sub-device sits at the middle of its section of poly, whose
resistance is Rsh (W/6)/L = 8.97 ohm. A pad stub lies between the diffusion and each contact.
It is 0.09 um of finger poly at L and then 0.07 um of the 0.30 um pad, 0.926 squares
or 6.48 ohm. A two-ended finger is fed at both ends from its gate node in the extracted
netlist, where Magic joins both contacts of a finger. A one-ended finger is fed at its
contact and open at its far end. The ladder is a second computation of the distributed
gate, and its result lies within 3.2% of the closed formula below.

Hand values
~~~~~~~~~~~

The hand value of Rg adds four parts for n fingers and e contacted ends. The channel
poly is Rsh W/(3 n L) one-ended and Rsh W/(12 n L) two-ended. The pad stubs give
6.48 ohm/(n e) and the contacts 15 ohm/(n e). The Metal1 gate bus is 0.16 um wide and
runs from the gate spine past the dummy to the first finger and then on at the 0.51 um
finger pitch. Every finger draws the same current, so each segment of the bus carries
the fingers beyond it and the bus counts r (n - 1)(2n - 1)/(6n) for a segment of r
ohm, plus the lead. Two-ended instances have two buses in parallel. The hand value of
Cgd is the sum of ``cgd`` and ``cgdol`` of every device at the operating point, plus the
extracted capacitance between the gate and drain nets.

.. list-table:: Hand value of Rg in ohm
   :header-rows: 1
   :widths: 24 14 14 14 14 14

   * - Cell
     - Channel poly
     - Pad stubs
     - Contacts
     - Metal1 bus
     - Total
   * - lomprim_nmos16
     - 0.280
     - 0.203
     - 0.469
     - 1.210
     - 2.162
   * - lomprim_nmos16_1end
     - 1.122
     - 0.405
     - 0.938
     - 2.420
     - 4.884

Results
~~~~~~~

.. list-table:: Gate analysis of the 16-finger instances, 1 GHz
   :header-rows: 1
   :widths: 22 34 12 12 10

   * - Cell
     - Figure
     - Measured
     - Hand
     - Ratio
   * - lomprim_nmos16
     - Rg, extracted contacts and wiring (ohm)
     - 1.816
     - 1.679
     - 1.081
   * - lomprim_nmos16
     - Rg, added poly (ohm)
     - 0.499
     - 0.483
     - 1.032
   * - lomprim_nmos16
     - Rg, total (ohm)
     - 2.314
     - 2.162
     - 1.070
   * - lomprim_nmos16
     - Cgd (fF)
     - 8.985
     - 8.983
     - 1.000
   * - lomprim_nmos16_1end
     - Rg, extracted contacts and wiring (ohm)
     - 3.463
     - 3.358
     - 1.031
   * - lomprim_nmos16_1end
     - Rg, added poly (ohm)
     - 1.542
     - 1.527
     - 1.010
   * - lomprim_nmos16_1end
     - Rg, total (ohm)
     - 5.005
     - 4.884
     - 1.025
   * - lomprim_nmos16_1end
     - Cgd (fF)
     - 8.578
     - 8.575
     - 1.000

Every figure in the table comes from ``make gate-analysis`` on the commit that added
this section, and every row passes the 25% tolerance. The Cgd hand values hold 7.736 fF
from the model on both instances, and 1.247 fF (two-ended) and 0.840 fF (one-ended) of
extracted gate-drain wiring. The model's 0.48 fF per um of width at this bias lies above
the 0.36 fF/um that section 2.1 of the process specification lists as the NMOS Miller
capacitance (CMILLERN).

The comparison tells the variants apart. Given as two-ended, the one-ended netlist
measures 3.962 ohm against 2.162 ohm (ratio 1.833), and the two-ended netlist given as
one-ended measures 3.358 ohm against 4.884 ohm (ratio 0.687), both from
``python3 scripts/gate_analysis.py --two-ended build/extracted/lomprim_nmos16_1end.spice
--one-ended build/extracted/lomprim_nmos16.spice``. An error of a factor of 2 in either
the ladder or the hand formula would show in the added poly row as a ratio near 2 or
0.5.

The two variants
~~~~~~~~~~~~~~~~

Contacting the gates at both ends lowers Rg of the 16-finger device by a factor of 2.16,
from 5.005 ohm to 2.314 ohm. By the hand values, the channel poly falls by four and the
contacts, pad stubs and bus by two, and the Metal1 gate bus is the largest part in both
variants, larger than all the poly.
With the gate net's extracted capacitance in place, the gate network adds 4.618 ohm
(one-ended) and 2.074 ohm (two-ended) to Re(Zin). The second gate bus and its pads add
0.41 fF of extracted gate-drain wiring, so the two-ended device has 4.7% more Cgd.

The LNA's MN
~~~~~~~~~~~~

On lomprim_nmos200, 200 two-ended fingers in 5 rows of 40, the same command measures
Rg = 0.955 ohm, of which the added poly is 0.040 ohm and the extracted contacts and
wiring 0.915 ohm, and Cgd = 112.2 fF. With the gate net's capacitance in place the gate
network adds 1.039 ohm to Re(Zin). In the shunt-feedback stage a noise voltage in
series with the gate reaches the output much as one in series with the source does, so
against the 50 ohm source of each side this Rg adds about 1.9% to the source's noise and
raises the noise figure by less than 0.1 dB. It barely touches the input match, because
it sits in series with a gate capacitance whose reactance at 1 GHz is several hundred
ohm.

"W-Band CMOS Amplifiers Achieving +10 dBm Saturated Output Power and 7.5 dB NF",
section III.A, keeps the fingers near 1 um and contacts every gate on both sides,
because the gate resistance limits fmax and enters the noise figure. Our fingers follow
it. At 1 GHz and with 200 fingers in parallel the poly part is small, and the
16-finger pair suggests that contacting one end only would make Rg up to about twice as
large. The extracted contacts and wiring make 96% of Rg in MN, almost all of it gate
wiring, so a wider gate bus or spine in the LNA layout lowers Rg more than any change in
the finger.

Tests
~~~~~

``tests/test_gate_analysis.py`` runs the script on fixed copies of both extracted
netlists in ``tests/cases/``. Both must pass, and each swapped variant must miss. Copies
of the one-ended netlist with a resistor in series with G, or with the gate network's
resistors scaled, land Rg at ratios 1.260 and 0.740, which miss, and at 1.240 and 0.760,
which pass. Capacitors to nodes that the hand sum does not see, or that the AC run does
not see, do the same for Cgd. The tolerance, the flatness and the overall verdict are
also tested on made-up results, with the miss in either variant. A garbled, truncated,
empty or missing netlist, a netlist with no finger on G, and a missing kit end in exit
code 2.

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

The analysis below lists the parts of this estimate, 99.8 fF in all, and compares it
with the extracted netlist, which gives 87.7 fF between PLUS and MINUS.

The extraction is 12% under the estimate, and the slots account for it. Magic counts
a plate edge's fringe only onto the other layer's area beyond that edge, and aligned
slots leave no such area, so the 14.4 fF along the slots is missing from its netlist.
Its overlap term, 67.225 aF/um2, agrees with ours.

The Metal3 plate is the one nearest the substrate, so PLUS also carries 17.2 fF
straight to the substrate and most of the coupling to the strips, against 5.3 fF on
MINUS. With MINUS and the substrate at ground, PLUS sees 118.1 fF in the AC run of the analysis below.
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

Slotted capacitor analysis
~~~~~~~~~~~~~~~~~~~~~~~~~~

``scripts/slotcap_analysis.py`` measures C, series R and Q of the extracted
``lomprim_slotcap`` and ``lomprim_cmim_ref`` and compares them with hand estimates.
``make slotcap-analysis`` builds both cells, runs ``signoff extract signoff/lna.toml
lomprim_slotcap lomprim_cmim_ref`` and then the analysis. The analysis reads the
geometry of both reference instances from ``scripts/slotcap_params.tcl``, which merges
the parameters of ``layout/reference.tcl`` with each generator's defaults and drawing
constants, so every estimate follows the drawn cell.

Each netlist runs in plain ngspice with the kit's ``.spiceinit``, ``cornerCAP.lib``
at cap_typ, one thread and a run folder of its own under
``build/sim/slotcap_analysis/``. PLUS is driven with 1 V of AC. MINUS is held at
ground by a 0 V source, and so is the substrate node, which the extracted netlist
ties to ground itself. The floating Metal1 strips stay floating with their extracted
capacitances. We take Y as the current in MINUS over the voltage on PLUS, which is the
series branch between the two ports and leaves out what PLUS and MINUS carry to the
substrate. Then C = Im(Y)/(2 pi f), Z = 1/Y, the series R is Re(Z), and
Q = -Im(Z)/Re(Z). The run also prints the capacitance seen at PLUS with everything
else at ground.

Each comparison passes when the measured figure is within 25% of the estimate at both
1 GHz and 5 GHz. The script prints every point with its ratio and judges each row by
its worst point. It exits 1 on a miss that is not listed, and 2 when it cannot read
the geometry, a netlist or the kit, or when ngspice fails. GNU make turns either code
into its own exit 2, and its message ``Error 1`` or ``Error 2`` keeps the script's
code. The one listed miss is the series R of the slotted capacitor as Magic extracts
it, which is printed with its figures on every run.

Estimates
^^^^^^^^^

The process figures come from the SG13G2 Process Specification, Rev. 1.2
(2023_12_20), at their target values. They are the relative permittivity 4.1 (Fig.
1.1.2 in section 1.1), the 0.54 um of TILD3 and TILD4 and the 0.49 um of TMET3 to
TMET5 (section 2.16), 88 mohm per square for RSMET3 to RSMET5 (section 2.13), 9 ohm
per via for RVIA3 and RVIA4 (section 2.14), and 1.5 fF/um2 with 40 aF/um of perimeter
for the MIM (CMIMA and CMIMP, section 2.12). The permittivity and thickness give
67.2 aF/um2 per gap, against 68 aF/um2 for CAMET3/4 and CAMET4/5 in section 2.17.

The capacitance estimate of the slotted capacitor is the parallel-plate and fringe
model of the reference instance above. Per gap it counts the overlap, both long edges
of every slot, the two aligned outer edges along the signal (2 l), and the two edges
where one plate runs on into its tab (2 w). The Metal4 island of PLUS also faces the
MINUS plate across its 0.6 um gap, which adds a side wall of eps t/s over the plate
width.

The series resistance estimate takes the displacement current as uniform along the
plates. A plate fed from one end then gives a third of its end-to-end resistance,
which is 88 mohm per square over the two solid 1 um frames and the 31.5 um of strips
between them. MINUS is the Metal4 plate alone, fed from the right. PLUS feeds the
Metal3 plate directly and the Metal5 plate through the island, with one column of
Via3 and one of Via4. We count 80 vias in each column from Magic's cut rule for the
drawn via box, as in the GDS. The two gaps have the same capacitance, so they and not
the resistances split the current between the PLUS plates. Each branch carries half
of it and the two branches add as a quarter of their sum.

.. list-table:: Estimates for the reference instances, from ``make slotcap-analysis``
   :header-rows: 1
   :widths: 46 14

   * - Part
     - Value
   * - slotted capacitor, overlap of two gaps
     - 80.873 fF
   * - fringe along the slots
     - 14.354 fF
   * - fringe at the aligned outer edges
     - 1.602 fF
   * - fringe where one plate runs on
     - 1.970 fF
   * - Metal4 island side wall
     - 0.978 fF
   * - slotted capacitor, C estimate
     - 99.778 fF
   * - Metal4 plate (MINUS), a third of 0.1684 ohm
     - 0.0561 ohm
   * - Metal3 and Metal5 plates (PLUS), a quarter of a third each
     - 0.0281 ohm
   * - Via3 and Via4 columns of 80 vias, a quarter
     - 0.0563 ohm
   * - Metal3, Metal4 and Metal5 tabs between the vias and the plates, a quarter
     - 0.0017 ohm
   * - slotted capacitor, series R estimate
     - 0.1421 ohm
   * - MIM reference, 8.11 um square at CMIMA and CMIMP
     - 99.956 fF
   * - MIM reference, R1 of the kit's cap_cmim and Magic's two wiring resistors
     - 0.1501 ohm

The MIM reference's series resistance has no estimate from the specification. Its
reference is what the netlist itself holds, the 55 mohm resistor R1 inside the kit's
cap_cmim subcircuit and the 23.8 mohm and 71.3 mohm that Magic extracts on the
TopMetal1 lead and the Metal5 plate. That row checks the measurement on a real netlist
with a resistance in it.

Series resistance in the netlist
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Magic writes no resistor for the slotted capacitor, so its extracted netlist has a
series R of almost nothing. The small negative value comes from the 1 mohm resistor
that ties the substrate node to ground. That row is the listed miss. Like the gate
analysis for poly, we therefore also run a copy of the netlist with the plate and via
resistance added from the drawn geometry. In that copy the capacitance comes from
Magic and the resistance from our drawing and the specification. The capacitors that
Magic writes straight between PLUS and MINUS (86.652 fF) are removed, split equally
between the two gaps and spread over 40 segments along each plate in proportion to the
metal width of each segment. Each plate becomes a ladder of 40 resistors from its
sheet resistance, PLUS feeds the Metal3 ladder at its left end and the Metal5 ladder
through the via columns and tabs, and MINUS leaves the Metal4 ladder at its right
end. Magic's other capacitors stay on the port nodes as extracted.

Results
^^^^^^^

.. list-table:: Comparisons from ``make slotcap-analysis``, the same at 1 and 5 GHz
   :header-rows: 1
   :widths: 40 14 14 10 16

   * - Row
     - Measured
     - Estimate
     - Ratio
     - Verdict
   * - slotted capacitor C
     - 87.657 fF
     - 99.778 fF
     - 0.879
     - pass
   * - slotted capacitor R as extracted
     - -3.09e-05 ohm
     - 0.1421 ohm
     - -0.0002
     - listed miss
   * - slotted capacitor R with plate resistance
     - 0.1359 ohm
     - 0.1421 ohm
     - 0.956
     - pass
   * - MIM reference C
     - 100.643 fF
     - 99.956 fF
     - 1.007
     - pass
   * - MIM reference R
     - 0.1509 ohm
     - 0.1501 ohm
     - 1.005
     - pass

The slotted capacitor's C is 12% under the estimate because Magic counts no fringe
along the aligned slots, as the section above explains. Without the 14.354 fF of slot
fringe the estimate would be 85.424 fF. Magic's capacitor straight between the plates
is 86.652 fF, 1.4% above that, and the 1.0 fF that PLUS and MINUS couple through the
floating strips brings the measured value to 2.6% above it. The netlist with plate
resistance comes out 4.4% under the closed form. By hand, about 2% of that is the
strip path, which carries no plate resistance, and about 1.4% is the solid frame at
each fed end, which carries the full current at half the resistance per um of the
slotted part. The rest is the larger share of the capacitance that the solid frames
hold. The via columns are 40% of the estimate, so a
second column of Via3 and Via4 would take about 0.03 ohm off. The plates are 0.49 um
thick, and the skin depth that RSMET and TMET give for aluminium at 5 GHz is about
1.5 um by hand, so the sheet resistance holds at both frequencies.

.. list-table:: lomprim_slotcap against lomprim_cmim_ref, from ``make slotcap-analysis``
   :header-rows: 1
   :widths: 40 18 18

   * - Figure
     - lomprim_slotcap
     - lomprim_cmim_ref
   * - C between PLUS and MINUS
     - 87.657 fF
     - 100.643 fF
   * - C at PLUS, MINUS and the substrate at ground
     - 118.104 fF
     - 101.877 fF
   * - C per plate area (w l)
     - 0.0793 fF/um2 over 1105.5 um2
     - 1.530 fF/um2 over 65.77 um2
   * - C per cell area
     - 0.0668 fF/um2 over 1312.5 um2
     - 0.956 fF/um2 over 105.3 um2
   * - series R
     - 0.1359 ohm with plate resistance
     - 0.1509 ohm
   * - Q at 1 GHz
     - 13360 with plate resistance
     - 10480
   * - Q at 5 GHz
     - 2672 with plate resistance
     - 2097

The cell areas are signoff's ``CELL.area_um2`` from ``signoff run signoff/lna.toml``
on the commit that added this section, and the ratios per cell
area are those divided by hand. With its plate resistance the slotted capacitor has 10%
less series resistance and 27% more Q than the MIM reference, for 14 times its cell
area per fF. Its PLUS also carries 30 fF to the substrate and the strips, against
1.2 fF for the MIM. Neither Q counts loss in the substrate, because Magic's netlist
ties the substrate node to ground without resistance.

Tests
^^^^^

``tests/test_slotcap_analysis.py`` holds the analysis to netlists in ``tests/cases/``
with known answers. A 2 ohm resistor in series with 100 fF must give 100 fF, 2 ohm and
Q = 795.77 at 1 GHz within 0.1%. A 10 um cap_cmim (151.6 fF by the kit) beside or in
series with an ideal capacitor gives C at 1.2501, 1.2499, 0.7501 and 0.7499 times the
estimate, and the two outer cases must miss while the inner ones pass. A cap_cmim
behind 1.5 nH rises to 1.289 times the estimate at 5 GHz, and one beside 48.5 fF behind
984 ohm falls from 1.293 times at 1 GHz. Each must miss at that worst point. A
capacitor-only netlist must pass with its R row printed as the listed miss. The tests
also hold the estimates to hand formulas, including 80 vias per column. A missing or
garbled netlist, one without the MINUS port, one without a capacitor between the plates or without a
cap_cmim, a device that ngspice does not know, a missing or garbled geometry file, and
a missing kit must each end with exit code 2.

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
