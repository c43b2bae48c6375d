LO divider and its input cell
=============================

The divide-by-two ``tiaro_lo_divider`` and its coupling capacitors ``tiaro_lo_input`` are built from the ``[divider]`` table of ``designs/sg13g2.toml`` by ``tiaro.lo.divider`` and ``tiaro.lo.input_stage``. The divider holds three sub-cells: the latch ``tiaro_lo_latch``, drawn by ``tiaro/views/latch_layout.py``, and the restore cell ``tiaro_lo_restore`` and bias cell ``tiaro_lo_bias``, drawn by the generic cell layout ``tiaro/views/cell_layout.py``. ``tiaro/views/divider_layout.py`` places and wires them; ``tiaro/views/input_layout.py`` draws the input cell. Both LEFs are committed in ``lef/sg13g2/`` and both cells are signed off with the core in ``signoff/mixer_sg13g2.toml``.

Ports
-----

=======================  ==========  ================================================
port                     cell        function
=======================  ==========  ================================================
lo2x_p lo2x_n            input       2xLO from outside, bottom plates, left edge
ckp ckn                  input       clock to the divider, top plates, right edge
ckp ckn                  divider     clock from the input cell, Metal3, left edge
d_ip d_in d_qp d_qn      divider     restored phases to the drivers, Metal3, right edge
vdd                      divider     Metal1 rails, full width, under the bias cell and between the latches
vss                      divider     Metal1 rails, full width, below and above the latches
=======================  ==========  ================================================

The nets ``m``, ``mb``, ``s``, ``sb`` (latch outputs), ``nref``, ``pref`` (reference gates) and ``pbias`` (load gates) carry labels, so that benches reach them as ``xdivider.m`` and so on in the extracted netlist.

Circuit
-------

===========  =========================  ==================================================================
sub-cell     instances                  function
===========  =========================  ==================================================================
latch        master, slave              current-mode latch: mirrored tail, clock pair, data pair, hold pair, PMOS triode loads
restore      restore_i, restore_q       two 5-transistor converters, buffer inverters with weak keepers, restore inverters
bias         bias                       PMOS beta multiplier with start-up device, latch replica, clock lift, load loop
===========  =========================  ==================================================================

The master tracks while ckp is high and the slave while ckn is high. Each latch's tail is ``tail_units`` unit NMOS of 1 um by 0.5 um mirrored from the reference's NMOS diode (nref). The reference is a PMOS beta multiplier whose resistor is a PMOS in triode like the latch loads, with its gate on vss; with that gate on the load line the reference and the load loop had a second operating point at about a third of the current, in which the latches did not divide. A start-up PMOS feeds the NMOS diode while a sense PMOS mirrored from the reference sees no current. The replica is one finger of the conducting half of a latch with a two-finger load, so that it drops half the swing; a 5-transistor amplifier compares it with the midpoint of a PMOS divider across a PMOS diode and sets the load gates (pbias) through a second stage. The clock lift diode on the replica's data source node sets the clock bias vck, which reaches ckp and ckn through transmission-gate pseudo-resistors.

=====================  ==================================  ================================================
part                   size                                sizing keys
=====================  ==================================  ================================================
clock, data, hold      2 um each, 5, 5 and 2 fingers       clock_um, data_um, hold_um, latch_fingers, hold_fingers
loads                  1.5 um by 0.13 um, 5 fingers        load_um, load_length_um
tail                   20 units of 1 um by 0.5 um          tail_units, unit_um, unit_length_um
reference              1 um by 0.5 um, ratio 8             reference_pmos_um, reference_length_um, reference_ratio
reference resistor     1.2 um by 2 um                      reference_resistor_um, reference_resistor_length_um
converters             1 um NMOS, 2 um PMOS, 16 units      converter_um, converter_pmos_um, converter_units
buffers                1.1 um NMOS, 1 um PMOS              buffer_nmos_um, buffer_pmos_um
restore inverters      0.9 um NMOS, 0.8 um PMOS            restore_nmos_um, restore_pmos_um
coupling capacitors    8.16 um side                        coupling_side_um
=====================  ==================================  ================================================

Lengths not given are 0.13 um. The reference current at tt is 7.79 uA in ngspice against 9.01 uA from the hand calculation of ``tiaro.equations.reference_current`` (``python -m tiaro.studies.reference``, AMD EPYC, 2026-12-22; ``tests/test_reference.py`` holds the two within 30 %).

Stack headroom
--------------

Operating point of the schematic divider with its clock nodes on capacitors, read from the bias cell's replica (``python -m tiaro.studies.headroom``, AMD EPYC, 2026-12-22). Swing is twice the replica load's drop; data on and clock on are the drain-source voltages of the conducting data and clock devices at the latch's low level; tail is the tail's drain.

=========  ====  =====  =========  =======  ========  =====  =========  ==========  =================
condition  vdd   swing  load gate  data on  clock on  tail   tail gate  clock bias  clock at crossing
=========  ====  =====  =========  =======  ========  =====  =========  ==========  =================
tt         1.20  0.361  0.286      0.471    0.119     0.249  0.439      1.035       0.787
ss_hot     1.08  0.340  0.208      0.457    0.105     0.179  0.434      0.937       0.758
ff_cold    1.32  0.377  0.387      0.490    0.136     0.317  0.439      1.136       0.819
slow_cold  1.08  0.332  0.171      0.510    0.097     0.141  0.497      0.952       0.810
fast_hot   1.08  0.288  0.275      0.438    0.120     0.234  0.351      0.915       0.682
=========  ====  =====  =========  =======  ========  =====  =========  ==========  =================

The clock devices run with 0.1 to 0.14 V across them, in triode; the tail keeps 0.14 V at slow_cold, the tightest condition.

Layout
------

The latch is drawn mirror-symmetric about a vertical axis: the q half (data device, hold device, load and clock device of one side) on the left and the qb half mirrored on the right, the tail centred below on the vss rail and the loads under the vdd rail. q, db and ck have their Metal1 pins on the left edge and qb, d and ckb on the right; nbias and pbias reach both edges on the tail's and the loads' gate bars. The outputs rise on Metal1 from the data and hold drains to a bar above the hold pair, and cross-couple to the hold gates on Metal2; the clock pair and tail lie below the t and h tracks and share no channel with q or qb. The latch is 9.93 um by 9.20 um.

In the divider the slave sits on the bias cell's vss rail and the master is mirrored onto the slave's vdd rail, each with its restore cell to the right. Pins taken from a latch edge drop to Metal2 columns in the channel on that side; the four outputs cross the latches on Metal3 tracks 1 um apart over the shared vdd rail, each of about the same length, and each clock crosses on Metal3 over the latch that takes it on its right edge. The output columns stand 1 um apart and 1 um from the bias columns; a vss column shields ckp from ckn. Metal4 and above stay free, so that capacitors may lie over the divider. The restored outputs leave the restore cells on Metal3, the upper one of each pair moved 1.6 um away from the lower, to the right edge. The divider is 69.39 um by 30.67 um (2128 um2 in signoff's figure), its width set by the 55 um bias cell under the slave.

Latch output budget
-------------------

These notes are written after the drawing; the budget below was set in the plan of this work before the latch was drawn, from the schematic study's device load of about 6.9 fF per latch output, and is reported here as it was set. Each figure is the net's extracted wiring capacitance, to the supplies and to other nets, from signoff's extraction of the divider (``signoff run signoff/mixer_sg13g2.toml``, 2026-12-24).

==========  ========  ==========  ===========================================================
net         budget    extracted   of which
==========  ========  ==========  ===========================================================
m           3 fF      10.44 fF    latch output 2.61, slave data input 0.68, restore input 3.70, divider wiring 3.45
mb          3 fF      10.55 fF    as m
s           3 fF      10.54 fF    as m
sb          3 fF      10.44 fF    as m
ckp         8 fF      14.86 fF    two latch clock gates 1.90, bias cell 4.20, divider wiring 8.76
ckn         8 fF      13.56 fF    two latch clock gates 1.90, bias cell 2.77, divider wiring 8.89
d_ip        3 fF      4.13 fF     restore cell 3.73, divider wiring 0.40
d_in        3 fF      3.55 fF     restore cell 2.91, divider wiring 0.65
d_qp        3 fF      4.44 fF     restore cell 3.73, divider wiring 0.70
d_qn        3 fF      3.38 fF     restore cell 2.91, divider wiring 0.47
==========  ========  ==========  ===========================================================

The cell figures come from signoff's extraction of each sub-cell alone; the divider wiring is the difference. Every latch output misses its budget by 3.5 times, and the four agree within 1.1 %. Within the latch itself the output carries 2.61 fF, 0.84 fF of it to the other output. The largest parts are the restore cell's input tracks (the generic cell layout routes every net on a Metal3 track in a channel between its NMOS and PMOS rows) and the crossing of the latches; the clocks miss by 1.7 to 1.9 times, mostly on their columns down to the bias cell's pins.

Extracted behaviour
-------------------

The divider study (``python -m tiaro.studies.divider --jobs 7``, 52 ngspice runs, 327 s on AMD EPYC, started 2026-12-22T17:37 UTC; divider study notes) gives for the drawn divider, with the extracted input cell, the stacked drivers and the core of the 0.4 um sizing, the figures below. The start-up column is from the start-up bench, whose 400 LO cycles end after the bias has settled (bench notes, start-up bench); the study's own start-up runs end 60 cycles after release, before it settles.

===========  ========================  ======================================  ====================  ==================
condition    divides from ``.ic``      start-up from held release, cycles      highest 2xLO, MHz     power at 1.2 V
===========  ========================  ======================================  ====================  ==================
tt           three phases of four      none: stops once its bias settles       none                  1.735 mW (divider 1.348)
ss_hot       no                        none                                    none                  0.942 mW at ss_1v2, no division
ff_cold      yes                       10.61                                   6727 (+37.9 %)        2.113 mW at ff_1v2 (divider 1.629)
slow_cold    no                        none                                    none                  \-
fast_hot     no                        none (study)                            none                  \-
===========  ========================  ======================================  ====================  ==================

At tt the four phases run in order, by the bench's rule, from 6.1 ns (14.95 LO cycles) after the held release until 36.1 ns after it, while the bias is still settling; then lo_in stops high after its last rise at 39.9 ns and lo_ip low after its last rise at 51.8 ns (126 LO cycles), while lo_qp and lo_qn keep toggling to the end of the run.

At ff_cold the quadrature error at the switch gates is -1.71 degrees, the duty 0.513 to 0.538 and the least swing 1.375 V. With the drivers' chains side by side (the run of 15:46 UTC at the 0.85 um sizing) the same figures were +17.1 degrees, 0.484 to 0.547 and 1.374 V, 1.853 mW (1.373) at tt and 2.389 mW (1.673) at ff_1v2; that error came from the drivers' layout, which is now stacked (LO drivers notes). With the schematic divider and the stacked drivers the chain divides at all five conditions with 24.9 % of margin at ss_hot and 31.2 % at slow_cold (divider study notes), so the extracted divider alone fails at every condition but ff_cold.

From a plain supply ramp, with nothing held and the 2xLO running, the extracted chain ends at tt in the same state as from the held release: lo_ip low and lo_in high while lo_qp and lo_qn toggle. At ss_hot no phase moves; at ff_cold it divides. These come from ``signoff sim`` of the start-up bench with its hold source and four hold switches removed, at tt, ss_hot and ff_cold (2026-12-23, AMD EPYC host with 8 processors, 134 s of wall time); the edited deck was not kept.

Over mismatch, ``signoff sim signoff/mixer_sg13g2.toml startup --corner ff_cold --samples 40`` (seeds 1 to 40, 2026-12-24, Intel Xeon host at 2.00 GHz with 8 processors, 2384 s of wall time with eight runs side by side) gives two samples that the start-up reader rejects. Seed 8 divides after release but stops with lo_in high from 105 LO cycles after it. In seed 11 lo_qp, lo_in and lo_qn rise 0.328, 0.672 and 0.808 of a period after lo_ip, so lo_in stands more than an eighth of a period from quadrature. The other 38 start in 8.6 to 41.7 cycles, with duty 0.386 to 0.752, least swing 1.362 V and window overlap +5.94 to +38.19 ps. ngspice draws each sample's mismatch in the order of the netlist's devices, and that order in Magic's extraction changes when the layout moves, so a seed names the same sample only on one layout. Their quadrature errors at the switch gates over the last 20 cycles, once the bias has settled, against lo_ip, with the sample standard deviation:

=====  ========  ==========  ==================  ==================  =========  ==========
phase  mean      sigma       mean - 3 sigma      mean + 3 sigma      least      greatest
=====  ========  ==========  ==================  ==================  =========  ==========
lo_qp  +0.60     3.39        -9.57               +10.77              -7.30      +6.31
lo_in  -0.90     2.29        -7.78               +5.98               -5.68      +4.15
lo_qn  -3.15     3.62        -14.01              +7.71               -12.43     +3.47
=====  ========  ==========  ==================  ==================  =========  ==========

All figures are in degrees. The phase row allows +-3 deg of mean plus and minus 3 sigma for the whole mixer, of which the plan gives the LO chain +-1.5 deg; at ff_cold the LO phases alone reach 2.6 to 4.7 times the row's 3 deg. The window model that maps these phases onto the 1 MHz phase is not built, and tt, ss_hot and slow_cold were not sampled.

Three attempts were made in this work and are recorded here with their figures. Apart from the study runs named above, they come from scratch runs of the study's steady deck at 4880 MHz with the divider's netlist swapped, each variant drawn by the generator and extracted by ``signoff extract``; those runs were not kept.

1. The compact latch and the channel assembly above, with the restore stage of the first sizing (8 converter units, 0.5 um and 1 um converter devices, 0.55 um and 0.5 um buffers): divides after extraction at ff_cold only (5387 MHz, +10.4 %), starts there in 14.8 cycles, and at tt the latches divide with 0.37 V of swing while both buffered restore nodes stay at their rails.
2. The restore cell's devices in two other orders (tails last, and the input pairs followed by the tails as drawn now), each extracted in the whole divider: neither divides at tt, ss_hot or slow_cold. Standalone, the extracted restore cell driven by an ideal 0.36 V peak-to-peak pair did not switch at tt, while its schematic did; with 3 fF on each internal node and its tail fed from a unit diode at the reference current of each condition, the schematic restore no longer switched at ss_hot or slow_cold.
3. The restore stage at twice the current and width (drawn now) and, on top of it, the latch tail at 30 and 40 units with 2 um loads, and 50 fF and 100 fF added to each coupling capacitor: the restore at twice the current made tt divide after extraction; no variant divided at ss_hot or slow_cold, where the latch output swing after extraction is 0.13 to 0.36 V against 0.5 V on the schematic.

The analysis behind these, from the same scratch runs: on the schematic divider the latches tolerate 5 fF added to each output at ss_hot and slow_cold and fail with 10 fF; with 40 tail units they tolerate 10 fF at ss_hot on the schematic, at twice the latch power. After extraction each output carries 10.4 fF of wiring plus the larger restore input, and at ss the restore stage also needs full swing into the drivers' extracted input, which its 5-transistor converters do not give at 2.44 GHz with the cell's 7 to 10 fF on their output nodes. A divider that divides at ss_hot and slow_cold after extraction needs the latch output wiring cut to about 5 fF, which means restore input devices drawn next to the latch outputs in a layout of their own rather than the generic channel layout, and a restore stage whose converter and buffer nodes carry 2 to 3 fF. The frequency margin, the start-up goals at ss_hot and slow_cold, and the LO power stand open in ``signoff/pending`` with these figures.

Input cell layout
-----------------

``c_p`` stands above ``c_n``, their Metal5 plates 1 um apart. Each capacitor brings both plates out on its outer side, ``c_p`` upward and ``c_n`` downward, so that no line passes under a plate: the bottom plate through a Metal5 tab on the left, the top plate through TopMetal1 and TopVia1 onto a Metal5 island on the right. A via stack takes each tab down to Metal3, which runs to the pin at its edge. The tabs are 2.5 um wide, which leaves 1.16 um between them on an 8.16 um capacitor. The cell is 9.36 um by 24.92 um (233.3 um2) with 11.6 fF of wiring, 3.8 fF on each clock pin and 4.0 fF on each 2xLO pin.
