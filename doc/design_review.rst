Design review
=============

The plan has had four reviews by reviewers who had only the requirements and the plan. The first, before any design work, worked concrete cases through ideal-switch models of the four-path mixer and short ngspice probes with the kits' models. The second read the plan and the specification and simulated nothing. The third read the plan as revised after the first landing of the core, worked hand calculations on that core, and checked its findings against the extracted core where it could. The fourth read the LO generator part of the plan as revised after the divider study and its extraction, and worked hand calculations and short ngspice runs on a test latch pair. Each finding is listed below with the case that fails, its severity, the fix taken into the plan or the design, and the test or run that covers it. Where that test or run belongs to a later work step, the item stands in ``signoff/pending`` under the name given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - With the AND gating bypassed, the 1 MHz gain referred to the rf pin only falls from about +6.2 dB to +2.8 dB, because the pin voltage falls with the output. A gain referred to the source EMF would have read -8.7 dB.
     - high
     - The bypass fault names blocker_suppression, which falls from 20.6 dB to between 1.4 and 5.8 dB in the model. Conversion gain stays referred to the rf pin.
     - the [[fault]] entry for the bypass, added with the tones bench (``tiaro:faults:and_bypass``)
   * - DR2
     - A 13.7 ps skew between the I and Q LO pairs moves the edges of every AND window but not its centre. A bench that reads only window centres gives 0.00 deg while the baseband phase error at 1 MHz is 3.67 deg.
     - high
     - The phase error is taken at 1 MHz with the baseband capacitors in place. The short phase bench reads window centres and each branch's time constant, and is checked, signed, against the tones bench at a planted skew of 3 to 4 deg and at one mismatch sample, within 10 %.
     - the short phase bench and its comparison (``tiaro:proofs:short_phase``)
   * - DR3
     - CI does not fit in 60 minutes. A schematic divider at 4.88 GHz ran 10.3 s per 20 ns, so one 1.22 us tones run costs about 10 core-minutes.
     - high
     - A budget of 100 core-minutes for both kits, benches started from ``.ic``, tolerances checked once against a tight run, and the speed of the extracted core measured in the first work step.
     - the speed bench and its figures in the bench notes; ``.ci/run`` prints the time of each step and signoff the time of each check
   * - DR4
     - Behind the L-section match, 10.85 pF per output gives only 15.0 to 16.1 dB of suppression at 44 MHz, because the network does not present the source resistance at 3, 5 and 7 times the carrier. About 19.5 pF is needed.
     - high
     - The pole equation includes the network's impedance at the odd harmonics up to the 7th, and its proof runs with the network in place.
     - the pole proof of the sizing equations (``tests/test_proofs.py``), whose time constants agree with ngspice within 15 % behind an L-section on both kits except the SG13G2 long-channel core, a listed miss (``tiaro:proofs:pole_long_channel``)
   * - DR5
     - IIP3 computed with a gain referred to the rf pin reads 5 log10(R_in / 50) dB low (4.5 dB at 400 ohm), and a gain tone at carrier plus 1 MHz lands in the IM3 bin.
     - medium
     - IIP3 = P_in + (P_in - P_IM3,in) / 2, with the IM3 product referred to an in-channel tone of known available power in the same run, kept out of the IM3 bin.
     - a hand calculation on a known cubic nonlinearity (``tiaro:proofs:iip3_arithmetic``); see also R2
   * - DR6
     - The mixer's input impedance depends on the network that drives it (106 ohm from a stiff source, 311 ohm from 50 ohm, 817 - 681j ohm from 300 ohm), so a one-shot match gives S11 of -6.8 to -10.8 dB.
     - medium
     - The network is found by fixed-point iteration with the network in place, at tt on the schematic, then frozen.
     - the fixed point on the harmonic model (``tiaro.equations.match``, tested in ``tests/test_equations.py``) gives the first network in ``designs/sg13g2.toml``; a test that the frozen network gives S11 of at most -10 dB at tt on the transistor tones bench comes with that bench (``tiaro:stretch:s11``)
   * - DR7
     - One 1 us trnoise record gives one exponentially distributed 1 MHz bin, so the noise figure scatters by about 5.6 dB and reads 2.5 dB low on average.
     - medium
     - The noise row runs at tt only, with record length and bin averaging chosen for a sigma of at most 1 dB, cross-checked by a long run outside CI.
     - the noise bench and its cross-check (``tiaro:stretch:noise_figure``)
   * - DR8
     - A differential capacitor across each pair needs about 6.5 pF per pair for 20 dB, six times less than four single-ended capacitors, which would need about 58000 um2.
     - medium
     - Superseded by R1. The ideal-switch model behind the 6.5 pF relied on stray capacitance to ground. The core now has a unit to vss at every output and four units across every pair.
     - the baseband load study; the area row stays open (``tiaro:stretch:area``)
   * - DR9
     - A quarter-width switch moves the gain by -0.1 dB, improves suppression by 0.6 dB and leaves the window centres in place.
     - medium
     - The patch is run through every bench on the schematic before the benches are frozen, and its [[fault]] names the row that fails. If none does, the miss is listed and the design is not weakened.
     - the [[fault]] entry for the quarter-width switch (``tiaro:faults:quarter_width_switch``)
   * - DR10
     - A passing s11_db meets a lone negative max only by being negative, which signoff fails unless the bench lists it.
     - low
     - The tones bench lists s11_db under ``as_printed``.
     - the s11 row, with the tones bench (``tiaro:stretch:s11``)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With capacitors only across the output pairs, rf has no return path while one branch conducts, so the pole is set by strays (about fLO Cp / (pi C)) and rf is not loaded out of band. Added capacitance at the outputs, such as a baseband amplifier's, moves the pole and the suppression falls.
     - high
     - Held in the ideal-switch study (see the baseband load study). Every output now has a unit to vss, and every pair four units across it, so the pole follows Cs + 2 Cd per node and no longer depends on strays.
     - the baseband load study run; the rf impedance check at 1 MHz and 44 MHz offset with the tones bench (``tiaro:bench:rf_impedance``)
   * - R2
     - A reference tone at carrier minus 1 MHz, separated from the IM3 product at carrier plus 1 MHz by frequency sign alone, puts its image exactly on the IM3 product. With 2 deg of I/Q error the image can lower the measured IM3 by 2 dB, so a mixer with a true IIP3 of -4.3 dBm reads -3.3 dBm and passes.
     - high
     - Not built yet. The twotone bench must place the reference in a bin whose image also misses the IM3 bin (carrier plus 3 MHz, for example), and must not rely on frequency sign alone.
     - the twotone bench (``tiaro:bench:iip3_reference``)
   * - R3
     - Every bench presets the divider from ``.ic``, so a divider whose latches come up with equal outputs and never separate, at slow process, -40 C and 1.08 V for instance, would pass every row and fail in use.
     - high
     - The start-up bench runs the extracted input cell, divider and drivers with the extracted core as load from a supply ramp, with each latch's outputs shorted until 100 LO cycles and then released, and counts the cycles until the four phases run in order. Its goals allow 20 cycles at tt, ss_hot, ff_cold and slow process, -40 C, 1.08 V. On the schematic it starts in 1.5 to 3.8 cycles. The extracted divider does not divide, so both goals stand open.
     - the start-up bench (bench notes), ``mixer_sg13g2:goals:spec.startup`` and ``spec.startup_slow_cold`` in signoff/pending
   * - R4
     - At the plan's 0.515 s/ns, 123 quadrature runs of 30 ns take 32 core-minutes against the 15 allowed for both kits, and two noise records take 17 core-minutes, so the total reaches about 124 core-minutes before SKY130 and before extraction slows the runs.
     - medium
     - Held, and worse than stated. The extracted core with ideal LO runs at 0.75 s/ns (0.10 s/ns on its schematic), and a schematic divider and driver prototype on the extracted core at 0.97 to 1.17 s/ns (see the bench notes). At that speed 123 quadrature runs of 30 ns take 60 to 72 core-minutes and twelve tones and twotone runs of 1.22 us take 236 to 285. The long benches must use the shorter least-squares window that the plan allows, and the phase and noise methods must be chosen to fit. The extracted divider and drivers are drawn, but the divider does not divide after extraction, so no LO path bench has been timed on them yet.
     - the bench notes; the budget stays open (``tiaro:budget:prototype``, ``tiaro:budget:ci``)

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R5
     - The first core ran its four LO lines side by side on Metal3 from the left edge along the switch row. Its extraction held about 11 fF between lo_ip and lo_in and between lo_qp and lo_qn (both anti-phase), 11 fF between lo_in and lo_qp and 12.9 fF from lo_qn to rf, so the LO wiring drew 0.60 mW at 1.2 V and 2440 MHz, more than twice the switch gates, and the lo_power row could not hold with any divider. The lone lo_qn coupling to rf leaked LO into the antenna.
     - high
     - Fixed in the core. The LO pins sit at the left end of the switch row, the lines run below the row only, in the order lo_ip, lo_qp, lo_in, lo_qn with a vss shield beside each, and every gate drop crosses the whole LO band so that the four phases carry the same metal. rf and the baseband lines run above the row, away from the LO. The extracted wiring now draws 0.14 mW, rf couples 0.12 fF to each phase, and the LO reaching the 50 ohm source fell from about -34 dBm to -89.3 dBm at the worst corner (bench notes, LO leakage bench). The sizing counts the extracted wiring per phase in place of its former allowance.
     - the per-pin table of ``python -m tiaro.parasitics`` on signoff's extraction (mixer core notes), ``designs/sg13g2_lo_wiring.toml`` regenerated and compared in ``.ci/run``, and the lo_leak goal of ``signoff/mixer_sg13g2.toml`` at the three corners
   * - R6
     - A short phase bench that takes the time constants from a DC step on rf moves all four outputs together, so the pair capacitors carry no current and the time constant reads more than ten times short. A 13.7 ps skew then reads about 0.3 deg instead of 3.7 deg, and a 10 % tolerance at one mismatch sample is below the reference bench's own step error.
     - medium
     - A tone near the carrier switched on at the start, with I and Q fitted over a short window. The method is validated against a tones run with step LO period/400 and reltol 1e-4 at the three corners, within 0.2 deg or 10 %, whichever is larger.
     - the short phase bench's validation, not built yet (``tiaro:proofs:short_phase``)
   * - R7
     - The gain and suppression rows are defined on baseband I. A fit of I + jQ averages the two, and with a 13.7 ps skew the I and Q windows become 116 and 89 ps, their suppression differs by about 2 dB, and an I branch that fails by about 1 dB passes.
     - medium
     - The row figures are fitted on I alone, and a window shorter than 1 us is validated at the three corners and at a planted skew.
     - the tones bench's window validation, not built yet (``tiaro:bench:tones_window``)
   * - R8
     - A current-mode latch with the kit's resistors as loads falls outside the specification's device list (sg13_lv_nmos, sg13_lv_pmos, cap_cmim), and the locked corners set the capacitor corner but not the resistor corner, so its swing and time constant would be signed off at typical resistance at every corner.
     - medium
     - The divider uses MOS loads only: PMOS in triode with their gates on vss, and NMOS in triode as the bias resistors of the coupled clocks.
     - the divider study and the drawn divider, which passes lvs with sg13_lv_nmos, sg13_lv_pmos and cap_cmim only
   * - R9
     - The CI budget summed to exactly 120 core-minutes, which treats the 60-minute requirement as a target, and it was planned on the faster of two hosts (0.31 to 0.35 s/ns on AMD EPYC against 0.72 to 0.82 s/ns on a 2.0 GHz Xeon). On the slower host the simulation alone would take about 250 core-minutes.
     - high
     - The plan keeps 60 minutes as the requirement and budgets about 96 core-minutes for both kits with 20 % margin, planned on the slower host, with windows of at most 0.6 us, klu, a step of LO period/60 and wider fingers.
     - the step times that ``.ci/run`` prints at every landing, with the host's processor; the budget stays open until the long benches exist (``tiaro:budget:ci``)

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - At 1.08 V the 2xLO is centred at 0.54 V. A current-mode latch at about 100 uA needs 0.76 to 0.80 V of gate drive on its conducting data device at the slow conditions and 0.67 to 0.72 V on each clock device at the crossing, so with its clocks at the 2xLO's own level the tail node sits at 18 to 40 mV and the outputs stay equal.
     - high
     - Fixed in the design. The coupled clocks are lifted to the clock bias vck, set by a diode on the source node of a replica of the latch stack in the bias cell: 1.035 V at tt and 0.915 to 1.136 V over the five conditions. The headroom of each device of the stack stands in the LO divider notes.
     - the headroom table of the LO divider notes (``python -m tiaro.studies.headroom``, tested by ``tests/test_headroom.py``); the extracted start-up bench, which divides at ff_cold, at tt only until its bias settles, and not at ss_hot or slow_cold (``mixer_sg13g2:goals:spec.startup``)
   * - R11
     - The PMOS triode load with its gate on vss spans 1.31 to 2.86 kOhm over the corners, so a latch sized for the slow conditions stops regenerating at ff and -40 C.
     - high
     - Fixed in the design. A replica loop in the bias cell sets the load gates (pbias) so that the replica's low level sits one PMOS diode below vdd: the swing is 0.288 to 0.377 V over the five conditions on the schematic, and the load gate moves from 0.171 V at slow_cold to 0.387 V at ff_cold.
     - the divider study's regeneration runs at ff_cold and fast_hot, where the extracted master regenerates in 264 ps and 2.9 ns from 10 mV (divider study notes)
   * - R12
     - The latch gives 0.21 to 0.33 V on each output, and a self-biased inverter has a gain of only 1.17 at ss_hot and 0.87 at ss and -40 C at 2.44 GHz, so the restore stage cannot reach full swing at the slow conditions.
     - high
     - Taken into the design in part. Each restore cell holds two 5-transistor converters on mirrored tails, buffers with weak keepers and restore inverters, the converters at twice their first current. With the schematic divider the restored outputs swing from 0 to 0.98 V or more at ss_hot (a probe of the divider study's schematic run); after extraction the latch output swing at ss_hot falls to 0.13 to 0.36 V and the restore stage does not switch there. The restore stage and the latch output wiring are to be redrawn (LO divider notes, extracted behaviour).
     - the divider study's swing and duty at the switch gates after extraction, which are met at ff_cold only; the frequency margin stands open (``mixer_sg13g2:goals:spec.startup``, ``tiaro:divider:margin``)
   * - R13
     - The divider's 0.4 mW allowance was a tt figure. At the current that the margin at ss_hot needs, a beta multiplier whose current rises 2.0 times from ss_hot puts the two latches at about 0.61 mW at ff and -40 C, and with the drivers, gates and wiring the LO path reaches 1.05 to 1.35 mW.
     - high
     - Partly taken. The reference's resistor is a PMOS in triode like the latch loads, so that its current follows the load's resistance; its gate is on vss, because with the gate on the load line the reference and the load loop had a second operating point at a third of the current. Its current spreads 1.83 times from ss_hot (5.16 uA) to ff at -40 C and 1.2 V (9.45 uA), against the reviewer's 2.0, in runs of the deck of ``tiaro.studies.reference`` at each condition. The divider's power per process corner stands in ``designs/sg13g2_divider_power.toml`` for the sizing; with the restore stage at twice its first current the divider draws 1.373 mW at tt and 1.673 mW at ff at 1.2 V after extraction, so the lo_power row is out of reach until the divider is redrawn.
     - the reference current against its hand calculation (``tests/test_reference.py``); the lo_power row at three corners after extraction (``mixer_sg13g2:spec:lo_power``); the sizing's budget at tt, ss and ff on the measured divider power (``tiaro.budget``, ``tests/test_budget.py``): no switch fits it, and the sizing takes the least path power, 0.4 um fingers (sizing equations notes)
   * - R14
     - A beta multiplier with no start-up device comes up from a supply ramp in ngspice because its operating point finds the conducting state, although the zero-current state is stable, so a ramp bench that forces only the latch outputs equal cannot fail it.
     - medium
     - Fixed in the design and the bench. The bias cell has a start-up PMOS that feeds the reference's NMOS diode while a sense PMOS sees no current, and the start-up bench holds nref at vss and pref at vdd with the latch outputs until release. Without the start-up device the reference stays off.
     - ``tests/test_reference.py``, which applies ``tests/faults/no_reference_startup.patch`` to a copy and finds the reference below 5 % of its current after release; as a ``[[fault]]`` of the start-up goals it waits for an extracted divider that starts at all four conditions (``tiaro:faults:no_reference_startup``)

Fifth review
------------

The fifth review's findings R15 to R18 are not listed here yet.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R19
     - A duty band admits I and Q conducting together: the extracted chain's AND windows overlap at vdd/2.
     - medium
     - Window-overlap goals at the switch gates. Four latched-driver attempts cost too much power or stopped tt.
     - ``mixer_sg13g2:goals:spec.window_overlap``
   * - R20
     - The start-up bench read its last 20 cycles before the bias settled, so tt seemed to divide and overlaps read a third to a half low.
     - medium
     - The run is 400 LO cycles; 480 agree within 0.05 ps.
     - ``mixer_sg13g2:goals:spec.startup``
