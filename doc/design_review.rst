Design review
=============

The plan was reviewed before any design work by reading it against the specification, with concrete cases
worked by hand from the kit's model cards. A second reading of the plan added one case on the settling of the
sense path. The first whole circuit was then reviewed by reading its netlists and the waveforms of its signoff
run, which added five more cases. A second round, held once the specification was met, read the landed
circuit, layout, model, logic and documents and the revision of the output mirror, and added the cases from
``core_ramp`` on, each quoted with the figures measured then. A third round read the plan for the 100 uA range
before it was built and ran the mirror with the nine groups alone. It added the three cases from the join
switch's size on, and building the range added the cases after them. Each case below failed the design as it then stood. The fix is what the design now does, and the
last column names the row or run that shows it. Rows named in the last column are rows of
``signoff/maiden_bias.toml``. Where such a row is not yet met, it is listed in ``signoff/pending`` with its
figure.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ``line_reg`` at ss_cold, 1.62 V. With pfet_01v8 at Vov 0.4 V, the mb_mirror PMOS diode needs about
       1.56 V, which leaves about 60 mV on the NMOS mirror drain and puts the copies' cascode gate below
       vss. The output falls 4 to 25% from its 1.8 V value.
     - Blocks ``line_regulation``
     - mb_mirror diode, copies and cascodes are pfet_01v8_lvt at Vov near 0.25 V, so the NMOS mirror drain
       keeps at least 0.25 V and the cascode gate stays above vss.
     - ``line_regulation`` at every corner, ``mirror_fold_headroom`` (smallest Vds minus Vdsat of the fold
       at 1.62 V, ss_cold).
   * - tt wake with a 10.5 uA core. Code 0 held through the wait starts the MSB trial from zero current, so
       the 1.8 pF diode node at 2.5 uA is still 25% low when the comparator decides, the MSB is wrongly kept
       and the output ends at 10.54 uA.
     - Blocks ``iout_trimmed_typ``, ``iout_trimmed_mismatch``
     - mb_sar loads code 128 when the settle wait starts. The mb_mirror PMOS diode runs at the full 10 uA.
     - ``iout_trimmed_typ``, ``iout_trimmed_mismatch``, ``trim_step_settling``.
   * - Every decision. A NAND set-reset latch after a PMOS-input StrongARM, whose outputs reset low, is forced
       high on both outputs at every rising edge, so the decision is lost a few hundred picoseconds after the
       edge that samples it.
     - Blocks every trimmed-current row
     - The set-reset latch is a NOR pair on the reset-low outputs, so the decision holds through the whole
       reset phase.
     - ``comparator_hold`` at every corner, ``iout_trimmed_typ``.
   * - Every decision. When the latch fires, its common source kicks the 60 kOhm sense node through the gate
       capacitance of the input pair while ``vref`` is held by a low-impedance source. The 10 mV or more of
       differential kick is larger than the 4.8 mV step.
     - Blocks every trimmed-current row
     - A PMOS-input preamplifier of gain 5 to 10 is placed ahead of the StrongARM latch and is powered only
       during the search.
     - ``comparator_kick`` (kick under 0.5 mV with 60 kOhm and 3 pF on one input and the bench source on
       the other) at every corner, ``iout_trimmed_mismatch``.
   * - Accuracy budget. With the kit's mismatch constants an 18 um2 comparator pair, 100 um2 copies and
       4000 um2 of trim units in all (a 3-sigma DNL of 1.3 to 1.9 steps) add up to 4.7 to 5.7% against 4%.
     - Degrades margin
     - Preamp input devices of at least 105 um2, copies of at least 530 um2 in pfet_01v8_lvt, trim units of at
       least 16 um2. A thermometer-coded top was not taken, because the specification names a binary-weighted
       trim mirror. In simulation the StrongARM latch behind the preamp dominated the offset, so its devices
       were enlarged as well (design note "Comparator offset from the StrongARM latch").
     - ``iout_trimmed_mismatch``, ten samples at each corner, ``iout_mismatch_3sigma`` and
       ``comparator_offset_sigma``, 30 samples at each corner.
   * - ss_cold wake on the 20 ns ramp. A 60 nA pull-up needs 270 to 330 um of stack, whose RC delay at
       ss_cold is 9 to 13 us, so the core is live only after the first decision and a core 15% low turns a
       code of 200 into 224.
     - Blocks the trimmed-current rows at ss_cold
     - A MIM capacitor of about 100 fF from ``vdd`` to ``st`` fires the injector during a fast or medium ramp,
       so the core is within its band 3.4 to 3.8 us after the crossing. The stack (31 segments of 20 um) only
       has to start the core on slow ramps, and the settle wait is five cycles, so the first decision comes
       7.5 us after the crossing.
     - ``iout_trimmed`` and ``ready_fast_ramp`` at ss_cold, ``startup_current`` at ff_hot. ``wake_fast``
       prints the core start time.
   * - ``wake_fast`` and ``wake_slow`` at ss_cold. The ramp ends exactly at 1.62 V, so a measured crossing may
       never fire and the timing measures fail.
     - Blocks ``ready_fast_ramp``, ``ready_slow_ramp`` at ss_cold
     - The benches take the crossing and the wake edge from the ramp itself (ramp time x 1.62 V / vdd).
     - ``ready_fast_ramp`` and ``ready_slow_ramp`` at ss_cold.
   * - The stretch start-up row was said to cost three times the stack length and nine times the delay. From
       60 nA it costs twice and four times.
     - Cosmetic
     - Text corrected. With the kick capacitor the stack can be long, and the stretch row is met.
     - ``startup_current_stretch`` at ff_hot.
   * - Sense-path settling. The mirror's diode and two 530 um2 copies carry about 8.7 pF, and the 60 kOhm
       sense resistor needs a pad and lead of about 3 pF. A 64-step trial then leaves far more than a quarter
       step unsettled after one 500 ns high phase. With a 7.03 uA core (correct code 182), trial 192 reads as
       180 and is kept, and the output ends at 10.58 uA.
     - Blocks ``iout_trimmed`` at low core currents
     - The trials of bits 6 to 1 get two clock cycles each, so the comparator decides 1.5 us after the step.
       The mirror's diode carries less gate than the copies, because only the copy-to-copy ratio is not
       calibrated out. The sense pin may carry at most 3 pF outside the chip, and every whole-circuit bench
       puts 3 pF there.
     - ``trim_step_settling`` at ss_cold, ``iout_trimmed`` and ``iout_trimmed_mismatch``.
   * - Mismatch at ff_hot. Over ten samples a corner the trimmed current had a sigma of 1.13% at tt, 1.23% at
       ss_cold and 1.62% at ff_hot, so the 3-sigma band at ff_hot was 9.49 to 10.46 uA. In sample 7 the trial
       of code 94 left the sense node about 12 mV below vref and was still judged too high, and the output
       ended at 9.669 uA. The comparator offset was about 6 mV sigma at tt, far above the 1.6 mV of the plan.
     - Serious, margin
     - The latch offset was found to come from its input common mode. The preamp outputs sit near 0.3 V, so the
       PMOS latch inputs ran with more than 1 V of overdrive (24 mV latch offset, against 4.4 mV at 0.9 V), and
       at ff_hot the cross-coupled pairs regenerated before the inputs had integrated. Weak-inversion lvt
       followers now lift the latch gates by one Vsg, and 100 fF MIM capacitors on the latch's integration
       nodes let the inputs integrate first (design note "Latch common mode and integration").
     - ``comparator_offset_sigma`` (at most 2 mV over 30 samples at every corner) and
       ``iout_mismatch_3sigma`` (mean plus and minus three sigma over 30 samples within 9.6 to 10.4 uA at
       every corner). ``make mismatch`` records 100 samples a corner in ``doc/mismatch.md``.
   * - Extraction of the drawn blocks. ``wake_run.spice`` read the core current from the drain current of
       ``xcore.xm1`` and ``mirror_fold.sp`` read vds and vdsat of the mirror devices. The extracted netlist
       renumbers its devices, so those probes and the met row ``mirror_fold_headroom`` fail once the blocks are
       drawn.
     - Serious
     - The core current is the current of a bench copy of the core resistor, held at the voltage of the
       labelled net ``ns`` by a voltage-controlled source. The fold margin is read from bench copies of one
       finger of each device kind, whose terminals are held at the voltages of the labelled nets of mb_mirror.
       Neither copy draws current from the circuit.
     - ``mirror_fold_headroom`` and ``wake_fast`` (``core_start_us``, ``core_ua``) on the extracted layout.
       The measures have tests under ``make test``.
   * - ``core_ramp`` printed as ``i_core_ua`` four times the trim current at code 128, which equals the core
       branch current only through the ratio of the trim units to the core devices.
     - Minor
     - ``i_core_ua`` is the current of the bench copy of the core resistor, which is the current of the wide
       core branch itself.
     - ``core_start_slow_ramp`` at every corner.
   * - The core resistor was res_high_po at 1 um wide. The kit draws res_high_po only at 0.35, 0.69, 1.41, 2.85
       and 5.73 um, the widths at which its models are characterised, so the block could not be drawn as
       simulated.
     - Serious for the layout
     - The resistor is sky130_fd_pr__res_high_po_1p41 at 26.7 um, which centres the core at 10.0 uA and code 128
       at tt (code 179 at ss_cold, 95 at ff_hot).
     - ``iout_trimmed_typ`` and the LVS of ``signoff/mb_core.toml``.
   * - ``trim_step.sp`` repeated the code drivers and the bench parts that the top level and
       ``wake_parts.spice`` already held, so a change in one could silently miss the other.
     - Minor
     - The top level is split into ``maiden_bias_analog`` (every analog block and the trim drivers) and
       ``maiden_bias`` (that plus the co-simulated trim search). ``trim_step.sp`` drives the trim logic's pins
       of ``maiden_bias_analog``, and the clock, reference, precision resistor and output load are in
       ``bench_parts.spice``, which ``wake_parts.spice`` includes as well.
     - ``trim_step_settling`` at every corner.
   * - ``core_ramp`` and ``core_block`` returned the trim array's gate load to vss. Charging it pulled ``vbp``
       down, so the core started with the injector removed at tt, ss_cold and ff_hot, and
       ``core_start_slow_ramp`` could not fail.
     - A locked row's bench cannot fail
     - Every start bench returns the load to vdd, where the array's sources are (design note "Start benches
       that started the core by themselves").
     - The planted fault ``startup_injector_missing`` (injector removed in the schematic and the drawn block)
       fails ``core_start_slow_ramp`` at every corner, 7.4e-5 uA at tt.
   * - The mirror's PMOS diode was L = 2 against the copies' 6.66, so the transfer followed a power law of
       exponent 1.17 (code 64 gave 4.44 uA and code 255 gave 22.25 uA at tt, against 5.0 and 19.9 uA for
       code/128), and the untrimmed-range arithmetic built on code/128 was wrong.
     - Misleads the datasheet and the model
     - The diode is eight fingers of the copy's 10/6.66. That alone still bent the transfer by 1.5%, so the
       NMOS diode got a cascode of its own (design note "Bend of the trim transfer in the steered mirror").
       The range arithmetic uses the measured law.
     - ``trim_transfer_linearity`` at every corner (within 0.52%), and the model's fitted exponent (1.0025 at
       tt).
   * - The sense-to-output copy ratio, 0.6 to 0.85% sigma by the kit's constants, was most of the trimmed
       output's 0.56 to 0.68% sigma, and no calibration saw it. The sense copy drew 10 uA after the search.
     - Degrades margin and power
     - One output copy feeds two cascodes, to ``rsense`` and to ``iout``, whose gates ``done`` switches between
       ``pbias`` and vdd through transmission gates, so the comparator judges the device that drives the load.
     - ``iout_mismatch_3sigma_tight``, ``mirror_steer_match`` in ``signoff/mb_mirror.toml`` and
       ``supply_current_low`` (47.7 uA at tt).
   * - The crossings lacked ss at 85 C and 1.62 V and ff at -40 C and 1.98 V. At ss, -40 C with low R and C the
       comparator decided in 86.6 ns, against 3 to 5 ns at the sign-off corners.
     - Margin unknown
     - Two more crossings, and a row on the decision time at a quarter-step overdrive.
     - ``make crossings`` (``doc/crossings.md``) and ``comparator_decision_time`` at every corner.
   * - ``HOLD_WIDTH`` in ``mb_sar`` truncated the two-cycle trial count to zero when ``WAIT_CYCLES`` was 0, so
       ``done`` came after 11 edges instead of 17 and bits 6 to 1 got one cycle each.
     - A legal parameter breaks the search
     - The counter width comes from the largest count it must hold.
     - ``sar_bench`` runs the logic bench at ``WAIT_CYCLES`` 10 and 0 (the old width gives 40 failures at 0),
       and ``tests/test_sar_bench.py``.
   * - The model's trim-transfer record and logic bench compiled with defaults typed into the model, and
       nothing compared them with the fit that CI made.
     - Stale figures after a change
     - The committed defaults are the tt fit, and ``make model-records`` compiles the trim transfer with the
       fit that its own corner runs wrote. The logic bench, a command bench that signoff runs without a netlist,
       keeps the defaults.
     - ``tests/test_model_defaults.py`` runs ``model_startup`` at tt through signoff and holds every
       default within 0.5% of it.
   * - The mirror's NMOS diode was a one-finger island between the two-finger islands of its mirror units, so
       the two saw different diffusion stress, which extraction does not show. The core's one-unit device of the
       K = 4 pair was likewise a one-finger island between its partner's two-finger islands.
     - Shifts the untrimmed current
     - The mirror's NMOS side is drawn as three islands of four fingers, D B B D, D A C D and D B B D, so the
       diode and each mirror unit have a dummy on one side and a drain-sharing finger on the other. The core's
       pair is drawn D BB AA BB D, where the unit device shares its drain strip with a dummy finger whose gate,
       source and drain are all on ``na``, so every island of the pair has the same two-finger shape.
     - LVS of ``signoff/mb_mirror.toml`` and ``mirror_steer_match`` on the extracted block. LVS of
       ``signoff/mb_core.toml`` and ``core_current_untrimmed`` on the redrawn core.
   * - A fold gain of 2 with the sense copy gone leaves ``pgate`` two thirds of its gate, grows the diode's time
       constant to about 93 ns, and raised the 64-step trial residual at the ff high-R-and-C crossing from
       0.234 to 0.265 step on the schematic.
     - Misses a row at a crossing
     - The fold keeps its gain of 4, and the diode is eight copy fingers at 10 uA.
     - ``trim_step_settling`` at every corner and in ``make crossings``.
   * - The revision called the schematic's one mismatch draw per bit pessimistic, but the kit scales that draw
       by ``mult``, so each bit's total current already has the right sigma, and drawing the array does not
       narrow the output's spread.
     - Cosmetic
     - Text corrected. The drawn array gives each slice its own draw, where the schematic gives each line one
       draw scaled by ``mult``.
     - ``doc/mismatch.md`` and ``doc/crossings.md`` name the netlist of every block from the run's netlists.
   * - The half unit, two L = 16 sources in series, could not be a plain slice under shared gate plates, and four
       rows of 64 unit slices left one slot after 255 units.
     - Blocks the drawn array
     - The array is 32 slices of eight units. The centre slice is split by 16 matched cascodes into half units,
       which feed bits 0 to 2 (2, 4 and 8 of them), the half-unit cell (one) and a dump (one), so the half unit
       is exactly half a unit and needs no slot of its own.
     - LVS of ``signoff/mb_trim.toml``, ``trim_major_step_sigma`` and ``trim_transfer_linearity``.
   * - The start-up capacitor lifts ``st`` to about 0.8 of a fast supply edge at once. The model's start-up
       charged ``st`` from 0 V after a stack delay, and its fit stopped because the start node fired before its
       own charge could take it there, so ``model_startup`` gave no figure.
     - Blocks a binding row
     - The model moves ``st`` by C_KICK / (C_KICK + C_START) of every supply step and pulls it toward the supply
       through the stack's lag, TAU_STACK. The lag and the injector threshold come from a 1 ms ramp with the
       core dead, the kick's share from the 20 ns ramp, and C_KICK from a copy of the capacitor.
     - ``model_startup`` and ``model_startup_current`` with the new start-up, and the fit's tests in
       ``tests/test_model_fit.py``.
   * - The plan's areas were estimates: 450 um2 of stack for 28 segments (its floorplan gives about 583 um2 before
       the 49 um2 capacitor), and 2,900 um2 for the comparator.
     - Cosmetic
     - The datasheet's area table takes every analog block's area from its own signoff configuration and the
       logic's from the flow.
     - ``mb_startup.area_um2`` (660 um2 with 31 segments and the capacitor) and ``mb_comparator.area_um2``
       (3774 um2), from ``signoff/mb_startup.toml`` and ``signoff/mb_comparator.toml``.
   * - Join switch sized like the mirror's cascode-gate switches (W 1, L 0.5). At ss_cold its PMOS half is
       nearly off and ``plna`` is still 107 mV above ``pgate`` when the join opens. After ``done`` the high-range
       output needed 10.6 us to come within 2% (ready about 37.6 us after the crossing) in the review's run.
     - Blocks the ready budget of the high range
     - A pair of W 20 (four fingers of 5), nfet_01v8_lvt L 0.5 and pfet_01v8_lvt L 2, whose on-resistance with the
       46 pF of the joined node stays under 100 ns at ss_cold (0.59 mS for the nfet there). The short lengths of the
       plan leaked 1.95 uA into ``pgate`` at ff_hot in the low range (design note "Join switch leaking into pgate
       in the low range").
     - ``ready_lna_fast_ramp`` and ``ready_lna_slow_ramp`` at every corner, and ``mirror_steer_match`` at ff_hot.
   * - The nine-group cascode gate switched alone from ``vdd`` onto ``pbias`` at ``done``. Its 3.6 pF lifts
       ``pbias``, held by a 0.5 uA sink, and every copy cuts off.
     - Eats the ready margin and hides the join's settling
     - The plan's fix, a twin cascode to vss swapped with the output cascode on their gates, still brought 4.5 pC
       from vdd: ``pbias`` rose from 0.56 to 1.70 V and the output was 2.1% of final 0.5 us after ``done`` in the
       whole circuit at tt. Both nine-fold cascodes now keep their gates on a bias node, and two source switches
       under them steer the groups' drain (design note "High-range cascodes swapped on their gates").
     - ``lna_output_early`` (at least half the final output 0.5 us after ``done``) and ``ready_lna_fast_ramp``.
   * - Low range at ff_hot with the nine groups present. 720 um of lvt held at Vgs 0 leak about 30 nA into
       ``lna_drain``, and the off output cascode passes it to ``iout``, +0.31% against the sense current.
     - Breaks low-range rows
     - The twin path to vss is on whenever ``lna_on`` is low, so the leakage goes to vss, and the switch to the
       output cascode is off with its gate at vdd and its source below it.
     - ``mirror_steer_match`` at ff_hot with the groups present. ``iout_mismatch_3sigma_tight`` misses at
       ff_hot on the new draw and is pending, and on the schematic mirror its samples do not move when the
       high-range devices' mismatch is removed (design note "Tight mismatch band at ff_hot").
   * - The two nine-fold cascode gates on ``pbias`` itself, five times the load that the 0.5 uA branch had, slowed
       the sense cascode's bias after each trim step: the 64-step trial residual rose from 0.139 to 0.226 step at
       tt.
     - Near a row's limit
     - The nine-fold cascodes take their gate from ``pbias_lna``, a copy of the ``pbias`` diode and sink (0.5 uA).
     - ``trim_step_settling``, 0.145 step at tt on the schematic mirror.
   * - The model's join was to be fitted from ``wake_fast_lna`` at tt, but there the search ends on code 127 or
       128, where the parked groups already carry their final current, so the output after ``done`` has no step to
       fit.
     - Blocks a fit
     - ``TAU_JOIN`` comes from a deck of the mirror alone that parks the groups, steps the input down by 20% and
       joins them again, with gear integration (the trapezoidal rule rang between 60 and 120 uA there).
     - ``model_startup`` prints ``fit_tau_join_ns``, and ``tests/test_model_fit.py`` checks the fit on
       known waveforms.
