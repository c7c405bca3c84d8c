Design review
=============

The plan was reviewed before design work began, and a second set of cases was raised later by reading the plan and the specification. Later reviews of the stage, temperature and output plan and of the CI sample, the path reference and the noise playback were added in the same form. Findings are numbered as in the Design review of the architecture. Each finding below has its failing case, its severity, the fix (or the reason for none), and the test, run or pending row that covers it. A part that is not built yet is covered by its row in ``signoff/pending`` until it lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The reversed-profile fault judged on a repeated line under the 10 % line bound. Each segment sits in one region, so reversing the profile only reorders the stages and the total barely moves.
     - high
     - Judge the fault on one unrepeated, wire-dominated stage (a strong driver on 1 mm of M4) under the 5 % stage bound, after a test shows that ngspice separates the two directions by more than 10 %.
     - The stage cases ``reversal_rising`` and ``reversal_falling``, the spec row ``reversal_separation`` (ngspice's own separation, at least 10 %), the test ``profile_reversal_separates_in_ngspice``, and the ``profile_reversed`` fault failing ``spec:stages``
   * - 2
     - Verify benches run at every signoff corner. At ``ss_100c`` a 25 to 150 C profile needs SS tables that do not exist, and at ``tt_50c`` a ``dtemp`` written against 25 C puts every device 25 C too hot.
     - high
     - Profile-driven rows run at ``tt_25c`` only, with that reason. Each device's ``dtemp`` is its temperature minus ``SIGNOFF_TEMP``. SS and FF get fixed-temperature cases.
     - The ``stages`` spec row at ``tt_25c``, ``ss_100c`` and ``ff_0c`` in a clean ``signoff run``, where ``zephrc verify stages`` runs the cases of profile ``corner`` away from the typical process and every case at ``tt_25c``, each ``dtemp`` written against ``SIGNOFF_TEMP`` (``spice::stage::tests::sample_wire_sums_and_temperatures``)
   * - 3
     - A 10 mV grid with an AC solve at every point costs hours for the full library, and three-axis tables at that grid reach gigabytes.
     - high
     - The current table stays on 10 mV. The capacitance tables use 175 mV, at which ``zephrc verify arcs`` on commit 4879855 found a worst share of the bound of 0.56 over the 48 single-node arcs of the CI sample at ``tt_25c``, against 0.59 with 100 mV (the user guide gives the runs). CI builds a fixed sample.
     - ``.ci/run``; the cost and grid measurements in the user guide; ``unbuilt:full_library``
   * - 4
     - The immunity bisection called a bracket that never flips an error, although a full-VDD glitch on an INVx3_R receiver at 92 fF and 40 ps reaches only 0.635 V. The bracket top was also fixed at 0.7 V.
     - high
     - Bracket each point from zero to the corner's VDD, store "immune up to VDD" as a documented value that playback confirms, and fail only a flip at zero height.
     - ``characterise::immunity::tests::the_ends_round_brackets_flags_and_fails``; the ``noise`` spec row, whose playback confirms every point stored as immune with a full-VDD glitch at ``tt_25c``, ``ss_100c`` and ``ff_0c`` (``verify::noise::tests::immune_points_are_confirmed_or_judged_below_vdd``); and the ``bisection_bracket`` fault failing ``spec:noise``
   * - 5
     - Victim and receiver nodes swing past the rails (0.823 V, 0.962 V and -0.215 V were seen), so clamped tables lose the holder's restoring current, and an unsigned glitch height picks the wrong curve.
     - high
     - Every driver table reaches VDD/2 beyond each rail. Glitches will carry a sign, and an excursion away from the threshold gets its own verdict.
     - ``characterise::tests::grid_reaches_past_the_rails``; ``unbuilt:glitch_report``
   * - 6
     - A single-node model of NAND2xp5_R pin A was 1.45 to 2.03 ps fast because of the stack's internal node.
     - high
     - A stage model may carry one internal node as a second port. Which arcs need it is decided by measurement, starting with NAND2xp5 pin A.
     - ``zephrc verify arcs`` (``reports/arcs_tt_25c.md`` and ``reports/arcs_single_node_tt_25c.md``) and signoff ``arcs`` on all 18 cells
   * - 7
     - Flipping AOI21's sense in an arc description that the characteriser also reads makes it drive the wrong edge, so the build crashes instead of catching the fault.
     - medium
     - The characteriser derives every edge from the logic function. The fault goes into the Liberty writer's derivation of ``timing_sense``.
     - ``catalogue::logic::tests::edges_follow_the_function``, ``catalogue::cells::tests::every_side_state_sensitises_its_arc``, and the ``aoi21_sense`` fault failing signoff ``liberty``
   * - 8
     - Segment boundaries cannot always fall on region boundaries (k_opt is 271 for 10 mm of M4).
     - medium
     - A straddling segment's sections are split exactly at the region boundary.
     - ``wire::profile::tests::segments_of_a_long_line_split_at_region_boundaries`` and ``analysis::line::tests::straddling_segments_split_at_region_boundaries`` (271 segments over 10 mm), ``wire::profile::tests::study_line_of_ten_millimetres_straddles_at_segments_87_and_173`` (the thermal study's 259 segments), and the ``lines`` spec row
   * - 9
     - Currents stated in uA while fF, V and ps give mA, so tables would be off by 1000.
     - low
     - Currents are stored in mA.
     - ``characterise::tests::invx3_current_entry_against_ngspice_amperes`` and ``characterise::tests::current_table_matches_ohms_law``

Second review
-------------

These cases were found by reading the plan. Cases 10 and 11 were checked with one-off ngspice decks on the kit's AOI21xp5_ASAP7_75t_R netlist and on a 50-section M4 ladder. Those decks are not kept in the repository, and their figures stand only as the reason for each rule.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Noise models without a side state. XOR2xp5 pin A quiet low drives Y up with B=0 and down with B=1, so one table cannot tell the next stage which quiet level it sees. For AOI21xp5_R pin B (40 ps glitch, 2 fF) an ngspice bisection gave flip heights of 0.612 V at A1 A2 = 00, 0.613 V at 01 and 0.618 V at 10. The spread is small and 00 is the least immune, but the state still matters.
     - medium
     - Noise models are stored per pin, side state and output quiet level. A case that names no state uses the least immune one, and playback covers every state.
     - ``model::noise::tests::least_immune_state_answers_in_both_orders``, and the ``noise`` spec row, which plays back AOI21xp5_R pin B in each of its three states in CI and every state of every pin at ``tt_25c`` in the full run. The propagation tables stand as ``unbuilt:propagation`` and their playback as ``unbuilt:noise_playback``.
   * - 11
     - A propagated glitch loaded by a lumped capacitor. A 0.7 V, 600 ps triangle through 1.7 kOhm into 1 mm of M4 peaks at 0.563 V at the near end and 0.159 V at the far end in ngspice, while the same wire lumped at the near end peaks at 0.470 V. Both ends miss by far more than 3 % of VDD.
     - high
     - Each propagated glitch is solved through the next driver model, its distributed wire and its receivers. The tables remain an exported model, and near-end and far-end heights are gated on one two-stage case.
     - ``unbuilt:glitch_report``
   * - 12
     - SDF, slew and SPEF values that read cleanly but are wrong. A SPEF written in kOhm under ``*R_UNIT 1 OHM`` or an SDF with rise and fall swapped passes a capacitance check and a clean read.
     - high
     - On one stage with clearly unequal edges, annotated delays and slews and the SPEF-based wire delay are read back from OpenSTA and held to the solver's figures and a hand-calculated Elmore delay.
     - The ``sta`` spec row (``zephrc verify sta``) on every stage case at ``tt_25c``, ``ss_100c`` and ``ff_0c``, and the ``spef_scale`` fault failing ``spec:spef``
   * - 13
     - The kit median held to the 25 % bar of plain netlists, although the kit's ``.sp`` netlists that zephrc characterises carry Calibre parasitics, for which the bar is 10 %.
     - high
     - ``signoff/zephrc.toml`` tightens ``reference_plain_pct`` to 10.
     - signoff ``reference`` in CI (2.26 % at ``tt_25c``)

Review of the stage, temperature and output plan
------------------------------------------------

These cases were found by reading the stage, temperature and output sections of the plan before their issues were filed. Two probes found no fault. Device currents at 87.5 C interpolated from 75 and 100 C held within 0.03 %, and ngspice separates the two profile directions of the reversal case by 12.9 to 13.7 %, above the 10 % that the fault needs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The STA readback held the wire delay of OpenSTA's ``dmp_ceff_elmore`` calculator to a hand Elmore delay within 10 %. That calculator passes the driver waveform through a single pole. On M4 into an INVx3_R pin it gives 73.8 ps against 84.1 ps Elmore at 200 um (-12 %) and 1453 ps against 1959 ps at 1 mm (-26 %), so a correct build would fail.
     - high
     - ``sta::find_elmore`` is held within 1 % of a hand Elmore delay that counts the pin capacitance (1959.39 ps against 1959.42 ps by hand at 1 mm). ``dmp_ceff_elmore`` is reported without a gate.
     - The ``sta`` spec row, run by ``zephrc verify sta``, which holds ``sta::find_elmore`` on every receiver of every stage case at ``tt_25c``, ``ss_100c`` and ``ff_0c`` to the hand calculation of ``verify::sta::hand_elmore`` (``verify::sta::tests::elmore_by_hand``, ``verify::sta::tests::elmore_matches_the_solver_ladder``, and ``verify::sta::tests::opensta_reads_back_what_was_written`` with a SPEF resistance unit off by 1000). ``dmp_ceff_elmore`` stands beside ngspice, ungated, in the report of ``zephrc verify stages`` and in ``reports/opensta_peer.md``
   * - 15
     - The signoff netlist (``$SIGNOFF_NETLIST``) has no ``dtemp`` parameter, so a reference deck that sets ``dtemp=125`` on a 150 C driver stops with "0 formal but 1 actual params". If zephrc's own copies in ``build/kit/`` are included first, ngspice ignores signoff's copy and the reference runs zephrc's rewrite.
     - high
     - The bench writes its own copy of each cell from the text of ``$SIGNOFF_NETLIST`` with ``dtemp`` added, and never includes ``build/kit/``. At ``.temp 25``, ``dtemp=125`` gives exactly the current of ``.temp 150`` (87.55 uA).
     - ``zephrc verify stages`` through signoff, whose decks include only ``$SIGNOFF_HEADER`` and the bench's own copy (``spice::stage::tests::fixture_cells_get_dtemp``, ``spice::stage::tests::missing_and_broken_cells_fail``), and the reversal pair
   * - 16
     - Unless ``corners`` narrows a spec row, signoff runs it at every corner of the limits file, even where no library was written. A fixed-temperature stage row at ``ss_100c`` needs SS models that the CI sample did not hold, so a clean CI fails.
     - high
     - Every verify row names its corners. Profile rows run at ``tt_25c``, and fixed-temperature rows run at ``tt_25c``, ``ss_100c`` and ``ff_0c``. The CI sample holds their cells at those corners.
     - The ``stages`` row names ``tt_25c``, ``ss_100c`` and ``ff_0c``, and ``reversal_separation`` names ``tt_25c``, each with its reason, and both pass in a clean ``signoff run`` in CI
   * - 17
     - ``setRC.tcl`` gives M1 1e-10 fF/um, a value that its own comment describes as patched up from a negative number. The file still parses, so an M1 wire would silently carry no capacitance.
     - low
     - A layer below 0.01 fF/um is refused, and the message quotes the file's comment.
     - ``kit::rc::tests::placeholder_m1_is_refused_with_its_comment`` and ``kit::rc::tests::platform_file_reads``

Review of the CI sample, the path reference and the noise playback
------------------------------------------------------------------

These cases were found by reading the CI sample and its budget, the path reference and the next four issues before they were filed. A probe found that NAND2xp5_R pin A draws 0.489 fF with its side input sensitising and 0.391 fF with it blocking, which supports holding off-path fanout gates in a sensitising state.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The 2-core budget had no line for noise work. Fourteen immunity tables of 20 bisection steps take 5 to 10 minutes even with 48 receivers in a deck (4.3 s a step at a 2 ps ceiling). A 20-step playback takes as long again, and the ``bisection_bracket`` fault has to characterise again before it can be caught.
     - high
     - Noise characterisation, playback and the bracket fault each get a budget line. The CI noise sample is cut to INVx3_R pin A and AOI21xp5_R pin B at ``tt_25c`` and INVx3_R pin A at ``ss_100c`` and ``ff_0c``. Playback uses a short window search. Each issue holds its part to its line.
     - ``make check`` prints the wall time of each phase, and the user guide's Cost section quotes the noise characterisation, the playback and the ``bisection_bracket`` fault against their lines. The propagation tables, still to be built, stand as ``unbuilt:propagation``.
   * - 19
     - A playback reference made by a fresh bisection with the same step count calls the characteriser's own routine. With the bracket fault planted, INVx3_R at 9 fF and 40 ps (true flip height 0.598 V) converges to 0.69999 V in both the model and the reference, so ``spec:noise`` passes and the fault is missed.
     - high
     - The playback search shares no code with the characteriser. It runs at the model's height plus and minus one and two bounds, then takes a few steps inside that window. The fault's build characterises at least one table again. The rule that a reference shares only the case parser now extends to the characteriser's search routines.
     - The ``bisection_bracket`` fault, whose build characterises INVx3_R pin A at ``tt_25c`` again with the patched bisection, failing ``spec:noise``, and ``zephrc verify noise``, whose window search calls nothing in ``characterise``
   * - 20
     - The sample held stage drivers at ``tt_25c`` only, while TT profile cases put devices at 62 C or 150 C. The model's temperature range check then stops ``verify stages``, and the BUFx4f of the reversal case sits at 150 C.
     - high
     - The cells of a TT profile case are in the sample at every TT corner that its devices span. The reversal case is driven by three INVx3 in parallel.
     - The ``stages`` row in a clean ``signoff run`` in CI, with profile cases from 25 to 150 C interpolated between the TT corners (``reports/stages.md``)
   * - 21
     - A fixed-temperature path row at ``ss_100c`` and ``ff_0c`` needs every cell of the mapped netlist at those corners, and characterising XOR2xp5 and MAJIxp5 there costs about 20 minutes on 2 cores.
     - medium
     - CI path cases use single-node cells only (INVx3, NAND2xp5, AOI21xp5). Paths through XOR2xp5 and MAJIxp5 are reported from the full run.
     - ``unbuilt:timed_paths``
   * - 22
     - A sample whose L and SL libraries hold only INVx3 and BUFx4f cannot be mapped. ABC stops with "Library with only 2 cell classes cannot be used", which breaks the requirement that Yosys maps a small design with any library written.
     - low
     - Every library written in CI holds at least three cell functions, and Yosys maps with each of them.
     - Every library that the ci variant writes holds INVx3, NAND2xp5 and AOI21xp5 (``catalogue::variant::tests::every_ci_library_holds_three_functions``). The Yosys mapping itself stands as ``unbuilt:yosys``.

Review of the bus sizing, the single-temperature study and characterisation across machines
-------------------------------------------------------------------------------------------

These cases were found by reading the changed Runs, sizing and thermal sections of the plan with the project's job lists, run folders and line code. Only the finding that the line sizing carries is entered here so far.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - A line sized from ``tt_25c`` models but timed at ``ss_100c`` reads its repeater at 25 C from a model store that holds only ``ss_100c``, and fails with "INVx3_ASAP7_75t_R at 25 C lies outside the characterised corners (ss_100c)". Its Delay_opt from ``tt_25c`` beside ``ss_100c`` delays puts the delay ratio about 1.4 times too high, and the lines row ran at ``tt_25c`` only, so the corner timing got no ngspice check.
     - medium
     - Every line is sized once, from the typical models at 25 C and the wire at 25 C, or placed by the case's ``repeaters`` and ``copies``. A line keeps a typical store for its sizing, and the missing-model message and the CI sample rule name the repeater at ``tt_25c``. The report labels h_opt, k_opt and Delay_opt as ``tt_25c`` figures and gives the delay over Delay_opt at ``tt_25c`` only. The 1 mm INVx3_R line ``corner_r`` of profile ``corner`` joins the lines row, which runs its corner cases at ``tt_25c``, ``ss_100c`` and ``ff_0c``.
     - ``analysis::line::tests::one_bus_at_every_corner``, ``a_case_places_its_own_bus`` and ``the_sizing_model_is_named_at_tt_25c``, ``verify::lines::project::ci_sample_and_bench_hold_the_line_cells``, and the ``lines`` row at its three corners in a clean ``signoff run``
