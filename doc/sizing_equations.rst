Sizing equations
================

Every design starts from equations fed by device data that ngspice measures on the kit's own models. The equations give the switch resistance, the gate and driver capacitance, the LO power, the baseband pole of the four-path AND mixer behind its matching network, and the L-section match. ``python -m tiaro.size sg13g2`` turns them into the first sizing in ``designs/sg13g2.toml``, from which the mixer core is built.

Device data
-----------

``python -m tiaro.characterise sg13g2 sky130`` writes the deck ``benches/<kit>/devices.sp``, runs it once at each of the kit's three corners (one thread per run, models, temperature and vdd of the corner added after the title line) and writes ``tiaro/kits/data/<kit>.toml``. Both files are generated and say so in their first line. The deck holds every device of a grid of five channel lengths and five finger widths, two fingers each, for both polarities, and two capacitor squares.

====================  ==========================================================================
figure                method
====================  ==========================================================================
on-resistance         10 mV across drain and source, source and bulk at 0 V, gate swept (0.5 to 1.5 V on SG13G2, 0.8 to 2.1 V on SKY130, 50 mV steps); stored as ohm um
gate capacitance      gate charge from 0 V to the corner's vdd over vdd, source, drain and bulk at 0 V (channel on at the end), fF/um
drain capacitance     drain charge from 0 V to vdd over vdd with the device off, fF/um, with the kit's default diffusion areas on SG13G2 and 0.29 um contacted strips on SKY130
MIM density           charge of 10 um and 40 um squares, split into area and perimeter terms
====================  ==========================================================================

``tiaro.devices`` interpolates the tables linearly in length, in the logarithm of the finger width and in the gate voltage, and refuses a point outside the grid. Figures at the minimum length follow, with the gate at the corner's vdd.

=======  =======  ==========  ==========  ===========  ===========  ===========  =============
kit      corner   n ohm um    p ohm um    n gate       p gate       n drain      MIM
                                          fF/um        fF/um        fF/um        fF/um2
=======  =======  ==========  ==========  ===========  ===========  ===========  =============
sg13g2   tt       657         1991        1.485        1.337        0.654        1.501
sg13g2   ss_hot   921         2837        1.380        1.245        0.667        1.651
sg13g2   ff_cold  524         1327        1.600        1.430        0.643        1.350
sky130   tt       771         3403        1.275        1.064        0.542        2.002
sky130   ss_hot   1108        4306        1.234        1.049        0.590        2.232
sky130   ff_cold  539         2756        1.313        1.070        0.493        1.782
=======  =======  ==========  ==========  ===========  ===========  ===========  =============

The on-resistance columns are for 2.4 um fingers (SG13G2) and 3.36 um fingers (SKY130).

Equations
---------

A branch of the AND mixer is an rf-side switch (width W1) in series with an output-side switch (W2), once in each mixer half, so its resistance is R = (R1 + R2) / 2. Every LO phase drives one rf-side and two output-side gates. The differential capacitance per output is Cs + 2 Cd, which with one unit to vss and four units across each pair is nine units.

The LO path power is the sum of C V^2 f over the four phases, each carrying its switch gates, its wiring, the outputs of its driver stages and the inputs of all but the first, plus the divider's measured power, which holds the first inputs since the divider drives them. The drivers are inverter chains that grow by a fanout of about four from a fixed first stage.

The baseband pole comes from a harmonic model of the four-path mixer with quarter-period windows. Exactly one branch conducts at a time, so the switch resistance adds to the source network's Thevenin impedance Zs. The excited baseband mode couples to the LO harmonics k = 1, -3, 5, -7 and so on, and charges each node with the admittance

    G(df) = sum over k of 4 |a_k|^2 / (Zs(k fLO + df) + R),   |a_k| = sinc(k / 4) / 4

where df is the offset from the LO. The baseband response is a(-1) Y1 E / (j 2 pi df C + G(df)), and the decay rate is the root of s C = G(s / (j 2 pi)), because Zs next to the carrier moves within the decay's own bandwidth. With a resistive source the sum is 1 / (4 (Rs + R)) and the pole is the familiar 1 / (2 pi 4 (Rs + R) C). Behind an L-section the shunt capacitor shorts the odd harmonics, which raises the pole. The sum runs to the 63rd harmonic. Truncated at the 7th it read the time constants of the proof cases 12 to 22 % longer than ngspice.

The matching network is the low-pass L-section (series inductor from the 50 ohm source, shunt capacitor at rf) whose output impedance is the conjugate of the mixer's input impedance at carrier plus 1 MHz. Its loaded Q is refused above 5. Because that input impedance depends on the network, the section is found by a damped fixed-point iteration on the model at the typical corner.

Proofs against ngspice
----------------------

``tiaro/proofs.py`` generates the decks ``tests/cases/proof_*.sp`` (``python -m tiaro.proofs write``) and compares each with its prediction at tt (``python -m tiaro.proofs run``). ``make test`` runs the same decks. The devices are deliberately unequal: widths of 1.5 um (one finger) and 5.4 um (three fingers) and lengths 3 times apart, off the characterisation grid, and two mixer cores, one with short wide fingers and one with 3.1 times (SG13G2) or 3 times (SKY130) longer and 3 times narrower fingers.

=================  ============================================================================  =========
figure             bench                                                                          tolerance
=================  ============================================================================  =========
on-resistance      10 mV across each device, gate at vdd                                          5 %
time constant      whole mixer core behind an L-section from 50 ohm to 300 ohm at the carrier,    15 %
                   ideal LO pulses with edges of a period/200, a tone at the carrier switched on
                   at 0 s; (I) - j (Q) averaged over each LO cycle and fitted as z[n+1] = a z[n] + b
LO power           the same cores driven by the tapered inverter drivers from ideal pulses, mean   15 %
                   supply power over 20 LO cycles after 5; the prediction leaves out the first
                   stage inputs, which the pulses charge
=================  ============================================================================  =========

The figures below are from ``python -m tiaro.proofs run`` on the committed decks (AMD EPYC host, 8 jobs, about 15 s). Ratios are predicted over simulated.

=======  ================  ==================  =========  =========  ======
kit      figure            case                predicted  simulated  ratio
=======  ================  ==================  =========  =========  ======
sg13g2   on-resistance     nmos 1.5/0.15       485.4      482.9      1.005
sg13g2   on-resistance     nmos 5.4/0.15       133.1      132.5      1.005
sg13g2   on-resistance     nmos 1.5/0.45       1024.3     1023.6     1.001
sg13g2   on-resistance     nmos 5.4/0.45       283.0      282.8      1.001
sg13g2   on-resistance     pmos 1.5/0.15       1510.2     1533.0     0.985
sg13g2   on-resistance     pmos 5.4/0.15       422.8      429.3      0.985
sg13g2   on-resistance     pmos 1.5/0.45       4198.2     4208.0     0.998
sg13g2   on-resistance     pmos 5.4/0.45       1180.7     1183.7     0.998
sg13g2   time constant ns  short_wide          23.38      21.83      1.071
sg13g2   time constant ns  long_narrow         71.90      62.51      1.150
sg13g2   LO power uW       short_wide          629.9      687.2      0.917
sg13g2   LO power uW       long_narrow         583.2      661.8      0.881
sky130   on-resistance     nmos 1.5/0.18       617.3      626.9      0.985
sky130   on-resistance     nmos 5.4/0.18       169.1      172.8      0.979
sky130   on-resistance     nmos 1.5/0.6        1683.2     1680.0     1.002
sky130   on-resistance     nmos 5.4/0.6        462.8      462.3      1.001
sky130   on-resistance     pmos 1.5/0.18       2746.2     2745.4     1.000
sky130   on-resistance     pmos 5.4/0.18       755.4      757.8      0.997
sky130   on-resistance     pmos 1.5/0.6        7598.6     7625.5     0.997
sky130   on-resistance     pmos 5.4/0.6        2121.5     2128.0     0.997
sky130   time constant ns  short_wide          26.15      26.16      0.999
sky130   time constant ns  long_narrow         98.64      93.03      1.060
sky130   LO power uW       short_wide          443.0      490.5      0.903
sky130   LO power uW       long_narrow         372.1      415.6      0.896
=======  ================  ==================  =========  =========  ======

The SG13G2 long-channel time constant misses its tolerance by 0.03 % and stands in ``signoff/pending`` (``tiaro:proofs:pole_long_channel``). Its test is kept as an expected failure. The model leaves out the charge in the switch channels and on the intermediate nodes, which every cycle moves between neighbouring outputs and adds conductance in proportion to L^2 fLO, so the error is largest for the long-channel core at 2440 MHz. Two side runs with ideal switches (SKY130 short-wide resistance, not kept) bound the model's other assumption. Four ideal switches with 7.3 pF from each output to ground read 8.81 ns against 8.65 ns. The AND core with the same 7.3 pF per node made of 0.8 pF to vss and 3.25 pF across each pair read 10.0 ns, because a node then sees only about 1.5 pF within its own window and charges noticeably during it. The proof cases therefore use about 20 pF per node, as the design does.

The LO power reads 8 to 12 % low, because C V^2 f counts neither the drivers' short-circuit current nor the Miller doubling of their gate-drain overlap. The first sizing keeps a 10 % margin on the power row for this.

Each equation is also held to a hand calculation in ``tests/test_equations.py``: the L-section elements for 50 to 300 ohm (7.293 nH, 486.2 fF), |S11| of one third for a load twice or half the matched one, the input impedance R / (1 - 8 / pi^2) and gain 20 log10(4 sqrt 2 / pi) = 5.11 dB of a mixer driven from a stiff source, the time constant 4 (Rs + R) C from a resistive source, C V^2 f, and the branch, gate and capacitor sums of a known core.

Sizing
------

The targets are written in ``tiaro/size.py`` (``TARGETS``). ``make sizing`` runs ``python -m tiaro.size sg13g2``, which reads the device data, the extracted LO wiring per phase of the core (``designs/sg13g2_lo_wiring.toml``, mixer core notes) and the divider's measured power per process corner (``designs/sg13g2_divider_power.toml``, divider study notes), and writes ``designs/sg13g2.toml``.

1. The rf-side and output-side switches have 6 and 4 fingers (a ratio of 1.5 against the least-resistance ratio of sqrt 2) at the minimum length. Every finger width from 0.3 to 4.8 um in 0.05 um steps is a candidate.
2. For each finger the capacitor unit is the smallest, in 0.05 um steps, for which the suppression of a 44 MHz blocker against the 1 MHz tone is at least 21.5 dB (20 dB and 1.5 dB of margin for the model's long time constants) and the pin-referred gain at least -3 dB at all three corners, with the network matched at tt within the loaded Q of 5 and then held. A finger stays a candidate if the droop at 1 MHz then holds too. The corner reducer picks the worst corner of each figure.
3. The drivers taper from a fixed first stage (0.5 / 1 um) by a fanout of about four to the phase's switch gates and extracted wiring.
4. The LO path power of each candidate is evaluated at the three process corners (tt at 27 C, ss at 85 C, ff at -40 C), all at the 1.2 V of the power row: the switch gates, the driver stages and the wiring as C V^2 f with that corner's device data (``tiaro.budget``), and the divider as its study measured it at that condition. The drivers' first inputs are left out, because the divider drives them and its measured power holds them. The budget is the row's 1 mW less 10 % of margin, 0.9 mW, at the worst of the three corners.
5. The sizing takes the widest finger whose path fits the budget at its worst corner. If none fits, it takes the candidate whose worst corner draws least, writes the shortfall into the sizing file's second line and prints it.

The device data of ss and ff are characterised at 1.08 V and 1.32 V. Their gate and drain charge per volt is used at 1.2 V; the budget's test holds the supply of the C V^2 f terms at 1.2 V.

Droop target
~~~~~~~~~~~~

The first sizing held the response at 1 MHz within 1 dB of that at 1 kHz. This target is the project's, not a row of the specification, and it was what stopped the switch width first: with narrower switches the least capacitor for the suppression (or, below about 0.7 um fingers, for a match within Q 5) puts the baseband pole near 1 MHz, and at ss_hot the droop grows to 2 to 5 dB. The target is now 3 dB: the baseband's -3 dB corner at or above the in-channel tone at every corner.

- The conversion gain row is defined on the 1 MHz tone, so the droop to 1 MHz is already inside the figure that the row gates; the predicted worst gain of the new sizing is 3.54 dB at ss_hot against the row's -3 dB.
- Paper IV of *Receiver Front-Ends in CMOS with Ultra-Low Power Consumption* receives Bluetooth Low Energy, GFSK at 1 Mbps in channels 2 MHz apart (section II), whose signal spans about 0.5 MHz at baseband, and its mixer-first front-end measured a -3 dB bandwidth of 1.15 MHz (section V). A first-order pole at 1 MHz holds 0.5 MHz flat within 1 dB, the in-channel flatness the old target asked for, and the baseband amplifier and channel filter follow the mixer.
- The tilt moves the two tones of a GFSK channel by unequal amounts, which a limiter or discriminator ignores and a matched filter sees as a loss of a few tenths of a dB. Below 3 dB the candidates at 0.3 and 0.35 um fingers (3.8 and 4.9 dB at ss_hot) stay out.

Result
~~~~~~

The divider study's power at 1.2 V (extracted divider with the stacked drivers of the LO drivers notes, ``python -m tiaro.studies.divider --jobs 7``, started 2026-12-22T17:37 UTC) is 1.348 mW at tt, 0.942 mW at ss and 1.629 mW at ff, marked as dividing at ff only. It exceeds the 0.9 mW budget at tt and ff before any switch is driven, so no candidate fits, and the sizing takes the one of least path power: 0.4 um fingers. Predicted LO path power from ``designs/sg13g2.toml``, in mW:

==========  ============  =======  ======  =======  =====  ======
corner      switch gates  drivers  wiring  divider  total  budget
==========  ============  =======  ======  =======  =====  ======
tt          0.119         0.137    0.142   1.348    1.746  0.9
ss          0.110         0.132    0.142   0.942    1.326  0.9
ff          0.128         0.142    0.142   1.629    2.041  0.9
==========  ============  =======  ======  =======  =====  ======

For the row to hold with this path at ff, the divider may draw at most 0.49 mW there.

The same study measured 2.113 mW at ff for the divider and the drivers' supply together, which feeds the drivers, the switch gates and the core's wiring: against it the path's three C V^2 f terms read 0.413 mW and the study 0.485 mW, 15 % less, and the total 3.4 % less. The study's split run at tt (a schematic divider with a supply per group of cells, the extracted input cell, drivers and core) put the switch gates at 0.116 mW against 0.119 predicted and the core's wiring at 0.138 against 0.142, and the drivers at 0.226 mW against 0.137: the driver term leaves out the drivers' own extracted wiring (33.0 fF in the cell, most of it inside the chains) and their short-circuit current. With the chains side by side in one row (before they were stacked) the split read 0.277 mW for the drivers and the path at ff 0.535 mW, 23 % above the prediction. The budget's margin of 10 % does not cover the driver term's error; the shortfall stands as predicted.

Old and new sizing, predicted by the harmonic model:

==============================  ================================  ================================
item                            before                            now
==============================  ================================  ================================
finger width                    0.85 um                           0.4 um
switches (6 and 4 fingers)      5.1 um and 3.4 um                 2.4 um and 1.6 um
total switch width              47.6 um                           22.4 um
capacitor unit                  39.5 um square                    57.25 um square
capacitor area                  18723 um2                         39331 um2
drivers (N / P)                 0.5 / 1 um, then 1.83 / 3.66 um   0.5 / 1 um, then 1.5 / 2.99 um
match                           14.597 nH, 257.55 fF, Q 4.48      16.290 nH, 201.53 fF, Q 5.00
gain at tt, worst               5.37 dB, 5.22 dB (ss_hot)         4.58 dB, 3.54 dB (ss_hot)
suppression, worst              21.53 dB (ff_cold)                30.86 dB (ff_cold)
droop at 1 MHz, worst           0.09 dB (ss_hot)                  2.94 dB (ss_hot)
path less divider at ff         0.583 mW                          0.413 mW
==============================  ================================  ================================

Per corner, now:

==========  =========  =======  ===========  ==========  =========  =======  =========
corner      R (ohm)    C (pF)   tau (ns)     supp. (dB)  gain (dB)  S11 (dB)  droop (dB)
==========  =========  =======  ===========  ==========  =========  =======  =========
tt          382.8      44.35    175.5        31.95       4.58       -127.2   1.07
ss_hot      564.7      48.79    234.6        32.67       3.54       -25.6    2.94
ff_cold     291.8      39.92    138.8        30.86       5.00       -32.1    0.06
==========  =========  =======  ===========  ==========  =========  =======  =========

Below 0.7 um fingers the match, not the suppression, sets the capacitor: the mixer's input impedance at carrier plus 1 MHz rises with the switch resistance, and only a larger capacitor brings it low enough for an L-section of Q 5 from 50 ohm. The capacitor area therefore doubles for 0.17 mW less path power at ff, and the core's area moves further from the area stretch row (mixer core notes). The narrower switches lower the gain by 0.8 dB at tt and raise the suppression by 9 dB; the equations predict neither the out-of-band IIP3 nor the noise figure, which the higher branch resistance degrades, and the twotone and noise benches will measure them.

The model's gain and S11 are those of ideal windows and an ideal network, and the tones bench will replace them. The optimiser will trade the switch width against the out-of-band IIP3 row.

Tests
~~~~~

``tests/test_budget.py`` holds the per-corner switch gate term at ff to a hand calculation (4 x 14 um x 1.607 fF/um x 1.44 V^2 x 2.44 GHz = 316.2 uW, within 2 %) and the wiring term to 1.2 V rather than the corner's 1.32 V; the worst corner in both orders and at each of the three corners; a total 0.1 uW past and inside the budget; and the power file missing, without a corner, with a garbled or negative power, without a temperature or a verdict, or with a bad date. ``tests/test_size.py`` holds the committed sizing to the generator, the rows and Q of the chosen sizing, every narrower finger missing a row, the choice of the widest fitting and of the least power in both orders of the candidates, and a power file at the wrong supply or temperature.
