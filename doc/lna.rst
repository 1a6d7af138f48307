LNA
===

The LNA is a differential pair of current-reuse common-source stages with resistive
shunt feedback. It has no inductor and is built from kit devices only. This page covers
the design, re-centred on its own devices as extracted, the benches that judge it, and
the whole layout with its extracted results.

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

The schematic is ``xschem/lna.sch``. It is written by ``scripts/lna_schematic.py``,
which also writes the variants of the study below. Every MOS is drawn as one instance
per finger, with the shared diffusion that signoff's extraction gives a finger of
lomprim_mos (``ad=as=0.19p``, ``pd=ps=1.38u``). The kit draws mismatch once per
instance, so a device drawn as one instance of many fingers would move as a whole.
The mismatch rows are therefore judged on one instance per finger, as the extracted
netlist has them.

.. list-table:: Devices per side
   :header-rows: 1
   :widths: 10 18 40

   * - Element
     - Device
     - Size
   * - MN
     - sg13_lv_nmos
     - 170 fingers of 1 um, L = 0.13 um, in 5 rows of 34
   * - MP
     - sg13_lv_pmos
     - 120 fingers of 1 um, L = 0.13 um, in 3 rows of 40
   * - MRA, MRB (shared)
     - sg13_lv_pmos
     - two series groups of 11 fingers of 1 um, L = 0.13 um
   * - RF
     - rppd
     - 1.74 um by 3.15 um, straight bar, 509 ohm by the kit's formula
   * - RS
     - rppd
     - 7 um by 0.55 um, straight bar, 30.4 ohm by the kit's formula
   * - CC
     - cap_cmim
     - two 25 um by 25 um plates in parallel, 1.88 pF
   * - RB
     - rhigh
     - 1 um by 14 um, straight bar, 20.0 kohm by the kit's formula
   * - CN
     - cap_cmim
     - 4.4 um by 4.4 um in the schematic, lomprim_neutcap of 30 fF per branch in layout

CC is split into two plates because the kit's Magic cap_cmim generator draws at most
30 um a side. The kit's resistor symbols compute their value with ``expr_eng()``,
which this xschem leaves unevaluated, so RF, RS and RB carry the same formula in
``expr()``. The resistor lines of the LVS netlist carry the body on ``sub!``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 50

   * - Pin
     - Direction
     - Description
   * - INP, INN
     - input
     - differential RF input, 50 ohm per side, DC level set inside (about 0.56 V),
       so the source must be AC-coupled
   * - OUTP, OUTN
     - output
     - differential RF output at the same DC level
   * - IBIAS
     - input
     - reference current sunk out of the pin, 100 uA nominal
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - supply
     - ground and substrate

Benches
-------

The testbenches are xschem schematics ``xschem/tb_*.sch``, netlisted into
``build/benches/`` as the decks that signoff runs. Each instantiates the LNA and a
small set of bench parts. The balun source is one ac source driving an ideal balun
with a noiseless 50 ohm resistor on each side (``noisy=0``). Ideal 1 uF capacitors
block DC at the input and towards the output port. Each output carries a 50 fF load,
and the output port is 50 ohm per side. The reference sink takes the corner's
``{ibias}``, and ``bench_wiring`` adds the wiring allowance at the LNA's pins when a
run sets ``cwire_in`` and ``cwire_out``.

.. list-table::
   :header-rows: 1
   :widths: 10 28 50

   * - Bench
     - Figures
     - Measurement
   * - dc
     - ``idd_ma``
     - all current from VDD at the operating point
   * - ac
     - ``gain_db``, ``bw_ghz``, ``s11_db``, ``s11_term_db``, ``s12_db``
     - gain at 1 GHz and the -3 dB point against 0.1 GHz, with the output port opened.
       S11 from 0.1 to 2 GHz with the loads only, and again with the port terminated.
       S12 from 0.1 to 10 GHz, driven from the terminated output port.
   * - noise
     - ``nf_db``
     - F = 1 + (added output noise)/(output noise of a 290 K 100 ohm source) at 1 GHz
   * - sparam
     - ``k_min``, ``s11_term_db``
     - Rollett K from 10 MHz to 50 GHz of the two-port terminated in 50 ohm per side
   * - cm
     - ``k_min``, ``k_min_ghz``, ``gain_db``
     - both inputs driven in phase through 50 ohm per side (25 ohm common mode) and both
       outputs terminated the same way, with the loads and the allowance as in sparam.
       Rollett K of that two-port from 10 MHz to 50 GHz and its frequency, then the
       common-mode gain at 1 GHz with the output port opened
   * - ip3
     - ``iip3_dbm``
     - tones at 1.00 and 1.01 GHz of -30 dBm available each, read over a 100 ns window
       after 30 ns of settling at a 5 ps maximum step, referred to the power available
       from the source

signoff runs every bench with ngspice's KLU solver (``[spice]`` of ``signoff/lna.toml``).
The default SPARSE solver took over 25 minutes on one AC sweep of the extracted-device
netlist at slow_cold, where KLU took 17 s with the same figures at slow_hot. ngspice has
no noise analysis with KLU, so the noise bench turns SPARSE back on for itself.

The IIP3 bench once took a 1 ps step and 50 ns of settling, which ran 21.2 minutes a
corner on the schematic with one instance per finger. Against that bench the 5 ps step
and 30 ns of settling move IIP3 by -0.016 dB at tt and -0.034 dB at slow_hot, and a
corner runs in 3.0 minutes with SPARSE. Those runs were made with ``signoff sim
signoff/lna.toml ip3 --schematic --corner tt,slow_hot`` and with plain ngspice on the
same decks.

Each kind of figure is also measured by the same deck on a network with a known
answer, in ``tests/test_bench_calibration.py``. The harness removes the LNA from the
deck, puts in a network from ``tests/cases/`` and runs plain ngspice. All cases land
within 0.2 dB or 2% of their hand values, and each wrong twin misses its hand value.
K is calibrated on non-reciprocal VCCS two-ports with unequal port conductances, whose
hand K the test computes from their Y-parameters. A reciprocal network has S12 = S21 and
would read the same K for a formula with abs(S12)^2 in its denominator. A swap of S12
and S21 throughout leaves K unchanged, so the twin that must miss reads S21 from the
port-2 drive.

.. list-table:: Calibration cases
   :header-rows: 1
   :widths: 18 16 12 12 40

   * - Network
     - Figure
     - Measured
     - Hand
     - Wrong twin and its result
   * - supply_load
     - idd_ma
     - 2.1
     - 2.1
     -
   * - rc_amplifier
     - bw_ghz
     - 1.594
     - 1.594
     -
   * - shunt_feedback
     - s11_db
     - -7.686
     - -7.686
     - S11 read at the swapped port, -17.76 dB
   * - shunt_feedback
     - s11_term_db
     - -3.862
     - -3.862
     - input match read from the terminated two-port, -3.86 dB against -7.69 dB
   * - series_resistor
     - s12_db
     - -3.807
     - -3.807
     - S12 read as S21 of the shunt-feedback network, +5.79 dB against -19.78 dB
   * - series_resistor
     - k_min
     - 1.100
     - 1.1
     -
   * - nonreciprocal_below_one
     - k_min
     - 0.6006
     - 0.6006
     - abs(S12)^2 in place of abs(S12 S21), 30.03. S21 read from the port-2 drive,
       29.87. The maximum in place of the minimum, 4.599
   * - nonreciprocal_above_one
     - k_min
     - 1.504
     - 1.504
     - the same three twins, 15.04, 12.00 and 2.500
   * - shunt_feedback
     - k_min
     - 1.632
     - 1.632
     -
   * - cross_coupled_below_one
     - cm k_min
     - 0.2537
     - 0.2537
     - common-mode bench driven and read differentially, 3.507
   * - cross_coupled_above_one
     - cm k_min
     - 1.510
     - 1.510
     - the same twin, 6.020
   * - cross_coupled_above_one
     - cm gain_db
     - 18.04
     - 18.04
     - the same twin, 12.04 dB
   * - attenuator at 85 C
     - nf_db
     - 6.726
     - 6.726
     - circuit temperature taken as the reference, 6.02 dB
   * - cubic
     - iip3_dbm
     - 1.243
     - 1.240
     - tone taken as twice its amplitude, 7.26 dBm

The measured values are those that ``make test`` prints in its bench calibration summary,
which it also writes to ``build/test/bench_calibration.txt``. A
reference of 300 K in place of 290 K moves the noise figure by at most 0.15 dB for
any network, which is inside the 0.2 dB tolerance, so that twin cannot miss. The test
checks the shift itself instead.

Corners
-------

Every row holds at the specification's three corners and at three crossings of its
ranges that ``signoff/lna.toml`` adds as corners of our own. slow_cold has the lowest
bandwidth of the plan's schematic sweep, fast_hot the highest supply current and
slow_hot_fast_passives the highest noise figure. The project row
``supply_current_mismatch_hot`` holds every one of 20 mismatch samples of the dc bench
to 6 mA at fast_hot.

IBIAS comes from a bandgap voltage over an rppd resistor, so it follows the resistor
corner. The range therefore allows wcs passives with 90 uA, typical passives with 100 uA
and bcs passives with 110 uA, each with any process, VDD from 1.14 to 1.26 V and -40 to
85 C. A case with bcs passives and 90 uA, or wcs passives and 110 uA, lies outside it.
``signoff/study.toml`` holds four crossings at the ends of that range that are not
corners, and every RF bench runs there once on the extracted LNA (``make crossings``).

.. list-table:: Corners
   :header-rows: 1
   :widths: 14 10 10 10 10 10 10

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - Passives
     - IBIAS (uA)
     - Set by
   * - tt
     - tt
     - 1.2
     - 27
     - typ
     - 100
     - the specification
   * - slow_hot
     - ss
     - 1.14
     - 85
     - wcs
     - 90
     - the specification
   * - fast_cold
     - ff
     - 1.26
     - -40
     - bcs
     - 110
     - the specification
   * - slow_cold
     - ss
     - 1.14
     - -40
     - wcs
     - 90
     - ours
   * - fast_hot
     - ff
     - 1.2
     - 85
     - bcs
     - 110
     - ours
   * - slow_hot_fast_passives
     - ss
     - 1.14
     - 85
     - bcs
     - 110
     - ours

Re-centring on the extracted devices
------------------------------------

The schematic's devices miss the capacitance and resistance of their own layout. We
therefore drew the LNA's devices at their real sizes and folding, extracted them, and
put them into the schematic in place of the model devices. ``layout/lna_devices.tcl``
draws four cells. lna_mn holds MN1 and MN2 as two folded lomprim_mos devices, mirrored
about the cell's axis in one p+ ring, with the drain spines at the outer edges and both
source spines joined by a Metal3 bus on the axis. lna_mp does the same for MP1 and MP2
in one n-well ring. lna_mr is the stacked mirror diode and lna_cn the lomprim_neutcap
pair. ``analyses/device_netlist.py`` (``make devices``) builds and extracts them with
``signoff extract`` and writes the LNA netlist with the extracted cells in place.

The first cells drew each pair as one interdigitated lomprim_diffpair. Their two gates
coupled by 106 fF in the NMOS pair and 71 fF in the PMOS pair, and tt bandwidth fell
to 1.69 GHz without any wiring allowance (``signoff sim signoff/lna.toml dc ac
--schematic --corner tt,slow_hot -D dut_netlist=build/study/lna_devices.spice`` on
those cells). One reviewer read the change to separate mirrored devices before it was
built, and :doc:`design_review` records the findings. Two changes to lomprim_mos and one
to the cells followed. The gate bus now runs 0.38 um beyond the strap ends with a
Metal1 tooth down to each gate contact. Via1 and Metal2 sit only at the end of each
column that faces its bus, which cut the drain-source wiring of lomprim_nmos200 from
66 fF to 28 fF. Each source bus between rows carries a Metal3 strap with Via2 along its
length, which cut the source resistance of lna_mn from 0.93 to 0.32 ohm and of lna_mp
from 1.40 to 0.43 ohm.

.. list-table:: Gate capacitance of side A at the operating point, 1 GHz, tt (``make device-split``)
   :header-rows: 1
   :widths: 16 12 12 12 12

   * - Part
     - MN Cgd (fF)
     - MN Cgs (fF)
     - MP Cgd (fF)
     - MP Cgs (fF)
   * - model, one instance of ng fingers
     - 70.14
     - 129.53
     - 44.35
     - 97.56
   * - per finger, less the model
     - 12.05
     - -8.45
     - -3.18
     - -31.40
   * - wiring of the cell
     - 8.32
     - 31.74
     - 5.96
     - 23.01
   * - total
     - 90.51
     - 152.82
     - 47.13
     - 89.17

The split ran on the chosen cells, MN of 170 and MP of 120 fingers, at VGS = VDS =
0.56 V and VSG = VSD = 0.6 V. The per-finger part is small because two effects of the
kit's model card nearly cancel. The card counts the outer gate fringe once per instance,
so single fingers add 33.5 fF to the Cgd of MN, and ``pre_layout=0`` on the extracted
device lines shortens the overlap and takes 21.4 fF off again. The two sides of each
cell couple by under 0.7 fF.

Wiring allowance
----------------

The extracted cells hold the wiring inside each device. The routes between the blocks,
the pins and the shields are not drawn yet, so every RF run carries an allowance to
ground on each pin (``cwire_in`` and ``cwire_out`` of ``bench_wiring``). The plan's
allowance of 50 fF per input and 40 fF per output was set when the devices' own wiring
was still part of it. We take 30 fF per input and 25 fF per output for the routes alone.
The first floorplan puts each input route about 75 um along a 6 um channel over its
shield, and each output route under 30 um from the drain spine through RS to the pin.
The wiring budget check of the layout stage holds the drawn routes to this allowance.
The attempts below give every figure with both allowances.

Results
-------

All figures in this and the next sections are from ``make study``
(``analyses/lna_study.py``), which runs ``signoff sim --schematic`` on the schematic
and on the netlist with extracted devices and writes ``doc/reports/lna_study.txt``.
The RF benches carry the study's allowance, and dc runs at 1.2 V.

.. list-table:: Five corners, schematic and extracted devices (gain, NF and S in dB, bandwidth in GHz)
   :header-rows: 1

   * - corner
     - netlist
     - IDD mA
     - gain dB
     - bw GHz
     - S11 dB
     - NF dB
     - S12 dB
     - K
     - K cm
     - cm gain dB
   * - tt
     - schematic
     - 5.063
     - 17.11
     - 2.751
     - -17.81
     - 3.138
     - -15.74
     - 1.374
     - 1.211
     - 17.11
   * - tt
     - devices
     - 5.008
     - 16.98
     - 2.398
     - -20.41
     - 3.198
     - -16.89
     - 1.534
     - 1.307
     - 16.98
   * - slow_hot
     - schematic
     - 4.45
     - 16.53
     - 2.409
     - -16.07
     - 3.844
     - -15.63
     - 1.39
     - 1.208
     - 16.53
   * - slow_hot
     - devices
     - 4.41
     - 16.35
     - 2.108
     - -15.01
     - 3.905
     - -16.93
     - 1.548
     - 1.3
     - 16.36
   * - fast_cold
     - schematic
     - 5.728
     - 17.78
     - 3.122
     - -16.23
     - 2.387
     - -15.99
     - 1.361
     - 1.217
     - 17.79
   * - fast_cold
     - devices
     - 5.651
     - 17.7
     - 2.708
     - -23.15
     - 2.442
     - -16.95
     - 1.52
     - 1.315
     - 17.69
   * - slow_cold
     - schematic
     - 4.44
     - 17.64
     - 2.454
     - -18.02
     - 2.568
     - -15.99
     - 1.367
     - 1.19
     - 17.64
   * - slow_cold
     - devices
     - 4.391
     - 17.48
     - 2.144
     - -18.77
     - 2.618
     - -17.2
     - 1.522
     - 1.281
     - 17.48
   * - fast_hot
     - schematic
     - 5.734
     - 16.52
     - 3.104
     - -17.33
     - 3.613
     - -15.53
     - 1.387
     - 1.239
     - 16.52
   * - fast_hot
     - devices
     - 5.669
     - 16.42
     - 2.701
     - -21.62
     - 3.68
     - -16.6
     - 1.552
     - 1.339
     - 16.41

Every binding row holds at all five corners with the extracted devices. slow_hot is the
tight corner, with 5.4% margin on bandwidth, 0.095 dB on noise figure and 5.0 dB on input
match. Isolation is tightest at fast_hot, with 1.6 dB of margin. The extracted devices
cost 13% of bandwidth and under 0.1 dB of noise figure at every corner. On the schematic
isolation comes closer to its limit (-15.5 dB at fast_hot), because the extracted cells
add gate-drain wiring that CN and the layout's own coupling partly cancel.

.. list-table:: Extracted devices against the schematic
   :header-rows: 1

   * - corner
     - bw ratio
     - NF difference dB
   * - tt
     - 0.872
     - +0.06
   * - slow_hot
     - 0.875
     - +0.06
   * - fast_cold
     - 0.867
     - +0.05
   * - slow_cold
     - 0.874
     - +0.05
   * - fast_hot
     - 0.870
     - +0.07

``signoff run`` holds the schematic to every row without the allowance, mismatch rows
included. Over 300 samples at fast_hot (``signoff sim signoff/lna.toml dc --schematic
--corner fast_hot --samples 300``) the schematic draws 5.514 to 5.902 mA, with a standard
deviation of 0.059 mA around 5.734 mA.

Sweeps
------

CN was swept on the extracted devices with RS in at slow_cold (SC), slow_hot (SH) and
fast_cold (FC), with isolation under 20 mismatch samples at tt. Less CN gives bandwidth
and input match and costs isolation. 28 fF is the smallest pair that lomprim_neutcap
draws. We keep 30 fF, which leaves 1.9 dB of isolation under mismatch.

.. list-table:: CN sweep on the extracted devices (bandwidth in GHz, S in dB)
   :header-rows: 1

   * - CN fF
     - bw SC
     - S11 SC
     - S12 SC
     - K SC
     - bw SH
     - S11 SH
     - S12 SH
     - K SH
     - bw FC
     - S11 FC
     - S12 FC
     - K FC
     - S12 tt mismatch worst
   * - 28
     - 2.156
     - -18.99
     - -17.06
     - 1.51
     - 2.12
     - -15.19
     - -16.78
     - 1.54
     - 2.722
     - -23.14
     - -16.85
     - 1.51
     - -16.74
   * - 30
     - 2.144
     - -18.77
     - -17.2
     - 1.52
     - 2.108
     - -15.01
     - -16.93
     - 1.55
     - 2.708
     - -23.15
     - -16.95
     - 1.52
     - -16.87
   * - 35
     - 2.11
     - -18.12
     - -17.59
     - 1.55
     - 2.075
     - -14.51
     - -17.35
     - 1.58
     - 2.671
     - -23.16
     - -17.23
     - 1.54
     - -17.22
   * - 40
     - 2.076
     - -17.41
     - -18
     - 1.57
     - 2.041
     - -13.98
     - -17.77
     - 1.6
     - 2.635
     - -23.17
     - -17.52
     - 1.57
     - -17.57
   * - 50
     - 2.015
     - -16
     - -18.73
     - 1.61
     - 1.981
     - -12.99
     - -18.54
     - 1.63
     - 2.567
     - -23.19
     - -18.05
     - 1.61
     - -18.22

RS sets the common-mode K at slow_cold and costs a little noise figure. 15 ohm leaves
common-mode K below 1. We keep 30 ohm, with common-mode K 1.27.

.. list-table:: RS sweep on the extracted devices
   :header-rows: 1

   * - RS
     - K cm SC
     - K SC
     - bw SH GHz
     - NF SH dB
   * - 15 ohm
     - 0.974
     - 1.18
     - 2.109
     - 3.853
   * - 20 ohm
     - 1.08
     - 1.31
     - 2.11
     - 3.87
   * - 30 ohm
     - 1.27
     - 1.51
     - 2.108
     - 3.904
   * - 40 ohm
     - 1.45
     - 1.69
     - 2.104
     - 3.937

The mirror diode of two groups of 11 fingers holds the supply current under 6 mA at
fast_hot under mismatch. Two groups of 10 pass 6 mA at fast_cold and fast_hot, and two
groups of 12 lose current, and with it bandwidth and noise figure, at the slow corners.

.. list-table:: Mirror diode sweep on the extracted devices, IDD in mA at 1.2 V
   :header-rows: 1

   * - MR
     - tt
     - slow_hot
     - fast_cold
     - slow_cold
     - fast_hot
     - fast_hot worst of 20
   * - 2 x 10
     - 5.428
     - 4.784
     - 6.117
     - 4.756
     - 6.145
     - 6.239
   * - 2 x 11
     - 5.008
     - 4.41
     - 5.651
     - 4.391
     - 5.669
     - 5.749
   * - 2 x 12
     - 4.652
     - 4.093
     - 5.256
     - 4.081
     - 5.267
     - 5.34

Attempts
--------

Bandwidth and noise figure trade against each other at slow_hot through the number of
MN fingers, CN and RF. Each attempt below changes the chosen design as named and runs
at slow_hot (SH), slow_cold (SC) and fast_hot (FH), with both allowances. More MN
fingers buy noise figure and cost bandwidth, and so does a longer RF. With the plan's
allowance four attempts hold both rows at slow_hot, each by about 1% of bandwidth. We
chose MN of 170 fingers with CN of 30 fF, which holds both rows with either allowance
and leaves 5.4% of bandwidth and 0.095 dB of noise figure with the study's.

.. list-table:: Attempts on the extracted devices (study: 30 and 25 fF, plan: 50 and 40 fF)
   :header-rows: 1

   * - attempt
     - allowance
     - IDD FH mA
     - bw SH
     - NF SH
     - bw SC
     - NF SC
     - bw FH
     - NF FH
     - S11 SH
     - S12 worst
   * - CN 50 fF, MN 180
     - study
     - 5.681
     - 1.950
     - 3.871
     - 1.980
     - 2.593
     - 2.521
     - 3.650
     - -13.20
     - -17.66
   * - CN 50 fF, MN 180
     - plan
     - 5.681
     - 1.875
     - 3.874
     - 1.904
     - 2.596
     - 2.420
     - 3.652
     - -12.74
     - -17.80
   * - CN 35 fF, MN 160
     - study
     - 5.657
     - 2.118
     - 3.953
     - 2.158
     - 2.655
     - 2.719
     - 3.725
     - -14.30
     - -16.98
   * - CN 35 fF, MN 160
     - plan
     - 5.657
     - 2.028
     - 3.956
     - 2.067
     - 2.657
     - 2.600
     - 3.727
     - -13.80
     - -17.15
   * - CN 35 fF, MN 160, RF 3.4 um
     - study
     - 5.657
     - 2.056
     - 3.858
     - 2.096
     - 2.583
     - 2.643
     - 3.624
     - -13.47
     - -17.04
   * - CN 35 fF, MN 160, RF 3.4 um
     - plan
     - 5.657
     - 1.969
     - 3.861
     - 2.008
     - 2.585
     - 2.527
     - 3.626
     - -13.00
     - -17.23
   * - CN 30 fF, MN 160
     - study
     - 5.657
     - 2.153
     - 3.953
     - 2.194
     - 2.654
     - 2.758
     - 3.724
     - -14.82
     - -16.67
   * - CN 30 fF, MN 160
     - plan
     - 5.657
     - 2.060
     - 3.955
     - 2.099
     - 2.656
     - 2.635
     - 3.727
     - -14.29
     - -16.85
   * - CN 30 fF, MN 170 (chosen)
     - study
     - 5.669
     - 2.108
     - 3.905
     - 2.144
     - 2.618
     - 2.701
     - 3.680
     - -15.01
     - -16.60
   * - CN 30 fF, MN 170 (chosen)
     - plan
     - 5.669
     - 2.020
     - 3.908
     - 2.054
     - 2.620
     - 2.584
     - 3.682
     - -14.48
     - -16.78
   * - CN 30 fF, MN 180
     - study
     - 5.681
     - 2.073
     - 3.869
     - 2.104
     - 2.592
     - 2.657
     - 3.648
     - -15.16
     - -16.53
   * - CN 30 fF, MN 180
     - plan
     - 5.681
     - 1.988
     - 3.872
     - 2.018
     - 2.594
     - 2.545
     - 3.651
     - -14.64
     - -16.71
   * - CN 35 fF, MN 200
     - study
     - 5.701
     - 1.975
     - 3.805
     - 1.998
     - 2.545
     - 2.539
     - 3.592
     - -14.95
     - -16.68
   * - CN 35 fF, MN 200
     - plan
     - 5.701
     - 1.900
     - 3.808
     - 1.922
     - 2.547
     - 2.438
     - 3.595
     - -14.44
     - -16.84
   * - CN 35 fF, MN 160, MP 132, MR 2 x 12
     - study
     - 5.731
     - 2.106
     - 3.906
     - 2.153
     - 2.620
     - 2.710
     - 3.685
     - -14.52
     - -16.98
   * - CN 35 fF, MN 160, MP 132, MR 2 x 12
     - plan
     - 5.731
     - 2.019
     - 3.909
     - 2.064
     - 2.623
     - 2.594
     - 3.687
     - -14.01
     - -17.15

Floorplan
---------

``layout/lna_floorplan.tcl`` places the LNA's blocks at their drawn sizes before any
routing, mirror-symmetric about the vertical axis, and ``make floorplan`` prints each
block's box and the outline. The device cells are those of the study, at the chosen
sizes. The NMOS pair sits at the bottom centre with the PMOS pair above it, then the
mirror, CN, and the coupling capacitors with RB at the top. RF and RS sit beside the
NMOS pair, next to its outward drain spines, and each input runs up a 6 um channel over
its shield at the block's side. RF sits centred in a 2 um row at the top of the drain
lane with RS below the row, so RF's width can change without moving RS or any route. The mirror sits on the axis, because beside the PMOS
pair it would break the symmetry and widen the block past the area limit.

.. list-table:: Placed blocks from ``make floorplan``, in um (right-hand copies mirror x)
   :header-rows: 1
   :widths: 26 10 10 10 10 12

   * - Block
     - x0
     - y0
     - x1
     - y1
     - Area (um2)
   * - CC, two 25 um plates, left
     - -30.000
     - 57.260
     - -3.800
     - 110.260
     - 1388.6
   * - RB, left
     - -2.700
     - 57.080
     - -1.300
     - 72.300
     - 21.3
   * - input shield, left
     - -33.605
     - 0.500
     - -28.605
     - 56.600
     - 280.5
   * - lna_cn
     - -8.660
     - 42.560
     - 8.660
     - 55.260
     - 220.0
   * - lna_mr
     - -9.215
     - 34.480
     - 9.215
     - 40.560
     - 112.1
   * - lna_mp in its n-well ring
     - -24.205
     - 20.300
     - 24.205
     - 30.980
     - 517.0
   * - RF, left
     - -26.785
     - 15.230
     - -22.415
     - 17.370
     - 9.4
   * - lna_mn in its p+ ring
     - -20.625
     - 2.470
     - 20.625
     - 17.330
     - 613.0
   * - RS, left
     - -24.185
     - 7.100
     - -22.415
     - 14.500
     - 13.1
   * - outline
     - -35.105
     - 0.000
     - 35.105
     - 111.260
     - 7811.6

The outline is 70.21 um by 111.26 um, 7811.6 um2 against the 10000 um2 of the core_area
row. The kit's DRC deck passed the floorplan with MN of 180 fingers (``run_drc.py
--no_density``, antenna and density rules not run). It was not run again at 170 fingers. The supply channel between the PMOS pair and the mirror is
3.5 um, because the buried n-layer under two wells that are not yet joined needs 3.2 um
(NBL.c). The other channels are 2 to 3 um, and their widths are estimates until the
routes are drawn.

Layout
------

``layout/lna.tcl`` draws the whole LNA on the floorplan above and routes it, mirror-symmetric
about the vertical axis. ``make build/gds/lna.gds`` builds it with Magic, and
``scripts/resistor_layers.py`` then adds the EXTBlock that Magic leaves off rppd and rhigh,
and the nSD that it leaves off rhigh. signoff signs the LNA off as a cell of
``signoff/lna.toml`` with RC parasitics, against the LVS netlist of ``xschem/lna.sch``. The
LVS netlist carries the rppd and rhigh lines with their bodies, and lvs matches them, which
proves the resistor line form.

.. list-table:: Routes of side 1 (side 2 mirrors them)
   :header-rows: 1
   :widths: 12 60

   * - Net
     - Route
   * - INP
     - a Metal4 trunk over the input shield, with the pin where it meets a 2 um Metal4 lane in
       the pair channel; a via stack down to the top of the MN gate spine; RF's far head, the
       CC top plates on TopMetal1 and the CN branch on Metal3
   * - DP
     - Metal3 from the MN drain spine to the heads of RF and RS and to the MP drain spine, and
       a Metal2 run up to the CN branch of the other side
   * - OUTP
     - a Metal2 stub from the far head of RS, with the pin on it
   * - PGATE1
     - the CC bottom plates joined on Metal5 with RB's lower head, and a Metal4 column down to
       the MP gate spine
   * - IBIAS
     - the mirror's gate and drain up to Metal5 columns, a Metal3 lane to the axis and up to
       both RB heads, with the pin on the axis
   * - VDD, VSS
     - the source buses of lna_mp and lna_mn along the axis to their rings and pins

The routed LNA is 70.21 um by 111.26 um, 7811.6 um2 (``lna.area_um2`` of ``signoff run``),
and holds 539.5 fF of wiring capacitance in all (``lna.wiring_fF``). ``make wiring-budget`` gives the routing
capacitance of each pin beyond the device cells' own.

.. list-table:: Wiring budget of the routed LNA, from ``make wiring-budget``
   :header-rows: 1
   :widths: 24 16 16 16

   * - Net
     - Routing (fF)
     - Cells' own (fF)
     - Allowance (fF)
   * - INP
     - 21.2
     - 30.1
     - 30
   * - OUTP
     - 1.4
     - 0.0
     - 25
   * - DP
     - 4.8
     - 47.9
     - 25
   * - DP and OUTP
     - 6.2
     - 47.9
     - 25
   * - INP to DP and OUTP
     - 1.97
     - 9.0
     - 2

INN, OUTN and DN read within 0.13 fF of their pairs. The coupling from each input to its
own output side holds its allowance by only 0.03 fF.

Extracted results
-----------------

``signoff run signoff/lna.toml`` simulates every row on the extracted LNA at the six
corners, and every row holds at every corner, the stretch rows included. The table below is
generated from that run's ``values.csv`` by ``make signoff-table``. slow_hot_fast_passives
and slow_hot are the tight corners for noise figure, and slow_hot for bandwidth and input
match. IDD is the supply current row, taken at 1.2 V at every corner.

.. literalinclude:: reports/lna_signoff.txt
   :caption: ``doc/reports/lna_signoff.txt``, from ``make signoff-table`` after ``signoff run signoff/lna.toml``

The five crossings of ``signoff/study.toml`` ran once on the same extracted netlist with
every RF bench (``make crossings``). slow_hot_high, at 1.26 V with wcs passives, has the
lowest bandwidth of the range, close to slow_hot's.

.. literalinclude:: reports/crossings.txt
   :caption: ``doc/reports/crossings.txt``, from ``make crossings``

Noise margin
------------

The noise figure row holds with at least 0.1 dB of margin, at most 3.9 dB, at every corner
and crossing. The tight case is slow_hot_fast_passives. It has fast_hot's bias of 110 uA,
whose 20 mismatch samples already reach close to 6 mA at fast_hot, so more current is not
available there.

The noise breakdown of :doc:`analyses` (``make noise-breakdown``) splits the output noise at
slow_hot and slow_hot_fast_passives by device group. Of the LNA's own noise, MP and MN make
the largest parts, then RF, the wiring resistance and RS. The levers, ranked by what they
can give at slow_hot_fast_passives, are RF against the input match, the split of the same
current between MN and MP, the wiring resistance of the input and PMOS gate routes, and a
bias that depends less on the resistor corner. The last helps only the wcs corners.

A larger RF carries less noise current into the input and raises the gain, at the cost of
input match and bandwidth. bcs passives lower RF with the sheet resistance, which is why
RF's share is highest at slow_hot_fast_passives. ``make noise-margin`` records the attempts
as edits of RF's width, and of CN, in the extracted netlist of the drawn LNA, with every RF
bench at every corner, 20 mismatch samples of the supply current at fast_hot and IIP3 at
slow_cold, where it is lowest.

.. literalinclude:: reports/noise_margin.txt
   :caption: ``doc/reports/noise_margin.txt``, from ``make noise-margin``
   :lines: 1-13

We draw RF 1.82 um wide at its 3.15 um length, 1.10 times the 2 um resistor. It meets the
noise figure target at every corner and keeps IIP3 above 0 dBm at slow_cold, where a
narrower RF gives more noise margin but takes IIP3 below 0 dBm and bandwidth closer to
2 GHz. Fewer CN units return bandwidth but cost isolation and K, and the MN and MP split
would need new device rows and routes, so neither is taken. The wiring resistance adds
about a third of RF's share and stays as routed. The layout keeps every route, since RF
sits centred in its own row (Floorplan). drc, lvs, pex and the wiring budget pass on the
routed LNA.

The no_neutralisation fault still fails the isolation row. ``scripts/no_neutralisation.sh``
prints the isolation and K_min of the patched copy beside the clean figures at every corner
in CI. On the drawn LNA it gives -14.78 dB at slow_hot and -14.88 dB at
slow_hot_fast_passives without CN, and -15.09 dB or lower at the other four corners, so the
catch rests on the two hot slow corners by 0.22 and 0.12 dB. The edit that drops CN's unit capacitors from the extracted netlist keeps their
routes and reads better than the patched layout, so only the patched copy judges the catch.

Open items
----------

The CACE datasheet is not built. ``signoff/pending`` lists every open row.
