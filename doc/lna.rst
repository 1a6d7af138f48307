LNA
===

The LNA is a differential pair of current-reuse common-source stages with resistive
shunt feedback. It has no inductor and is built from kit devices only. This page
covers the schematic-level design. The layout and its extracted results follow in a
later stage.

Circuit
-------

Each side has an NMOS MN and a PMOS MP whose drains join at the output. The input pin
drives the gate of MN directly, and the feedback resistor RF from the output back to
the input sets both the input match and the bias of MN, which is diode-connected
through RF at DC. The input also drives the gate of MP through the coupling capacitor
CC, and MP is biased through RB from the mirror node. MP is therefore the current
source at DC and a second transconductor at RF.

A diode-connected PMOS MR of 5 fingers takes the reference current that the IBIAS pin
sinks, and each MP of 120 fingers mirrors it with a ratio of 24. The mirror node is
the IBIAS pin itself. The cross-coupled capacitors CN tie each output to the opposite
input and cancel part of the Miller feedback through Cgd for differential signals.

The schematic is ``xschem/lna.sch``. It is written by ``scripts/lna_schematic.py``,
which also writes the variants of the sweeps below.

.. list-table:: Devices per side
   :header-rows: 1
   :widths: 10 18 40

   * - Element
     - Device
     - Size
   * - MN
     - sg13_lv_nmos
     - 200 fingers of 1 um, L = 0.13 um
   * - MP
     - sg13_lv_pmos
     - 120 fingers of 1 um, L = 0.13 um
   * - MR (shared)
     - sg13_lv_pmos
     - 5 fingers of 1 um, L = 0.13 um
   * - RF
     - rppd
     - 2 um by 3.15 um, straight bar, 443 ohm by the kit's formula
   * - CC
     - cap_cmim
     - two 25 um by 25 um plates in parallel, 1.88 pF
   * - RB
     - rhigh
     - 1 um by 14 um, straight bar, 20.0 kohm by the kit's formula
   * - CN
     - cap_cmim
     - 6.8 um by 6.8 um, 70.4 fF

CC is split into two plates because the kit's Magic cap_cmim generator draws at most
30 um a side. The kit's resistor symbols compute their value with ``expr_eng()``,
which this xschem leaves unevaluated, so RF and RB carry the same formula in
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
   * - ip3
     - ``iip3_dbm``
     - tones at 1.00 and 1.01 GHz of -30 dBm available each, read over a 100 ns window
       after settling, referred to the power available from the source

The ``op`` bench of ``signoff/study.toml`` prints node levels and Cgd of MN and MP.
It probes the devices by their schematic names, so it runs on the schematic only.

Each kind of figure is also measured by the same deck on a network with a known
answer, in ``tests/test_bench_calibration.py``. The harness removes the LNA from the
deck, puts in a network from ``tests/cases/`` and runs plain ngspice. All cases land
within 0.2 dB or 2% of their hand values, and each wrong twin misses its hand value.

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
   * - attenuator at 85 C
     - nf_db
     - 6.726
     - 6.726
     - circuit temperature taken as the reference, 6.02 dB
   * - cubic
     - iip3_dbm
     - 1.240
     - 1.240
     - tone taken as twice its amplitude, 7.26 dBm

The measured values are those that ``make test`` prints in its bench calibration summary,
which it also writes to ``build/test/bench_calibration.txt``. A
reference of 300 K in place of 290 K moves the noise figure by at most 0.15 dB for
any network, which is inside the 0.2 dB tolerance, so that twin cannot miss. The test
checks the shift itself instead.

Schematic results
-----------------

All figures in this section are from ``make study`` (``analyses/schematic_study.py``),
which runs ``signoff sim --schematic`` and writes ``doc/reports/schematic_study.txt``.
The corners are the specification's. The wiring allowance is 50 fF on each input and
40 fF on each output.

.. list-table:: Locked corners with the wiring allowance
   :header-rows: 1
   :widths: 14 10 10 10 10 10 10 10

   * - Corner
     - Gain (dB)
     - BW (GHz)
     - S11 (dB)
     - NF (dB)
     - S12 (dB)
     - K min
     - IIP3 (dBm)
   * - tt
     - 17.2
     - 2.52
     - -18.1
     - 2.99
     - -17.3
     - 0.668
     - 3.98
   * - slow_hot
     - 16.6
     - 2.19
     - -12.4
     - 3.68
     - -17.6
     - 0.717
     - 2.46
   * - fast_cold
     - 18.0
     - 2.87
     - -21.8
     - 2.27
     - -17.1
     - 0.631
     - 4.98

The supply current at 1.2 V is 4.87 mA at tt, 4.29 mA at slow_hot and 5.47 mA at
fast_cold. With 50 ohm on the outputs the input reflection is -5.0 dB at tt, which is
why the input match row reads the operating condition. Without the allowance the
slow_hot bandwidth is 2.46 GHz and its S11 -13.7 dB. ``signoff run`` also simulates
the mismatch rows on the schematic. Over 20 samples at tt the supply current spans
4.66 to 5.16 mA and the isolation -17.42 to -17.25 dB.

Every binding row holds at all three corners with the allowance. slow_hot is the tight
corner, with 9% margin on bandwidth, 0.32 dB on noise figure and 2.4 dB on input match.

.. list-table:: Crossings with the wiring allowance
   :header-rows: 1
   :widths: 30 10 10 10 10 10

   * - Crossing
     - IDD (mA)
     - Gain (dB)
     - BW (GHz)
     - S11 (dB)
     - NF (dB)
   * - ss, -40 C, 1.14 V, 90 uA, wcs passives
     - 4.04
     - 17.6
     - 2.16
     - -14.7
     - 2.51
   * - ff, 85 C, 1.2 V, 110 uA, bcs passives
     - 5.73
     - 16.8
     - 2.92
     - -22.3
     - 3.39
   * - ff, 85 C, 1.14 V, 90 uA, bcs passives
     - 4.67
     - 16.1
     - 2.72
     - -18.4
     - 3.70
   * - ss, 85 C, 1.14 V, 110 uA, bcs passives
     - 5.16
     - 16.4
     - 2.68
     - -19.0
     - 3.67
   * - ff, -40 C, 1.26 V, 90 uA, wcs passives
     - 4.56
     - 18.2
     - 2.35
     - -17.9
     - 2.27

IDD in this table is at the crossing's supply. The highest current, 5.73 mA at ff,
85 C, 1.2 V and 110 uA, stays under 6 mA. The lowest noise margin is at ff, 85 C,
1.14 V and 90 uA, where the current is low and the devices hot.

Neutralisation
--------------

The ``op`` bench gives Cgd(MN) + Cgd(MP) of 127.0 fF at tt, 122.3 fF at slow_hot
and 132.6 fF at fast_cold. We swept CN from 0.3 to 1.1 times the tt sum, with the
allowance, at slow_hot (SH) and fast_cold (FC).

.. list-table:: CN sweep
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10

   * - CN/Cgd
     - BW SH
     - S11 SH
     - S12 SH
     - K SH
     - S12 FC
     - K FC
     - BW FC
   * - 0.3
     - 2.43
     - -15.8
     - -15.7
     - 0.620
     - -15.4
     - 0.579
     - 3.14
   * - 0.4
     - 2.33
     - -14.5
     - -16.9
     - 0.645
     - -16.2
     - 0.595
     - 3.03
   * - 0.5
     - 2.23
     - -13.1
     - -17.6
     - 0.685
     - -16.9
     - 0.616
     - 2.93
   * - 0.55
     - 2.19
     - -12.5
     - -17.6
     - 0.712
     - -17.1
     - 0.629
     - 2.88
   * - 0.7
     - 2.07
     - -10.6
     - -17.6
     - 0.901
     - -17.1
     - 0.688
     - 2.74
   * - 0.9
     - 1.92
     - -8.45
     - -17.6
     - 1.00
     - -17.1
     - 0.878
     - 2.57
   * - 1.1
     - 1.80
     - -6.65
     - -17.6
     - 0.363
     - -17.1
     - 1.24
     - 2.42

Bandwidth and S11 are in GHz and dB. More CN improves isolation up to about half of
the Cgd sum, where RF sets the isolation near -17.5 dB, and beyond that it only costs
slow_hot bandwidth and input match. We keep CN at 70.4 fF, 0.55 times the sum. It
leaves 2.1 dB of isolation margin at fast_cold, and 0.19 GHz of bandwidth and 2.4 dB
of input match at slow_hot.

Open items
----------

The stretch stability row is missed at every corner. K falls below 1 above about
7 GHz and is lowest near 20 GHz. In the CN sweep K reaches 1 at slow_hot only near
0.9 times the Cgd sum, where bandwidth and input match fail, and fast_cold still
reads 0.878. Three further attempts in the study changed RF to 395 and 490 ohm and CC
to about 1.2 pF. None lifted K min above 0.756. The best figure at the chosen sizes
is 0.631 at fast_cold, and the row stays in ``signoff/pending`` as unmet.

The IIP3 bench takes about 14 s a corner on the schematic (``signoff sim ... ip3
--corner tt -j 1``, wall time). The extracted netlist will be slower.
