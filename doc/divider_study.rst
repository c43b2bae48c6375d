Divider study
=============

``tiaro.studies.divider`` runs extracted LO dividers on the design's extracted input cell, drivers and mixer core, and gives for each whether it divides, its start-up, its highest dividing 2xLO frequency, the quadrature error, duty and swing at the switch gates, the latch's regeneration at the fast conditions and the LO path power at 1.2 V. It writes the divider's power per process corner into ``designs/sg13g2_divider_power.toml`` for the sizing.

An earlier form of the study compared four schematic candidates (a static divider, current-mode latches on the 2xLO directly, the same on coupled clocks, and clocked-CMOS latches) and chose the current-mode latches without a tail on coupled clocks; that design did not divide after extraction, and the fourth design review replaced it (design review, fourth review). The study now compares extracted cells.

Candidates
----------

=========  =================================================================================================
candidate  divider
=========  =================================================================================================
tail       the design: ``tiaro.lo.divider`` as drawn by ``make views`` (LO divider notes), extracted by ``signoff extract``
notail     the former design, current-mode latches with no tail on coupled clocks and a diode clock bias, drawn here in one flat cell by the generic cell layout and extracted by ``signoff extract``
=========  =================================================================================================

``--tail schematic`` runs the design's schematic netlist in place of its extraction, for comparison; the other cells stay extracted.

Bench
-----

=========  =======  =======  ===========  ===========
condition  process  vdd (V)  temperature  capacitors
=========  =======  =======  ===========  ===========
tt         tt       1.2      27 C         typ
ss_hot     ss       1.08     85 C         wcs
ff_cold    ff       1.32     -40 C        bcs
slow_cold  ss       1.08     -40 C        typ
fast_hot   ff       1.08     85 C         typ
ss_1v2     ss       1.2      85 C         wcs
ff_1v2     ff       1.2      -40 C        bcs
=========  =======  =======  ===========  ===========

The last two, with tt, give the power at the 1.2 V of the power row. The 2xLO is ``sin({vdd/2} 0.4 4880meg)`` on lo2x_p and its negative on lo2x_n, through the extracted input cell; rf goes through 50 ohm to ground. The step is the LO period over 60 with ``.options klu``.

======================  ===========================================================================================
run                     what it gives
======================  ===========================================================================================
steady                  60 LO cycles from an ``.ic`` that presets m low and s high: divides or not, quadrature error, duty, swing, AND window overlap, power, 2xLO input capacitance, over the last 20 LO cycles
startup                 160 LO cycles from a 4-cycle supply ramp with the latch outputs shorted and the reference held at zero current until 100 cycles: LO cycles from release until the phases run in order
sweep                   steady runs at 2xLO steps of 2.5 % upward from 4880 MHz until the divider stops, read by ``tiaro.measure.margin``
half step               the highest and the next step at tt again at 120 steps per LO cycle
regeneration            the master holding with its outputs started 10 mV apart, at ff_cold and fast_hot
split                   a schematic steady run at tt with a supply per group of the divider's sub-cells
======================  ===========================================================================================

The phase figures come from ``tiaro.measure.startup``; a run in which the phases do not settle in order gives its reason in the tables. A startup run ends 60 LO cycles after release, before the divider's bias has settled, so it shows that the chain starts and not that it keeps dividing; the start-up bench runs 400 LO cycles for that (bench notes, start-up bench). ``results.json`` records every figure with the sha256 of each netlist.

Running the study
-----------------

.. code-block:: sh

   make views
   .venv/bin/python -m tiaro.studies.divider --jobs 6

It needs ``signoff`` on the path, since it extracts its cells itself (``build/divider_study/divider_study.toml``). ``--candidate`` (repeatable) runs a subset, ``--tail schematic`` the design's schematic, and ``--output`` moves the run folders from ``build/divider_study/``. A missing or stale view, a failed extraction or a garbled run ends the study with an error that names the folder.

Results
-------

The recorded runs below predate the window overlap row; the start-up bench gives the figure for the extracted chain (bench notes, start-up bench).

Extracted, ``.venv/bin/python -m tiaro.studies.divider --jobs 7`` started 2026-12-22T17:37 UTC on the 0.4 um sizing of the LO path budget (sizing equations notes) with the stacked drivers (LO drivers notes): 52 ngspice runs in 327 s of wall time on an AMD EPYC host with 8 cores. The tail candidate is the drawn design. The same command on the present layout, started 2026-12-24T07:42 UTC with ``--output`` in a scratch folder (542 s on the Intel Xeon host at 2.00 GHz), gave the figures of this run given here and in the power file to the digits shown.

==================================  ================  ==============  ================  ==============  ==============
figure                              tt                ss_hot          ff_cold           slow_cold       fast_hot
==================================  ================  ==============  ================  ==============  ==============
tail divides from ``.ic``           no (lo_in stuck)  no              yes               no              no
tail start-up, LO cycles            14.9              none            10.6              none            none
tail highest 2xLO, MHz              none              none            6727 (+37.9 %)    none            none
tail quadrature error, deg          \-                \-              -1.71             \-              \-
tail duty                           \-                \-              0.513 to 0.538    \-              \-
tail least swing, V                 \-                \-              1.375             \-              \-
notail divides from ``.ic``         no                no              no                no              no
==================================  ================  ==============  ================  ==============  ==============

The tail master regenerates from 10 mV in 264 ps at ff_cold and 2.9 ns at fast_hot, where it holds. The notail candidate neither divides nor starts at any condition. Power at 1.2 V, the divider and the drivers' supply (divider alone): 1.735 mW (1.348) at tt with three phases running, 0.942 mW (0.942) at ss_1v2 with none, 2.113 mW (1.629) at ff_1v2 dividing. The 2xLO input capacitance is 23 to 24 fF per pin. Two earlier runs gave the same verdicts and margin: at the 0.85 um sizing (started 15:46 UTC, 289 s) a quadrature error of +17.10 deg at ff_cold and 1.853 mW (1.373) at tt and 2.389 mW (1.673) at ff_1v2; at the 0.4 um sizing with the drivers' chains side by side (started 16:53 UTC, 292 s) +12.94 deg, 1.761 mW (1.372) and 2.206 mW (1.671).

Power split at tt, from the same run's split (a schematic divider with a supply per group of its cells, the extracted input cell, drivers and core), in mW: reference and bias cell 0.103, latches 0.350, restore cells 0.718, drivers 0.226, switch gates 0.116, LO wiring 0.138, total 1.651; with the drivers' chains side by side the restore cells read 0.764 and the drivers 0.277.

Schematic divider at the 0.85 um sizing, ``.venv/bin/python -m tiaro.studies.divider --jobs 6 --tail schematic --candidate tail --output build/divider_study_schematic`` started 2026-12-22T15:55 UTC: 76 runs in 200 s on the same host.

==================================  ================  ==============  ================  ==============  ==============
figure                              tt                ss_hot          ff_cold           slow_cold       fast_hot
==================================  ================  ==============  ================  ==============  ==============
divides from ``.ic``                yes               no (lo_qn)      yes               no (lo_qn)      yes
start-up, LO cycles                 10.2              none            12.4              none            10.7
highest 2xLO, MHz                   5659 (+16.0 %)    none            9273 (+90.0 %)    none            6403 (+31.2 %)
quadrature error, deg               +24.73            \-              +16.99            \-              +23.49
duty                                0.434 to 0.521    \-              0.473 to 0.520    \-              0.451 to 0.523
least swing, V                      1.253             \-              1.380             \-              1.123
==================================  ================  ==============  ================  ==============  ==============

The half-step run at tt divides at 5659 MHz and not at 5801 MHz, so the margin holds within one sweep step. At ss_hot and slow_cold three phases run and lo_qn stays low: a probe of the ss_hot steady deck with the drivers' inputs saved found d_qn swinging from 0 to 0.98 V and lo_qn reaching only 0.31 V, so there the extracted drivers fail, not the divider. The quadrature errors of 17 to 25 degrees come from the drivers' extracted layout as well; with schematic drivers the earlier form of the study found less than 0.9 degrees (its notes at commit a641720).

At the 0.85 um sizing the split at tt read reference and bias cell 0.103, latches 0.351, restore cells 0.766, drivers 0.336, switch gates 0.237, LO wiring 0.123, total 1.915 mW; the restore cells, at twice their first current, take 40 % of the path.

Schematic divider at the 0.4 um sizing with the stacked drivers (LO drivers notes), the same command started 2026-12-22T17:26 UTC: 136 runs in 417 s on the same host with 7 jobs.

==================================  ================  ==============  ================  ==============  ==============
figure                              tt                ss_hot          ff_cold           slow_cold       fast_hot
==================================  ================  ==============  ================  ==============  ==============
divides from ``.ic``                yes               yes             yes               yes             yes
start-up, LO cycles                 9.6               15.0            12.9              13.5            11.1
highest 2xLO, MHz                   9273 (+90.0 %)    6094 (+24.9 %)  12784 (+162.0 %)  6403 (+31.2 %)  7611 (+56.0 %)
quadrature error, deg               -1.01             -1.61           +0.69             -2.25           -0.98
duty                                0.506 to 0.508    0.478 to 0.483  0.514             0.453 to 0.461  0.510 to 0.512
least swing, V                      1.261             1.119           1.384             1.134           1.129
==================================  ================  ==============  ================  ==============  ==============

With the stacked drivers the schematic divider divides, starts and keeps its margin at all five conditions, and the quadrature error falls from 17 to 25 degrees to at most 2.25 degrees, so the failure at ss_hot and slow_cold and the error were the drivers' side-by-side layout. The half-step run at tt divides at 9273 MHz and not at 9505 MHz. The master regenerates from 10 mV in 189 ps at ff_cold and 338 ps at fast_hot. Power at 1.2 V, divider and drivers' supply (divider alone): 1.651 mW (1.171) at tt, 1.485 (1.016) at ss_1v2 and 1.846 (1.356) at ff_1v2, all dividing; split at tt: reference and bias cell 0.103, latches 0.350, restore cells 0.718, drivers 0.226, switch gates 0.116, LO wiring 0.138. The 2xLO input capacitance is 11.7 to 12.7 fF per pin.

An earlier run of this command at the 0.4 um sizing, before the drivers were restacked, stopped with "the sweep still divides within 40 steps": at ff_cold the last step allowed (13.1 GHz) failed once, and the plan asked for a second failing step beyond the limit. A single failure at the last step now ends the sweep, since it bounds the margin (``tests/test_divider_study.py``).

The divider's power per process corner in ``designs/sg13g2_divider_power.toml`` is from the extracted run: 1.348 mW at tt, 0.942 mW at ss and 1.629 mW at ff at 1.2 V, marked as dividing at ff only. Only a run of the extracted divider writes the file (``--tail schematic`` leaves it alone), since the sizing's budget is the extracted divider's.
