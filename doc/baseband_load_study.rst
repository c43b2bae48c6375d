Baseband load study
===================

The baseband load study (``tiaro/studies/baseband_load.py``) simulates the four-path mixer with ideal switches and compares ways of loading its outputs: a capacitor Cd across each output pair, a capacitor Cs from each output to vss, and both together. Every output also carries a stray capacitance Cp to ground. For each case the study reports how much a 44 MHz blocker is attenuated at baseband relative to a 1 MHz wanted tone, and how strongly the mixer loads rf at both tone frequencies.

It is an ideal-switch model driven through a match that is not iterated to the mixer's input impedance, so its absolute poles and suppressions are not those of the transistor design. It is used to choose the load topology. The transistor tones bench will size the capacitors, and the frozen matching network is introduced in a later step.

Model
-----

A 50 ohm source drives rf through a lossless L-section, with the series inductor on the source side and the shunt capacitor on rf, that transforms 50 ohm to 300 ohm at 2440 MHz. Four ``sw`` switches connect rf to bb_ip, bb_qp, bb_in and bb_qn in turn. Each conducts for exactly a quarter of the LO period, with window centres at 45, 135, 225 and 315 degrees. The switch gates are driven by pulse sources whose 0.5 V threshold crossing falls in the middle of a short edge. The source EMF carries two tones, each at -60 dBm available power, which land at 1 MHz and 44 MHz at baseband.

=======================  ==========================  ======================
parameter                value                       ``Bench`` field
=======================  ==========================  ======================
LO frequency             2440 MHz                    lo_hz
tones                    2441 MHz and 2484 MHz       tones_hz
tone power               -60 dBm (632 uV peak EMF)   tone_dbm
source resistance        50 ohm                      source_ohm
match target             300 ohm at 2440 MHz         match_ohm, match_hz
match inductor           7.293 nH                    derived
match capacitor          486.2 fF                    derived
switch resistance        60 ohm on, 1 Gohm off       ron_ohm, roff_ohm
time step                LO period / 64              steps_per_cycle
gate edge                LO period / 200             edge_fraction
settling time            2440 LO cycles (1 us)       settle_cycles
measurement window       2440 LO cycles (1 us)       window_cycles
=======================  ==========================  ======================

The window holds a whole number of periods of the LO, of both rf tones and of both baseband tones. ngspice saves it on the time-step grid (``.options interp``), and every tone amplitude is taken by a least-squares fit of an offset and one sinusoid per tone frequency. On this grid the fit equals the DFT at the tone frequency.

The study reports, for bb_ip - bb_in, the amplitudes at 1 MHz and 44 MHz and the suppression 20 log10(V1/V44). The single-pole column gives the first-order pole that would produce the same suppression. The rf columns give ``|V(rf)| / |EMF|`` at each tone, with the EMF taken from the simulated source node. The source and match alone give 2.450 at 2441 MHz and 2.480 at 2484 MHz with rf open, and 1.225 and 1.224 with 300 ohm in place of the mixer.

Running the study
-----------------

The study is started from the repository root in the project virtualenv:

.. code-block:: sh

   python -m tiaro.studies.baseband_load

``--jobs`` defaults to the number of cores and ``--case NAME`` (repeatable) runs a subset. ``--ron``, ``--steps-per-cycle`` and ``--settle-cycles`` override the bench, and ``--output`` moves the run folders. Every case runs one single-threaded ngspice in its own folder ``build/study/baseband_load/<case>/``, which contains the deck, the log and the saved window. The table is printed and is written with the bench and the results to ``table.txt`` and ``results.json`` in the output folder. If a case's ngspice fails, or its output is missing or unreadable, the study ends with an error that names the case or the file, and no table is written.

Results
-------

The table below is from ``python -m tiaro.studies.baseband_load`` run on 2026-12-21 at 21:35 UTC (machine clock) with 8 jobs on 8 cores. The 17 cases took 41.6 s. Capacitances are per output (Cp, Cs) or per pair (Cd), and Cs + 2 Cd is the differential capacitance per node.

============  =====  =====  =====  =======  ======  ======  ===========  =======  ========  ========
case          Cp     Cs     Cd     Cs+2Cd   V1      V44     suppression  1-pole   rf/EMF    rf/EMF
\             (fF)   (pF)   (pF)   (pF)     (uV)    (uV)    (dB)         (MHz)    2441 MHz  2484 MHz
============  =====  =====  =====  =======  ======  ======  ===========  =======  ========  ========
diff_cp10     10     0      6.5    13.0     2361.4  81.1    29.29        1.13     2.437     2.288
diff_cp33     33     0      6.5    13.0     2765.7  222.6   21.88        3.41     2.240     1.846
diff_cp133    133    0      6.5    13.0     2254.1  435.8   14.27        8.61     1.745     0.989
diff_cp300    300    0      6.5    13.0     1972.7  491.9   12.06        11.28    1.555     0.717
shunt_19p5    33     19.5   0      19.5     1682.9  354.1   13.54        9.41     1.407     0.493
shunt_24      33     24.0   0      24.0     1681.7  288.8   15.30        7.60     1.406     0.464
shunt_40      33     40.0   0      40.0     1671.9  173.8   19.66        4.49     1.400     0.426
diff_cs1      33     1.0    6.5    14.0     1768.0  487.2   11.19        12.57    1.444     0.585
diff_cs3      33     3.0    6.5    16.0     1709.1  429.1   12.00        11.37    1.418     0.535
diff_cs6p5    33     6.5    6.5    19.5     1692.9  354.1   13.59        9.36     1.411     0.494
diff_cs13     33     13.0   6.5    26.0     1684.9  266.8   16.01        6.98     1.408     0.456
diff10_cs5    33     5.0    10.0   25.0     1697.5  277.2   15.74        7.21     1.414     0.462
hybrid        33     4.8    9.6    24.0     1698.4  288.6   15.39        7.52     1.414     0.467
hybrid_cp133  133    4.8    9.6    24.0     1698.0  287.4   15.43        7.49     1.414     0.466
hybrid_cp300  300    4.8    9.6    24.0     1697.3  285.5   15.48        7.44     1.414     0.465
hybrid_x2     33     9.6    19.2   48.0     1672.3  144.7   21.25        3.69     1.398     0.420
hybrid_pair4  33     4.8    19.2   43.2     1689.1  160.7   20.44        4.08     1.408     0.425
============  =====  =====  =====  =======  ======  ======  ===========  =======  ========  ========

``hybrid`` is the first-order hand estimate of 24 pF per node (one 4.8 pF unit to vss per output and two units across each pair). ``hybrid_pair4`` is the mixer core as sized (one unit to vss and four units across each pair, 43.2 pF per node). ``hybrid_x2`` doubles every capacitor of ``hybrid``.

Convergence was checked with further runs on the same day. Halving the time step (``--steps-per-cycle 128``) for diff_cp33, shunt_40, hybrid and diff_cs1 changed no suppression by more than 0.01 dB and no rf ratio by more than 0.001. Doubling the settling time (``--settle-cycles 4880``) for diff_cp33, diff_cp10, shunt_40, hybrid and hybrid_x2, and quadrupling it for diff_cp10, whose pole is the lowest, changed no figure at the printed precision.

A side run with the switch resistance of the first sizing (``--ron 122``, cases diff_cp33, shunt_24, hybrid and hybrid_x2) gave 22.13, 18.07, 18.11 and 23.76 dB, with rf/EMF of 1.708 and 0.728 for the hybrid. The same resistance gave 22.96 dB for hybrid_pair4 (``--ron 122 --case hybrid --case hybrid_pair4 --case hybrid_x2``, 21:34 UTC, which repeated 18.11 and 23.76 dB for the other two). In this model a larger switch resistance raises the suppression of the loads with capacitance to vss. The study does not separate the reason, which may be the match's low impedance at the LO harmonics noted in the mixer core sizing.

Findings
--------

With the capacitor across the pair alone, the suppression is set by the strays. It falls from 29.29 dB at Cp = 10 fF to 21.88 dB at 33 fF, 14.27 dB at 133 fF and 12.06 dB at 300 fF, although Cd is unchanged. The 3.41 MHz single pole of the 33 fF case is close to the estimate fLO Cp / (pi Cd) = 3.9 MHz. Cp is set by layout and routing, so a baseline that relies on it is not used.

As soon as a capacitance to vss is present, the suppression follows the differential capacitance per node Cs + 2 Cd and no longer depends on the strays. Cases shunt_19p5 and diff_cs6p5 (both 19.5 pF per node) give 13.54 dB and 13.59 dB, and shunt_24 and hybrid (both 24 pF per node) give 15.30 dB and 15.39 dB. The hybrid moves by only 0.09 dB between Cp = 33 fF and 300 fF. Note that a small Cs makes the pair capacitor worse than with no Cs at all (11.19 dB for diff_cs1 against 21.88 dB for diff_cp33), because the pole is then set by the 14 pF per node rather than by the 33 fF stray.

Capacitance to vss also gives rf the band-pass input impedance of a four-path filter. With every load that has Cs, rf/EMF at 2484 MHz is 0.42 to 0.59, well below the 2.48 of the source and match alone, while at 2441 MHz it stays at 1.40 to 1.44. The ratio between the two tones at rf is 7.9 dB to 10.4 dB. With the capacitor across the pair alone the ratio is only 0.6 dB at Cp = 10 fF, where rf/EMF (2.437 and 2.288) is close to that of the open match, and 1.7 dB at 33 fF. Larger strays pull the rf voltage down at both tones (1.745 and 0.989 at 133 fF), so what loading there is comes from the strays.

The hybrid load keeps the pole and the rf loading independent of strays, and splitting the per-node capacitance between Cs and Cd does not change the suppression. With 24 pF per node this model gives 15.39 dB (a single pole at 7.52 MHz), not the 21.0 dB (3.8 MHz) of the first-order estimate, in line with the plan review's finding that the match's harmonic impedance calls for about 1.8 times more capacitance. The mixer core was therefore sized at 43.2 pF per node, which gives 20.44 dB here with 60 ohm switches and 22.96 dB with 122 ohm. These absolute figures are those of the ideal-switch model and will be replaced by the tones bench.

Limitations
-----------

The switches are ideal resistors with no charge injection, clock feedthrough or gate coupling, and the AND gating of the mixer core is replaced by one switch per path with a quarter-period window. The only parasitic of the capacitors is Cp. The match is the textbook L-section for a 300 ohm load. In band the mixer does not present 300 ohm (rf/EMF is about 1.41 against 1.225 for 300 ohm), so the source is not matched and the in-band amplitudes are not those of a matched receiver. Only the I pair is measured, and the Q pair is assumed to behave in the same way.
