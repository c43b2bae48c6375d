Divider study
=============

The LO divider of the SG13G2 design is a pair of current-mode latches with no tail source, clocked by the 4880 MHz 2xLO through coupling capacitors. It is built from the ``[divider]`` table of ``designs/sg13g2.toml`` by ``tiaro.lo.input_stage``, which gives the two capacitors of ``tiaro_lo_input``, and ``tiaro.lo.divider``, which gives the latches, their clock bias and the restore inverters of ``tiaro_lo_divider``.

Each latch has a clock pair to vss, a data pair and a cross-coupled hold pair, with PMOS loads in triode whose gates are on vss. The master tracks while ckp is high and the slave while ckn is high, so the slave's outputs follow the master's a quarter LO period later. The clock nodes take the 2xLO through cap_cmim capacitors of 8.16 um side (about 100 fF). Their DC level is set by a PMOS reference into an NMOS diode that replicates the clock devices, and each clock node is tied to the diode through an NMOS of 0.15 um by 0.3 um in triode with its gate on vdd. Each latch output drives an inverter, and a weak cross-coupled inverter pair holds the two restored outputs of each latch complementary. The four restored phases d_ip, d_in, d_qp and d_qn drive the tapered LO drivers.

=====================  ============================  ====================================
part                   size                          sizing keys
=====================  ============================  ====================================
clock pairs            4 um, 4 fingers               clock_um, clock_fingers
data pairs             3 um, 3 fingers               data_um, data_fingers
hold pairs             1.5 um, 2 fingers             hold_um, hold_fingers
PMOS loads             1 um by 0.13 um               load_um, load_length_um
restore inverters      0.4 um NMOS, 1.2 um PMOS      restore_nmos_um, restore_pmos_um
keepers                0.15 um NMOS, 0.3 um PMOS     keeper_nmos_um, keeper_pmos_um
PMOS reference         0.6 um by 2 um                reference_um, reference_length_um
diode                  2 um, 2 fingers               diode_um, diode_fingers
bias NMOS              0.15 um by 0.3 um             bias_resistor_um, bias_resistor_length_um
coupling capacitors    8.16 um side                  coupling_side_um
=====================  ============================  ====================================

Lengths not given are 0.13 um.

This design was chosen because it is the only candidate of the study that divides from a preset state and also starts from a supply ramp at all five conditions. Over those conditions its quadrature error at the switch gates stays within 0.89 degrees, its duty within 0.448 and 0.640, and its swing at or above 0.998 V. The coupling capacitors free the clock pairs' DC level from the 2xLO common mode of VDD/2, and the same latches driven directly from the 2xLO do not divide at slow_cold. The design does not meet the LO power row of the specification. At 1.2 V it draws 1.194 to 1.488 mW across the process corners against the row's 1 mW, as the last section sets out.

Candidates
----------

Every candidate drives the design's tapered drivers (``tiaro.lo.drivers`` from ``designs/sg13g2.toml``, 0.5 um and 1 um, then 1.83 um and 3.67 um), which drive the extracted mixer core.

============  ==================================================================================================
candidate     circuit
============  ==================================================================================================
static        the static complementary divider of Paper IV of *Receiver Front-Ends in CMOS with Ultra-Low Power Consumption* (section IV.B, Fig. 10b)
cml_direct    the latch pair of the design with its clock pairs on lo2x_p and lo2x_n, and level-shift inverters
cml_coupled   the design, built from ``tiaro.lo.input_stage`` and ``tiaro.lo.divider`` through ``tiaro.views.spice.subcircuit``
clocked_cmos  differential clocked-CMOS latches on coupled clocks, level-shifted by diode stacks
============  ==================================================================================================

The static divider has the sizes of the speed prototype (``benches/sg13g2/speed_prototype.sp``). An inverter of 2 um and 4 um on each 2xLO pin gives the clocks. Each latch is a transmission gate of 1 um and 2 um, a forward inverter of 2 um and 4 um, a back inverter of 1 um and 2 um and a hold gate of 0.3 um and 0.6 um, and the latch outputs drive the drivers directly.

cml_direct has the latch widths of the design with one finger each. Its clock pairs sit at the 2xLO's own DC level of VDD/2, and each latch output drives an inverter of 0.3 um and 1.2 um.

In clocked_cmos each latch has two clocked inverters in the forward path, with 1 um NMOS and 2 um PMOS for both the signal and the clock devices, and two cross-coupled clocked inverters of 0.2 um and 0.4 um that hold. The NMOS clock gates take the 2xLO through capacitors of 6 um side and the PMOS clock gates through capacitors of 9 um side. The NMOS clock gates are biased two NMOS diodes of 0.3 um above vss, fed by a PMOS of 0.15 um by 20 um from vdd, and the PMOS clock gates two PMOS diodes below vdd in the same way. Each clock node is tied to its bias through a pseudo-resistor of 0.15 um by 1 um. Restore inverters of 0.3 um and 0.6 um with keepers of 0.15 um and 0.2 um follow the latches.

The sizes of cml_direct and clocked_cmos come from the exploration that led to the design. The candidates that are not drawn use one finger per device, while the design uses its drawn finger counts.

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

The last two rows, with tt, give the LO path power at the 1.2 V of the power row. Every run goes through ``tiaro.ngspice``, which puts the kit's models, ``.temp`` and ``.param vdd`` into the deck and runs one single-threaded ngspice in a folder of its own.

Each deck holds the candidate, the drivers and the extracted mixer core ``build/signoff/mixer_sg13g2/netlists/tiaro_mixer_core.spice``, with rf through 50 ohm to ground. The 2xLO sources are ``sin({vdd/2} 0.4 4880meg)`` on lo2x_p and its negative, ``sin({vdd/2} -0.4 4880meg)``, on lo2x_n. The time step and the largest time step are one hundredth of the LO period (4.098 ps), with ``.options klu rshunt=1e12``. The shunt of 1 Tohm on every node was added because the operating point of the static divider's steady run did not converge at slow_cold without it (scratch runs, not kept). Results are saved on the time-step grid after ``linearize``.

Each candidate has two runs per condition.

- The ramp run lasts 300 LO cycles. The supply rises linearly from 0 V to vdd over the first 4 LO cycles and no node is preset. It gives the start-up.
- The steady run lasts 100 LO cycles at a constant supply, from an ``.ic`` that presets the latch outputs to one state of the division (m low and s high, and for the static divider the transmission-gate nodes to match). It gives every other figure.

The phase figures come from ``tiaro.measure.startup``, with the release at the end of the supply ramp (4 LO cycles, in both runs) and a window of the last 20 LO cycles. Start-up is the number of LO cycles from the release to the lo_ip rise from which every cycle runs in order to the end of the run. The quadrature error is the worst of the mean pulse-centre errors of lo_qp, lo_in and lo_qn against 90, 180 and 270 degrees after lo_ip, with its sign. Duty and swing are taken on the four switch gates. A run in which the phases do not settle in order fails the reader, and its message is kept as the reason.

One supply feeds the divider and the drivers, and the LO path power is the mean of its current times v(vdd) over the last 20 LO cycles of the steady run. The power that the 2xLO sources deliver is not counted. The input capacitance at each 2xLO pin is read from the fundamental at 4880 MHz of the source's current into the circuit against its voltage, over the same window. A further steady run at tt puts the devices of ``tiaro_lo_divider`` on three supplies (clock bias, latches, restore inverters with their keepers) and leaves the drivers alone on the main supply.

Running the study
-----------------

The study is started from the repository root in the project virtualenv, with ``make divider-study`` or directly:

.. code-block:: sh

   .venv/bin/python -m tiaro.studies.divider

It needs the extracted core netlist, which a signoff run of ``signoff/mixer_sg13g2.toml`` writes into ``build/``, and it stops with an error if the file is missing. ``--jobs`` sets the number of parallel ngspice runs (4 by default), ``--candidate NAME`` (repeatable) runs a subset, ``--startup-cycles`` and ``--steady-cycles`` change the run lengths, and ``--output`` moves the run folders from ``build/divider_study/``. Each run has its folder ``<candidate>/<condition>_ramp``, ``<condition>_steady`` or ``tt_split``, which holds the deck, the log, the phases (``startup.dat``) and, for the steady runs, the supply and 2xLO waves (``supply.dat``). The tables are printed and written to ``tables.rst``, and every figure with the bench to ``results.json``. If an ngspice run fails, or a log or data file is missing or garbled, the study ends with an error that names the folder, and no table is written.

Results
-------

The tables are from ``.venv/bin/python -m tiaro.studies.divider`` started on 2026-12-22 at 05:01 UTC (machine clock). Its 49 runs took 1031 s (17.2 min) of wall time with 4 jobs on an AMD EPYC host (the model name that ``lscpu`` gives) with 8 cores, which other work shared during the run. The extracted core netlist had the sha256 ``cc01d43e0780a41180f1fa7d614dfcd02fb952e88b683180ded15f07f6f6006a``, which ``results.json`` records with every figure.

Whether the candidate divides in the steady run:

============  ======  ======  =======  =========  ========
candidate     tt      ss_hot  ff_cold  slow_cold  fast_hot
============  ======  ======  =======  =========  ========
static        no (1)  no (2)  yes      no (3)     no (4)
cml_direct    yes     yes     yes      no (5)     yes
cml_coupled   yes     yes     yes      yes        yes
clocked_cmos  yes     yes     yes      yes        yes
============  ======  ======  =======  =========  ========

Start-up in the ramp run, in LO cycles from the end of the supply ramp:

============  =========  =========  =========  =========  =========
candidate     tt         ss_hot     ff_cold    slow_cold  fast_hot
============  =========  =========  =========  =========  =========
static        none (6)   none (7)   0.6        none (8)   none (9)
cml_direct    1.4        1.7        0.8        none (10)  0.9
cml_coupled   31.6       64.0       21.4       49.4       37.6
clocked_cmos  none (11)  none (12)  none (13)  none (14)  none (15)
============  =========  =========  =========  =========  =========

Quadrature error at the switch gates, in degrees:

============  =====  ======  =======  =========  ========
candidate     tt     ss_hot  ff_cold  slow_cold  fast_hot
============  =====  ======  =======  =========  ========
static        \-     \-      -17.21   \-         \-
cml_direct    -0.63  -0.91   -0.38    \-         -0.64
cml_coupled   -0.59  -0.89   -0.39    -0.74      -0.63
clocked_cmos  -0.58  -0.91   -0.37    -0.90      -0.60
============  =====  ======  =======  =========  ========

Duty at the switch gates, lowest to highest of the four phases:

============  ==============  ==============  ==============  ==============  ==============
candidate     tt              ss_hot          ff_cold         slow_cold       fast_hot
============  ==============  ==============  ==============  ==============  ==============
static        \-              \-              0.492 to 0.526  \-              \-
cml_direct    0.601 to 0.601  0.560 to 0.560  0.544 to 0.544  \-              0.582 to 0.582
cml_coupled   0.509 to 0.510  0.578 to 0.578  0.484 to 0.484  0.638 to 0.640  0.448 to 0.448
clocked_cmos  0.502 to 0.502  0.497 to 0.498  0.495 to 0.495  0.521 to 0.521  0.482 to 0.483
============  ==============  ==============  ==============  ==============  ==============

Smallest swing at the switch gates, in V:

============  =====  ======  =======  =========  ========
candidate     tt     ss_hot  ff_cold  slow_cold  fast_hot
============  =====  ======  =======  =========  ========
static        \-     \-      1.384    \-         \-
cml_direct    1.264  1.069   1.387    \-         1.129
cml_coupled   1.260  1.076   1.385    0.998      1.123
clocked_cmos  1.260  1.094   1.385    1.125      1.126
============  =====  ======  =======  =========  ========

LO path power at each condition, in mW. A star marks a run that does not divide.

============  =======  =======  =======  =========  ========
candidate     tt       ss_hot   ff_cold  slow_cold  fast_hot
============  =======  =======  =======  =========  ========
static        0.944 *  0.359 *  1.308    0.326 *    0.841 *
cml_direct    1.316    0.801    1.993    0.362 *    1.104
cml_coupled   1.324    0.870    1.881    0.884      1.055
clocked_cmos  0.851    0.604    1.102    0.617      0.690
============  =======  =======  =======  =========  ========

LO path power at 1.2 V, in mW:

============  =======  ==============  ===============
candidate     tt       ss, 85 C, wcs   ff, -40 C, bcs
============  =======  ==============  ===============
static        0.944 *  0.584 *         1.059
cml_direct    1.316    1.150           1.500
cml_coupled   1.324    1.194           1.488
clocked_cmos  0.851    0.807           0.892
============  =======  ==============  ===============

Input capacitance at lo2x_p and lo2x_n, in fF:

============  ===========  ===========  ===========  ===========  ===========
candidate     tt           ss_hot       ff_cold      slow_cold    fast_hot
============  ===========  ===========  ===========  ===========  ===========
static        11.7 / 11.7  8.8 / 8.8    14.3 / 14.3  8.0 / 8.1    12.2 / 12.2
cml_direct    14.4 / 14.4  13.7 / 13.7  16.3 / 16.3  13.9 / 13.9  14.8 / 14.8
cml_coupled   11.2 / 11.2  10.6 / 10.6  12.2 / 12.2  11.1 / 11.1  11.2 / 11.2
clocked_cmos  12.9 / 12.9  12.2 / 12.2  13.9 / 13.9  12.7 / 12.7  12.4 / 12.4
============  ===========  ===========  ===========  ===========  ===========

The reasons below are the reader's messages. The rises column counts the rises of lo_ip, lo_qp, lo_in and lo_qn through vdd/2 over the last 20 LO cycles, where a divider in order gives 20 each.

====  ============  =========  ======  ===========  ========================================================================================
note  candidate     condition  run     rises        reason
====  ============  =========  ======  ===========  ========================================================================================
1     static        tt         steady  18 19 19 18  LO phases run in order for only 0.60 LO cycles before the end of the run, fewer than window_cycles = 20
2     static        ss_hot     steady  6 7 7 6      LO phases never settle in order: stuck: lo_ip at 0.00052 V from 95.21 LO cycles after release, lo_qn at 0.149 V from 94.70 LO cycles after release
3     static        slow_cold  steady  6 5 5 6      LO phases never settle in order: stuck: lo_qp at 0.0014 V from 94.64 LO cycles after release, lo_in at 8.18e-07 V from 95.29 LO cycles after release
4     static        fast_hot   steady  20 20 20 20  LO phases never settle in order: wrong order: lo_qp, lo_in, lo_qn rise 0.220, 0.361, 0.680 LO periods after lo_ip, against 0.25, 0.5, 0.75
5     cml_direct    slow_cold  steady  0 0 0 0      LO phases never settle in order: no edges on any LO phase after release
6     static        tt         ramp    18 19 19 18  LO phases run in order for only 1.60 LO cycles before the end of the run, fewer than window_cycles = 20
7     static        ss_hot     ramp    6 7 7 6      LO phases never settle in order: stuck: lo_ip at 0.00052 V from 295.21 LO cycles after release, lo_qn at 0.149 V from 294.70 LO cycles after release
8     static        slow_cold  ramp    6 6 6 5      LO phases never settle in order: stuck: lo_ip at 0.000417 V from 295.65 LO cycles after release, lo_qn at -0.000662 V from 294.92 LO cycles after release
9     static        fast_hot   ramp    20 20 20 20  LO phases never settle in order: wrong order: lo_qp, lo_in, lo_qn rise 0.220, 0.361, 0.680 LO periods after lo_ip, against 0.25, 0.5, 0.75
10    cml_direct    slow_cold  ramp    0 0 0 0      LO phases never settle in order: stuck: lo_ip at 0.000982 V with no edges after release, lo_qp at 0.000548 V from 1.80 LO cycles after release, lo_in at 0.00089 V with no edges after release, lo_qn at -0.00179 V with no edges after release
11    clocked_cmos  tt         ramp    3 4 4 4      LO phases never settle in order: stuck: lo_ip at -0.00815 V from 293.53 LO cycles after release, lo_qp at -0.00458 V from 294.74 LO cycles after release, lo_in at 0.156 V from 295.93 LO cycles after release
12    clocked_cmos  ss_hot     ramp    1 0 0 1      LO phases never settle in order: stuck: lo_ip at 1.08 V from 292.54 LO cycles after release, lo_qp at 2.34e-06 V from 277.30 LO cycles after release, lo_in at 2.35e-06 V from 288.94 LO cycles after release, lo_qn at 1.08 V from 281.29 LO cycles after release
13    clocked_cmos  ff_cold    ramp    0 0 0 0      LO phases never settle in order: stuck: lo_ip at 1.32 V from 233.12 LO cycles after release, lo_qp at -0.000487 V from 237.54 LO cycles after release, lo_in at 0.18 V from 233.09 LO cycles after release, lo_qn at -0.000477 V from 233.13 LO cycles after release
14    clocked_cmos  slow_cold  ramp    0 1 0 0      LO phases never settle in order: stuck: lo_ip at 0.0505 V from 295.85 LO cycles after release, lo_qp at 1.08 V from 285.07 LO cycles after release, lo_in at -0.000768 V from 264.05 LO cycles after release, lo_qn at -0.00185 V from 281.60 LO cycles after release
15    clocked_cmos  fast_hot   ramp    4 3 3 4      LO phases never settle in order: stuck: lo_qp at 1.16e-05 V from 294.31 LO cycles after release, lo_in at -1.37e-06 V from 294.92 LO cycles after release
====  ============  =========  ======  ===========  ========================================================================================

The reader calls a phase stuck when its last rise lies more than two LO periods before the end of the run, so a phase that still toggles slowly is reported as stuck too. The rises show which is which.

The steady figures could also have been taken from the end of the ramp runs that divide. The table gives the end of the ramp run less the steady run for those runs.

===========  =========  =========  ========  ========  =======
candidate    condition  error deg  duty min  duty max  swing V
===========  =========  =========  ========  ========  =======
static       ff_cold    -0.010     -0.0000   -0.0000   -0.0006
cml_direct   tt         -0.023     +0.0000   -0.0000   -0.0002
cml_direct   ss_hot     -0.014     -0.0000   +0.0000   -0.0000
cml_direct   ff_cold    -0.010     -0.0000   -0.0000   -0.0005
cml_direct   fast_hot   -0.001     -0.0000   -0.0000   -0.0002
cml_coupled  tt         -0.034     +0.0001   +0.0001   -0.0002
cml_coupled  ss_hot     +0.022     +0.0084   +0.0087   -0.0125
cml_coupled  ff_cold    -0.011     +0.0000   -0.0000   -0.0012
cml_coupled  slow_cold  +0.054     +0.0191   +0.0194   -0.0451
cml_coupled  fast_hot   -0.001     +0.0001   +0.0001   -0.0002
===========  =========  =========  ========  ========  =======

The two runs agree within 0.06 degrees everywhere, and within 0.0001 in duty and 1.2 mV in swing except for the design at ss_hot and slow_cold. There the ramp run ends with a duty up to 0.019 higher and a swing up to 45 mV lower than the steady run. The power of every steady run that divides changes by at most 0.21 % between its last two 20-cycle windows, but the study does not show which of the two runs is nearer the final state of the design at those two conditions.

Findings
--------

The static divider divides only at ff_cold, and there with a quadrature error of -17.21 degrees. At tt its phases rise 18 or 19 times in the last 20 cycles, at ss_hot and slow_cold they toggle at about a third of the LO rate, and at fast_hot they rise once a cycle but lo_in follows lo_ip by 0.361 of a period instead of half. In the bench notes the speed prototype with the same latches and drivers of its own counted 50 lo_ip edges in 50 cycles at tt and ff_cold and 16 at ss_hot. Here the design's drivers load the latch outputs, and the study does not separate the causes of the difference at tt.

cml_direct starts within 2 LO cycles wherever it divides, but at slow_cold it neither divides from the preset state nor starts, and its phases show no edges. Its duty is 0.544 to 0.601, the furthest from 0.5 of the candidates at tt, and it draws 1.316 mW at tt.

The design divides and starts at all five conditions. It takes 21.4 to 64.0 LO cycles to start, the longest at ss_hot and the shortest at ff_cold. Its quadrature error is -0.39 to -0.89 degrees. Its duty spreads from 0.448 at fast_hot to 0.640 at slow_cold, and at slow_cold its smallest swing is 0.998 V on a 1.08 V supply.

clocked_cmos divides at all five conditions from the preset state with the duty closest to 0.5 (0.482 to 0.521) and the lowest power, 0.851 mW at tt and 0.807 to 0.892 mW at 1.2 V. It did not start from the supply ramp at any condition within 300 LO cycles. At ff_cold its phases stop with lo_ip high and the other three low from about 233 cycles after release, and at the other conditions they toggle out of order, with at most 4 rises of any phase in the last 20 cycles.

Wherever cml_direct, the design and clocked_cmos divide, their quadrature errors agree within 0.16 degrees at each condition, and all are negative. The study does not separate the share of the drivers and of the core's LO wiring in that error. The input capacitance at each 2xLO pin is 8.0 to 16.3 fF for every candidate, and the two pins agree within 0.1 fF.

Power split
-----------

The split run of the design at tt gives the power of each part beside the prediction of the sizing equations in ``designs/sg13g2.toml`` (``[predicted]``).

=============================  ===========  =========  ===================================================
part                           run (mW)     predicted  predicted from
=============================  ===========  =========  ===================================================
2xLO clock bias                0.011
latches                        0.613
restore inverters and keepers  0.104
divider                        0.728        0.300      divider_allowance_mw
drivers with the mixer load    0.595        0.586      drivers_mw + switch_gates_mw + lo_wiring_mw
total                          1.324        0.886      lo_power_mw
=============================  ===========  =========  ===================================================

The predicted drivers and load are 0.194 mW in the drivers, 0.2495 mW in the switch gates and 0.1427 mW in the extracted LO wiring. The split run's supplies add to 1.324 mW, the total of the steady run at tt.

The drivers with the mixer load draw 1.5 % more than predicted. The divider draws 2.4 times its allowance, and the latches alone take twice the allowance.

What is not met
---------------

The LO power row asks for at most 1 mW at 1.2 V. The design draws 1.324 mW at tt, 1.194 mW at ss and 85 C and 1.488 mW at ff and -40 C, so the row does not hold at any process corner. The drivers with their load take 0.595 mW at tt, which leaves 0.405 mW for a divider under the row, and the design's divider takes 0.728 mW.

clocked_cmos is the only candidate under 1 mW at all three process corners at 1.2 V (0.807 to 0.892 mW), but it does not start from a supply ramp at any of the five conditions within 300 LO cycles, so it cannot be used as it stands.

The study leaves out mismatch, the layout of the divider and the drivers, which are schematic here, and any impedance of the 2xLO source.

After extraction
----------------

The drawn design does not divide once its wiring is extracted, at any of tt, ss_hot, ff_cold and slow process, -40 C, 1.08 V, either from a preset state or in the start-up bench. Its routing channel loads each latch output with 11 to 14 fF and each tail with up to 19.5 fF, and the latch low level rises from about 0.2 V to between 0.43 V and 0.54 V. The LO divider notes give the extracted loads and the scratch runs that located the causes. The study's choice stands on the schematic figures above, and both the LO power row and the extracted start-up stay open.
