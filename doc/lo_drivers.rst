LO drivers and the cell layout
==============================

The LO drivers ``tiaro_lo_drivers`` buffer the four divider outputs onto the mixer core's LO inputs. They are built from the ``[drivers]`` table of ``designs/sg13g2.toml`` by ``tiaro.lo.drivers``, one instance of the chain cell ``tiaro_lo_chain`` per phase; the chain is drawn by the generic cell layout ``tiaro/views/cell_layout.py`` and the four are stacked by ``tiaro/views/drivers_layout.py``. The LEF is committed in ``lef/sg13g2/`` and the cell is signed off with the core in ``signoff/mixer_sg13g2.toml``.

Ports
-----

=======================  =========  ================================================
port                     direction  function
=======================  =========  ================================================
d_ip d_in d_qp d_qn      in         divider outputs, one per LO phase, left edge
lo_ip lo_in lo_qp lo_qn  out        LO phases to the mixer core, right edge
vdd                      supply     upper rail, NWell tie and PMOS sources
vss                      supply     lower rail, substrate tie and NMOS sources
=======================  =========  ================================================

Each phase has its own instance ``chain_<phase>`` of ``tiaro_lo_chain`` (ports a, y, vdd, vss), whose stage k has ``nmos_um[k]`` over ``nmos_fingers[k]`` fingers and ``pmos_um[k]`` over ``pmos_fingers[k]``. The devices are ``n<stage>`` and ``p<stage>``, and the net between stages k and k+1 is ``x<k>``. With an even number of stages ``lo_ip`` follows ``d_ip``; with an odd number the chain of ``lo_ip`` takes ``d_in``, so that each output stays in phase with the input of its name.

Layout
------

The generator draws any Block of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` devices. NMOS devices stand in one row on the vss rail with their gates above the active, PMOS devices in one row under the vdd rail with their gates below, in a shared NWell with pSD over the whole row. The rails are Metal1, 0.6 um wide, over a p+ substrate tie and an n+ NWell tie that run the width of the cell. Devices follow the Block's order from left to right; an NMOS listed next to a PMOS starts at the same x, so that an inverter listed as its two devices stands in one column.

Sources and drains on a row's own rail are strapped to it in Metal1. Every other source, drain and gate drops on Metal2, 0.2 um wide, to a Metal3 track of its net in the channel between the rows. A gate via sits under a column of the gate's own net (a diode joins there), else under a column on the rail, else left of the device, which then stands 0.375 um further from its neighbour. Tracks are packed into rows by the left-edge rule, one net per track, at the minimum pitch of 0.41 um, or 0.5 um where a PMOS drop stands over an NMOS drop of the net in the next row down. Where drops order two nets both ways, one of them gets a track for each row's drops, joined by a Metal2 jog at a free x; a rail's net needed in the channel, such as a gate tied to vdd, rises to its rail on Metal2 at a free x. Metal4 and above stay empty for the MIM capacitors that will lie over the cells.

Signal ports end in a Metal3 pin on the left or right edge, the side given by the caller or else the nearer one; the rails are Metal1 pins over the full width. The prBoundary is the extent of the drawing.

The drivers' inputs face the divider on the left and their outputs the mixer core on the right. The chain cell is drawn once, with a on its left edge and y on its right, and ``drivers_layout`` stacks its four instances bottom up in the order qn, in, qp, ip, the order of the core's LO lines from the bottom, every other one mirrored so that neighbours share a rail. Each chain's input and output stay in its own row, so no signal track crosses another chain, and no two anti-phase chains are neighbours. Full-width Metal1 rails carry the vdd and vss pins, a Metal2 strap per supply at each side joins them, and each chain's Metal3 pins are carried out over the straps to the cell's edges. The straps are 0.8 um wide, so the two at each side stand 0.24 um apart, the kit's space beside a Metal2 line wider than 0.39 um.

As drawn from the present sizing (0.5 / 1 um, then 1.5 / 2.99 um) the cell is 7.06 um by 26.48 um (186.9 um2), and Magic's extraction in ``signoff run`` (2026-12-24) gives 24.5 fF of wiring capacitance in all, most of it inside the chains and on the rails. The load that the wiring adds per net, to the supplies plus to other signals (of which about 0.5 fF is to the chain's own first-stage output):

========  ========  ==========
net       supplies  signals
========  ========  ==========
d_ip      0.79 fF   0.55 fF
d_in      0.94 fF   0.57 fF
d_qp      0.94 fF   0.57 fF
d_qn      0.79 fF   0.55 fF
lo_ip     1.03 fF   0.54 fF
lo_in     1.11 fF   0.57 fF
lo_qp     1.11 fF   0.57 fF
lo_qn     1.03 fF   0.54 fF
========  ========  ==========

No two phases couple by more than 0.03 fF. The cell drawn before, with the chains side by side in the order ip, in, qp, qn in one two-row cell (10.61 um by 8.555 um at this sizing, 24.4 fF), put up to 5.2 fF on d_qn, 1.54 fF of it to lo_ip and 1.38 fF to its anti-phase d_qp, and 1.39 fF between lo_ip and lo_in.

Using the generator
-------------------

A Block for ``cell_layout.draw`` must hold MOSFETs of the two models only, no instances or capacitors, with every NMOS bulk on one net and every PMOS bulk on another; those nets become the rails. Every port must be on some device. The caller sets the drawing through the Block:

- the order of the devices, left to right, with each NMOS listed next to the PMOS that should stand over it;
- the order of the source and drain: fingers alternate source, drain from the left, so an odd count has its source at the left end and its drain at the right;
- the net names, where a gate on its own drain net is drawn as a diode and any net shared by devices gets one track;
- the sides of the signal pins, ``sides={"port": "left"}`` or ``"right"``.

Nets that join devices far apart in this order, or that cross many others, make long tracks and more rows. Listing the devices so that each net's drops stand close together keeps the channel low and the tracks short.
