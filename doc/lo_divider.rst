LO divider and its input cell
=============================

The divide-by-two ``tiaro_lo_divider`` and its coupling capacitors ``tiaro_lo_input`` are built from the ``[divider]`` table of ``designs/sg13g2.toml`` by ``tiaro.lo.divider`` and ``tiaro.lo.input_stage``. The divider is drawn by the generic cell layout ``tiaro/views/cell_layout.py``, the input cell by ``tiaro/views/input_layout.py``. Both LEFs are committed in ``lef/sg13g2/`` and both cells are signed off with the core in ``signoff/mixer_sg13g2.toml``.

Ports
-----

=======================  ==========  ================================================
port                     cell        function
=======================  ==========  ================================================
lo2x_p lo2x_n            input       2xLO from outside, bottom plates, left edge
ckp ckn                  input       clock to the divider, top plates, right edge
ckp ckn                  divider     clock from the input cell, left edge
d_ip d_in d_qp d_qn      divider     restored phases to the drivers, right edge
vdd                      divider     upper rail, NWell tie and PMOS sources
vss                      divider     lower rail, substrate tie and NMOS sources
=======================  ==========  ================================================

Divider layout
--------------

The devices stand in the order of ``DIVIDER_ORDER`` in ``tiaro/lo.py``: the four clock devices with the bias by the clock pins, the master's hold pair, the four data pairs with their loads over them and the master's restoring inverters among them, the slave's hold pair and restoring inverters, and the keepers by the output pins. Several orders were drawn and extracted; this one gave the least wiring on the latch outputs with ckp and ckn alike. The clock devices stay at the left edge, so the tails ``t_m``, ``h_m``, ``t_s`` and ``h_s`` are the long tracks instead.

The keepers ``nk_*`` and the bias resistors ``nbias_*`` are 0.15 um wide, under the 0.30 um that a contact needs. ``draw.transistor`` widens the active of such a finger into a 0.30 um pad around each contact column, Gat.d (0.07 um) clear of the gate, so that the channel stays 0.15 um wide; such a device is 0.06 um longer along the row than one with contacts in its finger.

The latch outputs ``m``, ``mb``, ``s`` and ``sb`` carry a text label on their longest Metal3 track, on the label datatype 30/25 (MET3TXT in Magic's tech file), which names the net and makes no port. In the extracted netlist one node of each of these nets bears the bare name, and the other nodes of its resistor network are named ``m__label0x...``, so that a bench can reach ``xdiv.m``.

As drawn from the present sizing the divider is 40.70 um by 9.08 um (369.6 um2), and Magic's extraction gives 101.4 fF of wiring capacitance in all. The load that the wiring adds per net, to the supplies plus to other signals:

========  ========  ==========
net       supplies  signals
========  ========  ==========
ckp       1.88 fF   4.07 fF
ckn       1.77 fF   4.03 fF
m         2.52 fF   9.38 fF
mb        1.87 fF   11.64 fF
s         2.23 fF   9.16 fF
sb        1.86 fF   10.90 fF
t_m       2.73 fF   16.59 fF
h_m       1.41 fF   5.57 fF
t_s       1.48 fF   11.75 fF
h_s       6.49 fF   13.02 fF
d_ip      1.42 fF   8.36 fF
d_in      1.59 fF   9.00 fF
d_qp      1.43 fF   5.88 fF
d_qn      1.62 fF   4.65 fF
========  ========  ==========

Most of a latch output's load is coupling to the tails and to the restored outputs that share the channel with it. The outputs of each latch differ by about 1.5 fF.

Input cell layout
-----------------

``c_p`` stands above ``c_n``, their Metal5 plates 1 um apart. Each capacitor brings both plates out on its outer side, ``c_p`` upward and ``c_n`` downward, so that no line passes under a plate: the bottom plate through a Metal5 tab on the left, the top plate through TopMetal1 and TopVia1 onto a Metal5 island on the right. A via stack takes each tab down to Metal3, which runs to the pin at its edge. The tabs are 2.5 um wide, which leaves 1.16 um between them on an 8.16 um capacitor. The cell is 9.36 um by 24.92 um (233.3 um2) with 11.6 fF of wiring, 3.8 fF on each clock pin and 4.0 fF on each 2xLO pin.

Extracted behaviour
-------------------

The extracted divider does not divide. Scratch runs (not kept) of the extracted input cell, divider and drivers without the mixer core, started from a divided ``.ic`` and from a supply ramp at tt, ss_hot, ff_cold and slow process, -40 C, 1.08 V, showed these:

- At tt the latches still toggle, with outputs between 0.44 V and 1.21 V, but the restore inverters, whose threshold is near 0.55 V, no longer switch, and the restored outputs stay near their rails. On the schematic the latch outputs reach 0.21 V.
- With every capacitor of the divider's extraction scaled by 0.5 the divider still fails at tt. Scaled by 0.3 it divides from a preset state but not from the ramp. Halving only the coupling between signals, or removing the wiring of one group of nets (latch outputs, tails, restored outputs or clocks), is not enough.
- At ss_hot and slow_cold the restore stage also fails to drive the drivers' input wiring (1.6 to 5.9 fF on d_ip to d_qn, 1.9 fF of it from d_qn to lo_ip). With the divider's own wiring removed, the extracted drivers still stop it there, while the same drivers fed from ideal 30 ps or 80 ps edges switch.
- Other orders of the devices, wider track spacing and fewer, wider fingers change the latch output loads by 10 to 30 %, which is too little. Resizing the extracted netlist's restore stage, keepers, hold pair and reference did not make it divide, a latch twice as wide divided at tt only, at 2.1 mW, and narrower loads gave full swing at ss_hot but made the latches run at 2.3 to 2.5 LO periods per cycle.

A divider that works after extraction therefore needs a restore stage that does not depend on the latch low level, drive for the drivers' input wiring at the slow corners, and a latch layout whose outputs do not share one channel with the tails. The start-up goals stand open in signoff/pending with this reason.
