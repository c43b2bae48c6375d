Simulation-speed benches
========================

The speed bench ``benches/sg13g2/speed.sp`` drives ``tiaro_mixer_core`` from ideal LO sources and reports how many seconds of transient analysis ngspice spends on one simulated nanosecond. The figure sets the CI time of the transient benches (quadrature, tones, twotone). The bench is listed in ``signoff/mixer_sg13g2.toml`` as ``speed`` and feeds no specification row. A second bench, ``speed_prototype``, replaces the ideal LO with a rough divider and driver chain so that the LO path's own cost is included.

Testbench
---------

==============  ==============================================================================
element         value
==============  ==============================================================================
lo_ip           pulse 0 V to vdd, 2440 MHz, 50 % duty, 20 ps edges, no delay
lo_qp           as lo_ip, delayed by a quarter period (90 degrees)
lo_in           as lo_ip, delayed by half a period (180 degrees)
lo_qn           as lo_ip, delayed by three quarters of a period (270 degrees)
rf              50 ohm source, DC 0 V, 2441 MHz sine of 632.5 uV peak open circuit (-60 dBm available)
bb outputs      no load beyond the capacitors inside the core
vss             ground
==============  ==============================================================================

The run length is 100 LO cycles (40.98 ns). The time step and the largest time step are both one hundredth of the LO period (4.098 ps), which gives five points on each LO edge.

The deck prints ``lo_cycles`` and ``sim_ns``, and ``rusage trantime`` adds ngspice's own line ``Transient analysis time = ...`` to the log. After every run signoff calls ``.venv/bin/python -m tiaro.measure speed $SIGNOFF_DIR``, which reads ``run.log`` and prints ``tran_s`` (transient analysis seconds) and ``s_per_ns`` (``tran_s`` over ``sim_ns``). The reader refuses a missing, empty, unfinished or garbled log, and a figure that is absent, repeated, zero or negative.

Timing figure
-------------

ngspice 45 prints no CPU time (``rusage`` was tried with all, time, cputime and totalcputime). Its analysis times are read from a wall clock in builds with OpenMP, which the installed ngspice is (it links libgomp). Two copies of the same small deck pinned to one core with ``taskset`` each reported 2.81 s of analysis time for 1.40 s of user plus system time. The figure therefore equals CPU time only while the run has a core to itself. On the idle machine it did, within 2 %: two direct runs of the extracted ``speed`` deck at tt reported 29.65 s and 34.17 s of transient analysis against 30.18 s and 34.68 s of user plus system time from ``/usr/bin/time``, the difference being netlist parsing and model loading.

Simulator settings
------------------

=====================  ====================================================================
setting                value
=====================  ====================================================================
simulator              ngspice-45, compiled with KLU, running its default SPARSE 1.3 solver
threads                one (``set num_threads=1`` in the deck and in signoff's .spiceinit)
options                ngspice defaults, with ``seed=1`` from signoff and no ``.options`` in the deck
integration            trapezoidal (default)
models                 IHP SG13G2 PSP 103 through OSDI, corner libraries chosen by signoff
core netlist           ``build/sg13g2/tiaro_mixer_core.spice`` (schematic) or Magic's extraction with parasitics = "rc"
core sizing            ``designs/sg13g2.toml`` with ``pair_units = 4`` (12 cap_cmim units)
=====================  ====================================================================

Machine
-------

The runs were made on a virtual machine with 8 processors (``nproc`` = 8, Intel Xeon at 2.00 GHz, 24 GB) that other jobs shared at times. Every ngspice run used one thread. The one-minute load average just before each run is given below. A snapshot of ``top`` showed 6.7 % steal time.

Results
-------

Every run below is one ngspice run at tt, made one at a time.

=================  ==========  =====  ==============  ======  ========
bench              netlist     run    load before     tran_s  s_per_ns
=================  ==========  =====  ==============  ======  ========
speed              schematic   1      0.93            3.594   0.0877
speed              schematic   2      0.94            4.285   0.1045
speed              schematic   3      0.94            3.894   0.0950
speed              schematic   4      not taken       4.294   0.1048
speed              extracted   1      0.95            31.48   0.7681
speed              extracted   2      0.97            30.27   0.7385
speed              extracted   3      0.99            29.62   0.7226
speed              extracted   4      0.16            33.43   0.8156
speed_prototype    schematic   1      0.99            13.46   0.3284
speed_prototype    schematic   2      1.00            14.66   0.3578
speed_prototype    schematic   3      1.00            13.61   0.3322
speed_prototype    schematic   4      not taken       16.25   0.3965
speed_prototype    extracted   1      0.92            39.87   0.9729
speed_prototype    extracted   2      0.96            39.39   0.9611
speed_prototype    extracted   3      0.98            38.63   0.9426
speed_prototype    extracted   4      0.53            42.92   1.0472
=================  ==========  =====  ==============  ======  ========

The medians are 0.0998 and 0.7533 s/ns for the core on its schematic and on its extraction, and 0.3450 and 0.9670 s/ns for the prototype. The spread between the slowest and the fastest run, over the median, is 17 % (core schematic), 12 % (core extracted), 20 % (prototype schematic) and 11 % (prototype extracted). The fourth runs were made about ten minutes after the first three and were the slowest of each set, although the extracted ones started at the lowest load. The core takes 12405 time points and the prototype 10008, most likely because the corners of the ideal pulses add breakpoints. Runs made earlier, while the core still had two pair units (``pair_units = 2``), are not comparable and are left out. They took 3.52 to 4.87 s on the schematic and 22.84 s on the extraction at tt, and 38.3 s of wall time for three corners.

One further run at tt, with the core extracted with parasitics = "c" (wire capacitance only) in a temporary edit of the configuration, reported 18.96 s, or 0.4626 s/ns (``signoff sim signoff/mixer_sg13g2.toml speed --corner tt``, 21:57 UTC). Most of the slowdown from the schematic therefore comes from the extraction's one device per finger (60 instances of the PSP model against 12), and the wire resistance adds the rest.

Each row was made by one of these commands, from the project's root::

    signoff sim signoff/mixer_sg13g2.toml speed --corner tt --schematic
    signoff sim signoff/mixer_sg13g2.toml speed --corner tt
    signoff sim signoff/mixer_sg13g2.toml speed_prototype --corner tt --schematic
    signoff sim signoff/mixer_sg13g2.toml speed_prototype --corner tt

Three corners
-------------

``signoff sim signoff/mixer_sg13g2.toml speed`` and the same for ``speed_prototype`` run tt, ss_hot and ff_cold on the extracted core in parallel. The wall time covers the whole command.

=================  =====  ==============  =========  ==========  ==========  ==========
bench              run    load before     wall (s)   tt s/ns     ss_hot      ff_cold
=================  =====  ==============  =========  ==========  ==========  ==========
speed              1      0.81            39.7       0.8081      0.8085      0.8405
speed              2      1.86            37.5       0.7735      0.7989      0.7803
speed_prototype    1      2.25            47.8       1.0165      1.0531      1.0502
speed_prototype    2      2.65            52.7       1.1215      1.0797      1.1683
=================  =====  ==============  =========  ==========  ==========  ==========

Three runs side by side report up to 21 % more analysis time per run than the median of the runs made one at a time. The prototype stays under a minute per three-corner run on this machine, with little margin, so it is kept as a committed bench.

signoff does not run either bench under ``signoff run signoff/mixer_sg13g2.toml --only spec -v``. It notes ``not run, as no row uses them: speed, speed_prototype`` and goes on with the rows. Both benches are run only through ``signoff sim``.

Prototype LO chain
------------------

``benches/sg13g2/speed_prototype.sp`` is a rough timing prototype, not a design. A 4880 MHz differential sine of 0.4 V peak per side around vdd/2 drives one CMOS inverter per side, whose outputs clock a static master-slave divide-by-two. Each latch is a transmission gate into an inverter, with a feedback inverter and a second transmission gate that hold the state while the latch is opaque. Each LO phase is buffered by two inverters into its ``lo_*`` input of the core. The latch nodes start from ``.ic``. Every device is an sg13_lv_nmos or sg13_lv_pmos of 0.13 um length.

=========================  =========  =========
stage                      NMOS (um)  PMOS (um)
=========================  =========  =========
input inverter             2          4
latch input gate           1          2
latch forward inverter     2          4
latch feedback inverter    1          2
latch hold gate            0.3        0.6
first driver inverter      0.3        0.6
second driver inverter     3          6
=========================  =========  =========

A first sizing with 0.5 um NMOS and 1 um PMOS throughout the latches did not divide at 2440 MHz. The latch path is one transmission gate and two inverters, which must settle within the 102 ps half period of the clock, and an inverter of 1 um and 2 um driving four times its own input took 74 to 80 ps at tt. The path settled once the latch input gate and inverters were widened and the first driver inverters were made smaller. The deck counts rising edges of ``lo_ip`` over the last 50 LO cycles (``lo_edges``) and found 50 at tt and ff_cold, but 16 at ss_hot, where the divider does not toggle at this rate. Its phases are not in quadrature either. With the same sizes at tt, ``lo_in`` rose about 130 degrees after ``lo_ip`` instead of 180. The inverter delay, the first sizing and the phase come from scratch runs (not kept), made on the schematic core while it still had two pair units. The figures serve only as the cost of a transistor LO path of about the right size.

The divider, the input stage and the drivers are schematic only, with no layout yet. The prototype's extracted figure therefore covers the parasitics of the mixer core alone, and it is expected to rise once the LO path is drawn and extracted.

CI budget
---------

The transient benches are projected from the prototype on the extracted core, with the same step limit and options, and without the wall time that each single-corner ``signoff sim`` run spent outside the transient analysis (2 s on the schematic, 4.6 to 5.0 s on the extracted core).

======================================  ==============  =================  =================
runs                                    simulated time  at 0.9670 s/ns     at 1.1683 s/ns
======================================  ==============  =================  =================
123 quadrature runs of 30 ns            3.69 us         59.5 core-min      71.9 core-min
12 tones and twotone runs of 1.22 us    14.64 us        235.9 core-min     285.1 core-min
======================================  ==============  =================  =================

0.9670 s/ns is the median of the prototype's single runs at tt, and 1.1683 s/ns the largest figure of its three-corner runs (ff_cold).

Not run
-------

These were not run: the KLU solver, any ``.options`` other than the defaults, mismatch samples, other step limits or run lengths, the SKY130 kit, the benches on a CI machine, and an extracted divider or drivers, which do not exist yet. CPU time was not measured inside signoff's runs, because ngspice does not print it. The quadrature, tones and twotone benches do not exist yet, so the budget above is a projection from this bench and not a measurement of theirs.

LO leakage bench
================

The LO leakage bench ``benches/sg13g2/lo_leak.sp`` drives ``tiaro_mixer_core`` from ideal four-phase LO sources with no rf tone. It reports the LO power that reaches the 50 ohm source, the DC offset that the LO leaves on each baseband pair and the power that drivers would spend on the LO inputs. The bench is listed in ``signoff/mixer_sg13g2.toml`` as ``lo_leak``.

Testbench
---------

==============  ==============================================================================
element         value
==============  ==============================================================================
lo_ip           pulse 0 V to vdd, 2440 MHz, 50 % duty, edges of three time steps (20.49 ps), no delay
lo_qp           as lo_ip, delayed by a quarter period (90 degrees)
lo_in           as lo_ip, delayed by half a period (180 degrees)
lo_qn           as lo_ip, delayed by three quarters of a period (270 degrees)
rf              50 ohm to ground (the source), no tone
bb outputs      no load beyond the capacitors inside the core
vss             ground
==============  ==============================================================================

The deck uses ``.options klu`` and one thread. The time step and the largest time step are both one sixtieth of the LO period (6.83 ps), and the edges are three steps long so that every corner of the pulses lies on the step grid. The run lasts 300 LO cycles (122.95 ns), and the tstart of ``.tran`` keeps only the last 40 cycles (16.39 ns). Both counts are parameters (``cycles`` and ``window``). The cycle count was chosen by the accuracy-against-cost runs below. The window is linearized onto the step grid and written by ``wrdata`` to ``lo_leak.dat`` in the run folder: time, v(rf), the four baseband outputs, and the voltage and current of each LO source (2401 points). The deck also prints ``f_lo``, ``lo_high``, ``r_source``, ``lo_cycles`` and ``window_cycles``.

Figures
-------

After every run signoff calls ``.venv/bin/python -m tiaro.measure lo_leak $SIGNOFF_DIR`` from the project's root. The reader takes the parameters from ``run.log`` and the waveforms from ``lo_leak.dat``, and prints these figures:

==============  ====  ============================================================================
figure          unit  definition
==============  ====  ============================================================================
lo_leak_dbm     dBm   power at f_lo delivered into the source resistor, abs(V1)^2 / (2 r_source)
bb_offset_i_mv  mV    window mean of v(bb_ip) - v(bb_in), signed
bb_offset_q_mv  mV    window mean of v(bb_qp) - v(bb_qn), signed
lo_power_uw     uW    LO power drawn from the four sources as CMOS drivers would draw it, summed
==============  ====  ============================================================================

V1 is the complex amplitude of v(rf) at exactly f_lo, from a single-bin DFT over the whole window. The window must hold a whole number of LO cycles on a uniform grid, which makes the bin exact, and its last point is left out of this sum and of the means.

An ideal voltage source into a capacitor delivers no mean power, because it takes the stored energy back on the falling edge, whereas a CMOS driver draws C V^2 f from its supply. The LO power of each source is therefore counted as ``lo_high`` times the time average of the current that the source pushes out while its pull-up conducts. Every segment of the grid is assigned by the sign of its voltage step: a rising segment to the pull-up, a falling one to the pull-down, and a flat one by its level above or below ``lo_high``/2. Current through the pull-down goes to ground and is not counted. This gives C V^2 f for a capacitor to ground, 2 C V^2 f for one between quadrature inputs and 4 C V^2 f for one between anti-phase inputs. The tests check all three with 1 pF at 1.2 V (3513.6 uW for the capacitor to ground), each to 1 %.

The reader exits with code 2 and a one-line error for a missing, empty, garbled or truncated log or data file, a missing parameter, a grid that is not uniform, a window that is not whole LO cycles or does not end with the run, and NaN values.

Sign-off
--------

signoff runs a bench only when a specification row uses it, and a goal on a figure of a bench that no row uses fails (``this run measured no figure``). The configuration therefore holds a stretch row ``lo_leak`` on ``lo_leak.lo_leak_dbm`` (at most -60 dBm), which runs the bench on the extracted core at tt, ss_hot and ff_cold and gates nothing. The goal ``spec.lo_leak`` at most -60 dBm reads that row's worst corner and is the gate. The bench needs no ``as_printed`` entry for its negative figure. With signoff 1.6c a scratch binding row at tt with a limit of at most -30 dBm passed -34.49 dBm without one.

Run length
----------

The baseband offsets settle with the baseband time constant, and the leak at rf carries the part of them that the switches mix back up, so the run must be long enough for both to settle. Runs of the bench at tt on the repaired core's extraction, made one at a time with ``tiaro.ngspice`` and the deck's cycle count changed, were compared with a run of 1500 cycles (AMD EPYC host, wall time of each run):

======  ===========  ==============  ==============  ======
cycles  lo_leak_dbm  bb_offset_i_mv  bb_offset_q_mv  time
======  ===========  ==============  ==============  ======
150     -92.938      0.09756         0.11182         21.8 s
300     -93.481      0.10327         0.11173         46.7 s
600     -93.599      0.10364         0.11167         93.9 s
1500    -93.515      0.10363         0.11167         202.7 s
======  ===========  ==============  ==============  ======

At 300 cycles the leak is within 0.04 dB and the offsets within 0.4 % of the 1500-cycle run, at under a quarter of its cost. 150 cycles reads the leak 0.6 dB high and the I offset 6 % low.

Results
-------

The "repaired" rows below are from ``signoff run signoff/mixer_sg13g2.toml -v`` on the repaired core at the 0.85 um sizing (AMD EPYC host, 8 processors, 02:44 UTC), whose spec check took 51 s of wall time for the three corners run side by side, and 52 s for the whole run. The "resized" rows are from ``signoff run signoff/mixer_sg13g2.toml`` on the same layout at the 0.4 um sizing of the LO path budget (sizing equations notes), on 2026-12-22 on the same host, whose spec check, with the start-up runs beside the leak runs, took 111 s. The schematic row is from ``signoff sim signoff/mixer_sg13g2.toml lo_leak --corner tt --schematic`` at 600 cycles, and the first-layout rows from ``signoff run signoff/mixer_sg13g2.toml --only spec,goals -v -j 2`` at 600 cycles on the layout of commit f0f01ab. lo_power_uw is at each corner's own supply (1.08 V at ss_hot, 1.32 V at ff_cold).

============  =========  ===========  ==============  ==============  ===========
layout        corner     lo_leak_dbm  bb_offset_i_mv  bb_offset_q_mv  lo_power_uw
============  =========  ===========  ==============  ==============  ===========
schematic     tt         -124.08      0.0000          0.0000          247.66
first         tt         -34.489      -3.4718         -9.4750         815.90
first         ss_hot     -35.217      -2.2695         -8.8368         651.19
first         ff_cold    -33.832      -4.6377         -10.241         1003.6
repaired      tt         -93.481      0.10327         0.11173         364.03
repaired      ss_hot     -97.070      0.11059         0.09512         284.91
repaired      ff_cold    -89.262      0.08867         0.12311         457.53
resized       tt         -100.16      0.05822         0.09176         250.42
resized       ss_hot     -101.85      0.04382         0.06100         197.71
resized       ff_cold    -98.553      0.06912         0.12351         311.96
============  =========  ===========  ==============  ==============  ===========

The repaired core meets the -60 dBm goal with 29 dB to spare at its worst corner (ff_cold), and 38 dB at the 0.4 um sizing, against a 26 dB miss on the first layout. The schematic shows neither leak nor offset, so what remains comes from the extracted layout.

At tt the schematic of the 0.85 um sizing draws 247.7 uW of LO power, 0.7 % under the 249.5 uW that C V^2 f gives for its switch gates, and the extracted core 116.4 uW more. At the 0.4 um sizing the extracted core draws 250.4 uW at tt against 118.8 uW of switch gates and 142.2 uW of wiring by C V^2 f, 261.0 uW, 4 % above the bench. The extraction's own accounting of the LO wiring (mixer core notes) is 142.7 uW. A run of the same bench at tt on the extracted netlist with its twelve transistors removed, so that the LO sources drive the wiring alone, drew 146.7 uW, 2.8 % above that accounting. The devices differ between the two netlists: Magic gives one transistor per finger with ``pre_layout=0``, while the schematic has one multi-finger device per switch with the models' default layout estimate (``pre_layout=1``). The schematic with ``pre_layout=0`` added to every switch drew 173.8 uW at 300 cycles. The device share of the extracted core's power was not separated further.

Start-up bench
==============

The start-up bench ``benches/sg13g2/startup.sp`` checks that the LO chain leaves the state in which each latch holds its two outputs equal, which a symmetric divider can keep forever, and the state in which the divider's reference carries no current, and reaches four phases in the right order. It runs ``tiaro_lo_input``, ``tiaro_lo_divider`` and ``tiaro_lo_drivers`` with ``tiaro_mixer_core`` as the drivers' load, all from signoff's extraction. The bench is listed in ``signoff/mixer_sg13g2.toml`` as ``startup``.

Testbench
---------

==============  ==============================================================================
element         value
==============  ==============================================================================
vdd             ramp from 0 V to the corner's supply over 4 LO cycles (1.64 ns)
lo2x_p          sine around vdd/2, 0.4 V peak, 4880 MHz, present from the start
lo2x_n          as lo2x_p, inverted
latch outputs   ``xdivider.m`` to ``xdivider.mb`` and ``xdivider.s`` to ``xdivider.sb`` shorted by 10 ohm switches until release at 100 LO cycles (40.98 ns), then opened over three time steps
reference       ``xdivider.nref`` to vss and ``xdivider.pref`` to vdd by the same switches, the zero-current state of the beta multiplier, released with the latch outputs
rf              50 ohm to ground, no tone
bb outputs      no load beyond the core's capacitors
==============  ==============================================================================

The hold lasts long enough for the clock bias to settle, which on the schematic takes 21 to 64 LO cycles from the ramp (divider study). The run lasts 400 LO cycles (163.93 ns), so that its last 20 cycles, 115 to 123 ns after release, come after the divider's bias has settled (results below). It runs with ``.options klu``, one thread, and a time step and largest time step of one sixtieth of the LO period. The whole run is linearized and written to ``startup.dat`` (time and the four LO phases at the switch gates), and the deck prints ``f_lo``, ``lo_high``, ``release``, ``lo_cycles`` and ``window_cycles`` (20).

Figures
-------

After every run signoff calls ``.venv/bin/python -m tiaro.measure startup $SIGNOFF_DIR``. A good LO cycle starts with a rise of ``lo_ip`` through ``lo_high``/2, ends with the next one a period T later within T/8, and holds exactly one rise each of ``lo_qp``, ``lo_in`` and ``lo_qn``, at T/4, T/2 and 3T/4 within T/8, so I leads Q.

=====================  =====  ============================================================================
figure                 unit   definition
=====================  =====  ============================================================================
startup_cycles         cycle  from release to the first ``lo_ip`` rise after which every cycle is good
quadrature_error_deg   deg    largest of the three below, signed
error_qp_deg           deg    mean pulse centre of ``lo_qp`` against ``lo_ip``'s in the same cycle, less 90, over the last 20 cycles
error_in_deg           deg    as error_qp_deg, ``lo_in`` less 180
error_qn_deg           deg    as error_qp_deg, ``lo_qn`` less 270
duty_min, duty_max     1      fraction of the window above ``lo_high``/2, least and greatest of the four phases
swing_min_v            V      least peak-to-peak swing of the four phases over the window
window_overlap_ps      ps     largest overlap at ``lo_high``/2 of neighbouring AND windows over the window, negative for a gap
=====================  =====  ============================================================================

An AND window is the time in which both gates of one mixer branch are high. The windows follow each other as ``lo_ip`` with ``lo_qn``, ``lo_ip`` with ``lo_qp``, ``lo_in`` with ``lo_qp`` and ``lo_in`` with ``lo_qn``, and the overlap of two neighbours is the end of the earlier less the start of the later, so a positive figure means that an I and a Q branch conduct together. A window missing from that sequence fails the run.

A run that never settles in order, or settles fewer than 20 cycles before its end, fails with the reason (no edges, a stuck phase, the input rate, I and Q swapped, another order). The tests check each of these on synthetic waveforms, a 5 ps skew of ``lo_qp`` against the hand figure of 4.392 degrees in both signs, the worst pick in both orders, the T/8 tolerance 1 ps inside and outside, an ngspice run of ideal delayed sources, and garbled, truncated, empty and incomplete logs and data. For the window overlap they check 0.52 and 0.48 duty against the hand figure of +-8.197 ps (0.02 of the LO period), 0.1 ps either side of zero, the largest of two unequal overlaps in both orders, a late ``lo_qp``, a missing window, and 0 ps on the ideal sources.

Sign-off
--------

As with the leak bench, two stretch rows run the bench and gate nothing, and two goals read them: ``startup`` at tt, ss_hot and ff_cold, and ``startup_slow_cold`` at ss_hot with ``at = {temp = -40}``, which is slow process, -40 C and 1.08 V. Both goals are at most 20 cycles after release. The bound leaves a factor of five over the slowest schematic start below, and 20 cycles (8.2 ns) after the bias has settled is short against the settling of the baseband capacitors (about 54 ns). Two more stretch rows read ``window_overlap_ps`` from the same runs: ``window_overlap`` at the three corners and ``window_overlap_fast_hot`` at ff_cold with ``at = {temp = 85}``, fast process at 85 C and 1.32 V. Their goals are at most 0 ps, so that no two branches conduct together at ``lo_high``/2, and the bench lists the figure under ``as_printed`` because a gap reads negative.

Results
-------

The extracted figures are from ``signoff run signoff/mixer_sg13g2.toml`` on 2026-12-24 with the 400-cycle deck (Intel Xeon host at 2.00 GHz, 8 processors). The schematic ones are from the divider study's start-up deck with the schematic divider and the extracted input cell, drivers and core, run at 400 LO cycles by a scratch script that calls ``tiaro.studies.divider`` with ``Bench(startup_cycles=400)`` (2026-12-23, the same host, 195 s, not kept); that deck holds the latch outputs and the reference in the same way, and its slow_cold has typical capacitors.

=========  ================  ==============  ====================  ==============  ===========  =================
view       condition         startup_cycles  quadrature_error_deg  duty            swing_min_v  window_overlap_ps
=========  ================  ==============  ====================  ==============  ===========  =================
schematic  tt                9.59            -1.09                 0.509 to 0.510  1.260        +6.03
schematic  ss_hot            15.04           -1.71                 0.483 to 0.488  1.120        -3.30
schematic  ff_cold           12.92           -0.69                 0.515 to 0.516  1.379        +7.72
schematic  slow_cold         13.53           -1.69                 0.459 to 0.465  1.137        -13.36
extracted  tt                none            \-                    \-              \-           \-
extracted  ss_hot            none            \-                    \-              \-           \-
extracted  ff_cold           10.61           -1.79                 0.519 to 0.542  1.374        +12.96
extracted  slow_cold         none            \-                    \-              \-           \-
extracted  ff, 85 C, 1.32 V  36.81           -3.44                 0.583 to 0.613  1.368        +47.15
=========  ================  ==============  ====================  ==============  ===========  =================

With the schematic divider the chain starts at all four conditions and keeps dividing to the end of the run; the extracted divider stops it. At tt the reader finds lo_ip stuck low from 126.33 LO cycles after release and lo_in high from 97.34: the extracted chain runs in order from 14.95 cycles after release until about 36 ns after it, while its bias settles, and then stops, as from a plain supply ramp (LO divider notes, extracted behaviour). At ss_hot and slow_cold the extracted divider does not divide: its latch outputs carry about 10.5 fF of wiring each and swing 0.13 to 0.36 V, and the restore stage does not switch. Both start-up goals fail.

Both window goals fail too: at ff_cold an I and a Q branch conduct together for up to 13.0 ps at every window edge, and for up to 47.2 ps at fast process and 85 C. No stage of the LO chain sets the duty at the switch gates. It follows the restore cells' single-ended converters and buffers, which lengthen the high time, less about 3 points from the drivers' weaker pull-ups. The four goals stand in signoff/pending.

The bias loop settles within about 100 ns of release. The same deck with ``pbias`` also written, read over windows of 20 LO cycles, pbias at each window's end (``signoff sim`` on scratch copies at 400 and 480 cycles, 2026-12-23, the same host, 439 to 577 s per run with eight side by side, not kept):

=====================================  ==========  ===============  ==================  ===============  ==================
window after release                   tt pbias    ff_cold pbias    ff_cold overlap     ff, 85 C pbias   ff, 85 C overlap
=====================================  ==========  ===============  ==================  ===============  ==================
16.4 to 24.6 ns, a 160-cycle run's     0.221 V     0.340 V          +8.48 ps            0.297 V          +22.91 ps
57.4 to 65.6 ns                        0.280 V     0.383 V          +12.81 ps           0.367 V          +44.92 ps
114.8 to 123.0 ns, the bench's         0.284 V     0.384 V          +12.96 ps           0.371 V          +47.15 ps
147.5 to 155.7 ns, a 480-cycle run's   0.284 V     0.384 V          +12.96 ps           0.371 V          +47.20 ps
=====================================  ==========  ===============  ==================  ===============  ==================

The 480-cycle runs give start-up cycles within 0.01, quadrature errors within 0.002 degrees and duty within 0.0002 of the 400-cycle runs. The reader itself does not check that the bias has settled; the run's length is set by this comparison.

Without the reference's start-up device the reference stays at zero current after release (``tests/test_reference.py``, on a copy patched by ``tests/faults/no_reference_startup.patch``); as a ``[[fault]]`` of the goals it waits until the goals hold at all four conditions.

In ``.ci/run`` on a clean clone of commit 9bf905c with an empty HOME, pinned to two processors of the Intel Xeon host at 2.00 GHz, each extracted start-up run took 338 to 410 s from deck to log, 2.1 to 2.5 s per simulated ns with two runs side by side, and each leak run 36 to 53 s; the spec check took 1164 s for the seven runs and the whole of ``.ci/run`` 1276 s (make test 109 s). Pinned to the other six processors of that host at the same time, the whole run took 492 s (make test 100 s, signoff run 391 s). The start-up runs take 31 of the spec check's 39 core-minutes; on a host twice as slow the two-processor run would take about 43 of the specification's 60 minutes.
