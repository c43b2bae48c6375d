Mixer core
==========

The mixer core ``tiaro_mixer_core`` is the AND-function quadrature sampling mixer of Paper IV of *Receiver Front-Ends in CMOS with Ultra-Low Power Consumption* (section III.A, Fig. 5d), with its baseband capacitors. Each output is reached from rf through two series NMOS switches gated by LO phases 90 degrees apart, so a path conducts only while both gates are high and the I and Q paths never conduct together, although every LO phase has 50 % duty. The switches are split into two halves clocked in opposite orders. In each half the two switches nearest rf are shared by the two paths that leave the same intermediate node, which lowers the path resistance by 25 % at equal total width.

The core is built from ``designs/sg13g2.toml`` by ``make``, which writes the SPICE subcircuit, the GDS and the LEF into ``build/sg13g2/``. The LEF is committed in ``lef/sg13g2/``.

Ports
-----

=========  =========  ==============================================================
port       direction  function
=========  =========  ==============================================================
rf         in         antenna-side input; its DC level is set by the source (0 V)
lo_ip      in         LO phase 0, 50 % duty, 0 V to VDD
lo_qp      in         LO phase 90
lo_in      in         LO phase 180
lo_qn      in         LO phase 270
bb_ip      out        baseband I, conducts while lo_ip and lo_qn are high
bb_qp      out        baseband Q, conducts while lo_ip and lo_qp are high
bb_in      out        baseband I, conducts while lo_in and lo_qp are high
bb_qn      out        baseband Q, conducts while lo_in and lo_qn are high
vss        supply     substrate tie and the ground plate of the shunt capacitors
=========  =========  ==============================================================

With a tone above the carrier, baseband Q leads baseband I by 90 degrees.

Switches
--------

===========  ======  ======  ======================================
device       drain   gate    source
===========  ======  ======  ======================================
fa_p         na_p    lo_ip   rf
fa_n         na_n    lo_in   rf
sa_ip        na_p    lo_qn   bb_ip
sa_qp        na_p    lo_qp   bb_qp
sa_in        na_n    lo_qp   bb_in
sa_qn        na_n    lo_qn   bb_qn
fb_p         nb_p    lo_qp   rf
fb_n         nb_n    lo_qn   rf
sb_ip        nb_n    lo_ip   bb_ip
sb_qp        nb_p    lo_ip   bb_qp
sb_in        nb_p    lo_in   bb_in
sb_qn        nb_n    lo_in   bb_qn
===========  ======  ======  ======================================

Every switch is an sg13_lv_nmos with its body on vss. The rf-side switches (``f``) carry the current of two paths at different times, the output-side switches (``s``) that of one.

Baseband load
-------------

Every output has a cap_cmim unit to vss, and every output pair has four units across it, half of them connected each way round so that both outputs see the same bottom-plate parasitic. The plan's baseline of a capacitor across each pair alone was dropped, because rf is single ended and one path conducts at a time: with no capacitance to ground the pair capacitor charges only through strays, and rf is not loaded out of band. The baseband load study gives the ideal-switch runs behind this choice. Once a shunt capacitance Cs is present, the differential pole is set by the capacitance per node Cs + 2 Cd, where Cd is the capacitance across the pair.

Sizing
------

The first sizing is a hand calculation, to be replaced by the sizing equations in the next work step. It uses the typical-model device facts of the plan's review: 705 ohm um of on-resistance at 1.2 V and 1.33 fF/um of gate charge for sg13_lv_nmos, and 1.5 fF/um2 for cap_cmim.

The series resistance of one path through one half is r (1/W1 + 1/W2) for rf-side width W1 and output-side width W2. The total gate width is 4 W1 + 8 W2, and its minimum resistance at fixed width lies at W1 = 1.41 W2. A 1.2 um finger gives W1 = 7.2 um (6 fingers) and W2 = 4.8 um (4 fingers), so a path through one half is 98 + 147 = 245 ohm, and the two halves in parallel give 122 ohm per output. The total switch width is 4 x 7.2 + 8 x 4.8 = 67.2 um, with 89 fF of gate capacitance, which costs 89 fF x (1.2 V)^2 x 2.44 GHz = 0.31 mW of LO power in the switch gates alone.

The baseband pole of a four-path mixer is estimated as f_p = 1 / (2 pi 4 R C), with R the source resistance seen by the mixer plus the switch resistance and C the capacitance per node. With 311 ohm from the matched 50 ohm source (the plan's ideal-switch figure) and 122 ohm of switch, R = 433 ohm. A pole of 3.8 MHz leaves 21.0 dB between 1 MHz and 44 MHz for a first-order roll-off, which needs C = 24 pF per node. That estimate ignores the matching network's low impedance at the odd LO harmonics, for which the plan's review found about 1.8 times more capacitance necessary, so C = 43 pF per node is taken. With a unit C_u to vss and four units across each pair (two each way round), C = C_u + 2 (4 C_u) = 9 C_u, so C_u = 4.8 pF, a square of 56.6 um.

The baseband load study checks both loads with ideal switches behind an un-iterated match. The 24 pF load gives 15.4 dB with 60 ohm switches and 18.1 dB with 122 ohm, and the 43.2 pF load gives 20.4 dB and 23.0 dB. The tones bench will size the capacitors with the transistor switches and the frozen network.

==================  ================  ==================
item                value             sizing key
==================  ================  ==================
channel length      0.13 um           length_um
finger width        1.2 um            finger_width_um
rf-side fingers     6 (7.2 um)        first_fingers
output fingers      4 (4.8 um)        second_fingers
capacitor unit      56.6 um, 4.8 pF   unit_cap_side_um
units to vss        1 per output      shunt_units
units across pair   4 per pair        pair_units
==================  ================  ==================

Layout
------

The twelve switches stand in one row, half a then half b, inside a contacted substrate ring. Each is a multi-finger device with a source at both ends and its gates joined by a poly bar below the active. Sources are taken down on Metal2 to Metal3 lines below the ring (rf and the four outputs), drains up to Metal3 lines above it (the intermediate nodes), and gates down to their own Metal3 lines. The I capacitor row lies below the switches and the Q row above, each joined to its outputs and to vss by Metal4 buses in the channel between them. Metal5 risers carry the outputs and the supply between the Metal3 lines, the ring and the buses. Every capacitor brings out both plates as Metal5 tabs on the side that faces its buses, the top plate through a TopMetal1 tab and TopVia1.

rf and the LO inputs are pinned on Metal3 at the left edge, the outputs and vss on Metal4 at the right edge.

Results
-------

The figures below are from ``signoff run signoff/mixer_sg13g2.toml`` on the committed sizing.

==============================  ==============================================
check                           result
==============================  ==============================================
drc (KLayout deck, no density)  no violation
lvs (Magic and Netgen)          24 devices and 10 ports match
pex                             Magic, parasitics "rc"
lef                             10 pins, 359 by 170.66 um
area (signoff's lvs figure)     61267 um2
==============================  ==============================================

The area is that of the core alone and already exceeds the 20000 um2 of the area stretch row, because the twelve capacitor units take 38400 um2. A second sizing with unequal devices (``tests/cases/sizing_unequal.toml``: 0.39 um length, 0.8 um fingers, 8 and 2 fingers, 20 um capacitor units, two shunt and four pair units) was run once through signoff's drc, lvs and lef checks outside CI and passed them, at 17878 um2.
