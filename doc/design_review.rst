Design review
=============

Two design reviews of the plan came before any cell was drawn. The first worked ordinary
operation, limits and mode changes, and the budgets, and reported ten faults, each shown with a
failing case. The second, made by reading the plan and the specification, added cases 11 to 13,
a third, on the header and the always-on column, cases 14 to 17, and a fourth, on the sleep
and the block benches, cases 18 onward, of which 18 and 19 are built. A fifth review gave cases
27 and 28. Every case is kept here with its fix and the test or run that covers it. Where the
covering part is not built yet, the row names the build step of the plan that brings it, and
signoff/pending holds the item.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - All NWells on the always-on VDD. At ss the gated PMOS junctions leak from the well into
       VDDV, which settles near 0.7 V behind an off header, and sleep saves only 2.2 times.
     - high
     - Gated wells sit on their row's rail through bijou_tap; only the header and the flop keep
       VDD wells, in an always-on column with a well break of at least NW.b1.
     - Retention and leakage benches at tt and ss (build step 10); LVS of the routed block (step 5
       and 7). Logic cells are tapless today (tests/test_template.py, test_tap_pitch_from_tie_activ
       shows where the ties are).
   * - 2
     - An off header leaks about as much as the idle logic, so VDDV stays near 0.4 V at tt.
     - high
     - bijou_hdrsw_8 gets a weak NMOS from VDDV to VSS on SLEEP.
     - Header bench and retention bench (build steps 7 and 10).
   * - 3
     - Full header compensation does not fit a row: one header for 8 switching cells would need a
       22 um PMOS per cell.
     - high
     - Header count and k from a sweep; each gated cell takes the largest PMOS its columns hold; the
       remaining penalty becomes the specification's figure in doc/header.rst. With bijou_inv_1's
       1.365 um PMOS the case is harder than the plan's 22 um: one hdrsw_8 shared by 8 loads gives
       1.18 um each, weaker than the PMOS alone, so the sizing module refuses it (doc/sizing.rst).
     - Header bench and its penalty row (build step 7).
   * - 4
     - The flow buffers the sleep port with a gated cell, the header becomes diode-connected, and
       VDDV stays near 1 V in sleep.
     - high
     - DONT_BUFFER_PORTS = 1 and set_dont_touch on sleep (save and restore come with the flop).
     - tests/test_netlist.py: test_routed_matcher_takes_sleep_from_its_port on the routed
       netlist, and test_a_buffer_on_sleep_is_found on a netlist made with a buffer on sleep.
   * - 5
     - The sizing test copied Example 2's numbers onto aoai211, whose pull-down then has twice the
       reference fall resistance.
     - high
     - Example 2 is tested on its own network; aoai211 gets its own exact hand calculation.
     - tests/test_sizing.py, test_example_2_pdn_and_pun and test_aoai211_hand_calculation.
   * - 6
     - Pins at site centres against Metal2 tracks at offset 0: every pin lies between two tracks.
     - medium
     - Pins are centred on site centres (0.24 + 0.48 k) and span two Metal1 tracks with room for a
       Via1 pad on each; our own track script writes the Metal2 tracks at the site centres.
     - tests/test_template.py, test_pins_on_site_centres, for every cell with a signal pin;
       platform/bijou/make_tracks.tcl, whose vertical tracks bijou/block/tracks.py finds on the site
       centres of the routed matcher (420 of 420, make block on 2026-12-20) and tests/test_tracks.py
       holds to a floorplan with its tracks at offset 0; the matcher routed with 0 violations and
       passed `signoff run --only routed` on the same day.
   * - 7
     - With the NWell edge at 1.6 um a PMOS holds at most 1.18 um, so bijou_inv_1 cannot reach the
       kit's drive in 3 sites.
     - medium
     - The NWell edge is at 1.35 um, derived in doc/template.rst, and a column holds Wn up to 0.77
       and Wp up to 1.43 um. bijou_inv_1 uses Wn 0.74 and Wp 1.365 um in 3 sites.
     - tests/test_template.py, test_column_holds_kit_inverter_sizes, test_nwell_edge_from_rules and
       test_check_column_refuses_a_device_5nm_too_wide; tests/test_views.py,
       test_inverter_layout_sizes_match_the_table and test_inverter_is_three_sites; the area goal
       of bijou_inv_1 in `signoff run`; the n and p bench (benches/n_p.sp), whose saturation ratio
       of 1.84, the geometric mean of tt and ss, sets the PMOS (doc/sizing.rst); the first drive table of
       reports/area.txt (run of 2026-12-20), where bijou_inv_1's output resistance is 0.78 (rise) and
       0.88 (fall) times sg13g2_inv_1's.
   * - 8
     - A tap pitch one site past the limit does not trip the kit's LU.b, and the plan measured from
       the tap's outline instead of its tie Activ.
     - medium
     - The pitch is derived from the tie Activ (40.48 um, kept at 83 sites); the template refuses a
       pitch past the limit. Our own latch-up script (bijou/block/latchup.py) measures every portion of
       Activ on the routed block.
     - tests/test_template.py, test_tap_pitch_from_tie_activ,
       test_tap_pitch_one_site_beyond_the_limit_is_refused and test_tap_pitch_at_the_limit_is_accepted;
       tests/test_latchup.py, where a cell one site beyond the limit fails and one just inside
       passes, with the tap on either side; `make latchup` on the routed matcher in CI (9.732 um
       on 2026-12-20). The sign-off cannot run the script as a bench, so its rows are on
       signoff/pending with a 'tool:' reason.
   * - 9
     - Yosys removes the header, whose only pin is an input.
     - medium
     - ``(* keep *)`` on the header instances.
     - tests/test_netlist.py: test_synthesised_matcher_has_a_header_for_every_slot on the
       synthesised netlist, and test_a_missing_header_is_found on a netlist made with a header
       missing.
   * - 10
     - The balloon's isolation gate is driven by SAVE_B from a gated inverter, which falls in
       sleep and lets a stored 1 feed the collapsing VDDV.
     - medium
     - The SAVE_B and RESTORE_B inverters and the restore driver sit on the always-on supply.
     - A schematic test that no gate in the balloon path is driven from VDDV; retention bench
       (build steps 9 and 10).
   * - 11
     - A code bit held high through sleep reaches a transmission gate's source/drain in
       bijou_mux2_1 or bijou_xor2_1. The TG's PMOS is in an NWell on VDDV, so the bit forward
       biases its junction into the well and holds VDDV up. Driving the select from VDD does not
       help, because the junction, not the channel, carries the current.
     - high
     - Every input of mux2 and xor2 that a port can reach must be a gate input (an input inverter
       before the transmission gate). The leakage and retention benches run with the code held at
       all ones through sleep.
     - studies/sleep_code_input/run.sh, run on 2026-12-19: the case holds, with VDDV settled at
       0.328 V (tt) and 0.381 V (ss) and 25.5 uA drawn from the port at tt; with the bit on a gate
       only, VDDV falls to 5.1 uV (tt) and 71 uV (ss). bijou_mux2_1: tests/test_mux2.py,
       test_every_input_is_a_gate_input, and the same study rerun on its extracted netlist on
       2026-12-20 with D0, D1 and S held at 1, where VDDV settles at 5.1 uV (tt) and 71 uV (ss).
       bijou_xor2_1: tests/test_xor2.py, test_every_input_reaches_only_gates. Leakage and retention
       benches with code at all ones (build step 10).
   * - 12
     - match has no isolation. On wake-up the slave latches power up in any state, the compare
       sees equal values before RESTORE, and match can pulse high as VDDV rises.
     - high
     - An always-on clamp holds match low from before sleep rises until restore has fallen,
       driven by the controller.
     - The retention bench must check that match stays low throughout (build step 10).
   * - 13
     - The area goals bound area only. A core cell can meet its area goal by shrinking its output
       devices, with an output resistance far above the kit cell's.
     - medium
     - The specification now holds a rise and a fall row of at most 1.10 times the kit cell's
       output resistance beside each area goal. The drive_CELL benches measure them with our
       cell and its kit twin simulated side by side on their extracted netlists, not against the
       kit's published tables, which run slower than ngspice.
     - The ten rows of the five drawn cells in `signoff run` (all met in the run of
       `signoff run signoff/bijou.toml --only spec` on 2026-12-20, ratios 0.79 to 1.00);
       tests/test_drive_bench.py; reports/area.txt prints the simulated and the Liberty ratios
       side by side. The rows of mux2_1 and xor2_1 come with their cells.
   * - 14
     - A header of 11.2 um has 263 ohm at ss, past the 250 ohm row.
     - high
     - bijou_hdrsw_8 is at least 14 um of PMOS.
     - hdrsw_8_on_ohm at both corners: 144 ohm (tt) and 212 ohm (ss) for 8 fingers of 1.75 um
       (doc/header.rst).
   * - 15
     - Compensating aoai211 for an 11.2 um header takes its penalty to 10.4% at tt, because the
       cell on VDD gets faster too.
     - high
     - A 14 um header, small k, and a sweep of the penalty over k in doc/header.rst.
     - aoai211_1_header_penalty_pct at both corners and the sweep over k in doc/header.rst.
   * - 16
     - The compensated aoai211 pull-up, split equally, needs twelve gate columns.
     - medium
     - The sizing may split a series path unequally at the same path resistance.
     - The path table of doc/sizing.rst, behind one header, and the cell's column count:
       bijou/sizing.py splits B at two fingers and C and D at three, 11 columns
       (tests/test_sizing.py and tests/test_aoai211.py). The columns fit 14 sites, not the 12 of
       the cell sized without the header, because every PMOS gap then needs a contact
       (doc/sizing.rst).
   * - 17
     - A header well lowered to the cell sides meets bijou_inv_1's NMOS (NW.d) and bijou_tap's
       substrate tie (NW.f) when abutted.
     - medium
     - The header's well edge stays at 1.35 um near its sides. It drops from 0.31 um inside each
       side, not 0.205 um, because two headers side by side would otherwise leave a 0.41 um notch
       that breaks NW.b.
     - abutment in `signoff run`, every pair of row cells with bijou_hdrsw_8 among them
       (doc/header.rst).
   * - 18
     - Ten bijou_hdrsw_8, one a row for k = 1, leak more in sleep than the ungated matcher at ss.
     - high
     - The header count and drive are set by the sleep current through a locked row of at least
       10, and the block's penalty becomes a stated figure. The matcher has one bijou_hdrsw_4.
     - The leakage bench on the extracted matcher in `signoff run` (matcher_sleep_leakage_ratio),
       and studies/header_count on 2026-12-20: ten bijou_hdrsw_8 gave 1.62 (tt) and 0.83 (ss),
       one bijou_hdrsw_4 32.4 and 16.7 (doc/header.rst).
   * - 19
     - One bijou_hdrsw_8 cannot meet 10 times at ss once the flops are in.
     - high
     - bijou_hdrsw_4 comes with the sleep step; the always-on share of the sleep current is held to
       a tenth of the ungated block.
     - bijou_hdrsw_4 and its bench header_4; the leakage bench prints the header's share (3.5% at
       tt and 6.1% at ss in the make block run of 2026-12-20, reports/block.txt). The balloons and the isolation cell join the share with
       build steps 10 and 11.
   * - 27
     - The repair asked every view command to leave its folder as it was on failure, but the gds
       step removes a failed cell's old GDS on purpose, so that no later step judges a stale
       layout. bijou.lef stopped at the first cell it could not abstract and left the old LEF of
       that cell and of every cell after it.
     - medium
     - bijou.lef gets the gds step's rule. Every cell that can be abstracted is written, a failed
       cell's old LEF is removed, and the command names each failed cell and exits non-zero.
     - tests/test_lef.py, test_a_cell_that_cannot_be_abstracted_loses_its_old_lef_and_the_next_is_written
       and test_each_cell_that_cannot_be_abstracted_has_its_line_after_the_count.
   * - 28
     - Reading the kit when first used lets argparse run first, so the five commands with a
       required argument (benches.rails, benches.drive, block.latchup, block.supply and
       block.netlist) print their usage instead of the kit's one-line error, and the kit test's
       17 cases would fail.
     - medium
     - The test gives those five a valid argument, so that each still reaches the kit.
     - tests/test_kit.py, test_a_command_without_the_kit_stops_with_one_line.

Found in the work
-----------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With every PMOS at 1.365 um in place of 1.40, the drain contact column of bijou_inv_1,
       nand2_1, buf_2 and tiehi, centred in its diffusion, ended 165 nm below the VDD rail, under
       M1.b's 180 nm.
     - high
     - A column of a net other than the rails is cut back from a rail where its Metal1 would come
       within M1.b (Drawing.inner_column).
     - drc and abutment in `signoff run` on 2026-12-20, after the fix; before it, the same checks
       failed M1.b at y = 3.127 um in those four cells.
   * - With ``set_dont_touch`` on the header instances as well as on sleep, global_connect skipped
       them (ODB-0383), and their VDD, VDDV and VSS pins were left on no net.
     - high
     - dont_touch on the sleep net only; the Liberty's dont_touch keeps the headers as they are.
     - ``signoff run --only routed`` on the make block run of 2026-12-20: LVS matched 572 devices.
   * - A Metal2 VDD stripe over the column's spines, as the plan draws it, failed detailed
       placement: DPL-0010 counts a cell with Metal2 under a Metal2 supply stripe as blocked, even
       on the cell's own net.
     - medium
     - No Metal2 stripe; a pdngen grid over the column instances puts a via stack from the Metal4
       VDD strap down to each spine (doc/block.rst, The always-on column).
     - make block, whose detailed placement check stops the flow; signoff/pending lists the
       stripe as plan:block:vdd_metal2_stripe.
   * - With the rows cut at the column for tapcell, pdngen saw the column's rail pieces as
       unconnected and added narrow Metal4 straps of VDDV and VSS inside the column; with three
       nets in the domain it also spaced the VDDV and VSS straps a third of a pitch apart.
     - low
     - The rows are made whole again after tapcell, and the straps take an explicit spacing of
       half a pitch.
     - make block on 2026-12-20; the straps in the routed DEF stand at 13.0 um (VSS) and 23.08 um
       (VDDV).
   * - With the flow's port buffers off, the matcher lost every bijou_buf_2, and the input buffers
       written into the RTL were then taken out by timing-driven global placement, which first
       removes every buffer. ``routed`` failed uses/bijou_buf_2.
     - medium
     - Input buffers in matcher.v and GPL_TIMING_DRIVEN = 0 for the matcher, which has over 5 ns
       of slack.
     - ``signoff run --only routed`` on 2026-12-20, uses/bijou_buf_2 passes.
   * - The characteriser's step rule (gear integration, the default trtol, a cap of one eightieth
       of an edge) gave bijou_mux2_1's S to Y transition 8.5% slower than a converged run at the
       slowest slew and lightest load, and bijou_inv_4's rise energy into its heaviest load 1.85% of
       the table's largest entry off. It also took most of CI's CPU time.
     - medium
     - Trapezoidal integration, trtol 0.01 and a cap of a quarter edge in the arc decks.
     - studies/time_step (``converge.py`` against converged runs, ``compare.py`` over the whole
       library) on 2026-12-20; the ``arcs`` check of ``signoff run``.
   * - A unit test compared the characteriser's calls in the order in which its threads started,
       and failed when a loaded machine started them in another order. It also took the header's
       netlist from build/extracted without asking for it, so it failed when run alone.
     - medium
     - The calls are compared as sets, and the test takes the ``extracted`` fixture.
     - tests/test_kit_reference.py, run three times with the rest of the test step while
       ``make liberty`` kept every core busy.
   * - Bad input passed silently or ended in a traceback: a Liberty in picoseconds read as
       nanoseconds, a GDS that references a cell it does not define, a text file as a platform
       GDS, a platform folder of other files deleted, an open or misspelt SLEEP pin, a column
       without its width, ``--jobs 0``, and commands run without the kit or with an output folder
       under a file.
     - medium
     - Each stops with one line and a non-zero exit.
     - tests/test_area.py, test_kit_compare.py, test_latchup.py, test_platform.py,
       test_netlist.py, test_column.py, test_kit.py, test_outputs.py, test_gds.py and
       test_verilog.py, each with its bad input.
   * - The leakage bench's ratio does not see a missing pull-down. A copy of the extracted matcher
       without it gave a higher ratio (33.1 against 32.4 at tt), with VDDV settled at 21 mV (tt)
       and 28 mV (ss) in place of under 0.1 mV.
     - medium
     - A row of the project's own, matcher_sleep_vddv_v, holds VDDV asleep to 5 mV.
     - tests/test_leakage_bench.py, test_without_pull_downs_a_row_fails_that_the_block_as_drawn_passes,
       at both corners.
   * - ``signoff run``'s logic check of the matcher with its own random vectors took 11.5 minutes
       of wall time and never gave match two levels, since random codes rarely equal the
       reference.
     - medium
     - The matcher's [[cell]] gives 21 vectors that flip every code bit both ways against a held
       reference and pass the code through the select mux.
     - The logic check of the matcher in `signoff run` on 2026-12-20.
   * - OpenSTA 3.1.0 reports zeros for every corner after the first when report_power runs twice in
       one process.
     - low
     - bijou/block/report.py runs one OpenSTA a corner for the active power.
     - tests/test_block.py, test_switching_power_is_half_c_v_squared_at_the_toggle_rate, a hand
       calculation of one inverter at one corner.
   * - The routed block's CDL writer kept an output port's name for a net that an assign joins to an
       input port, leaving the input port on nothing, and the block reader took a second
       subcircuit's devices into the block when the first had no .ends.
     - low
     - The writer refuses an assign between two ports, and the reader stops on a subcircuit that
       begins inside the block's.
     - tests/test_cdl.py, test_a_port_joined_to_a_port_is_refused; tests/test_leakage_bench.py and
       tests/test_block_penalty.py with tests/cases/block_without_ends.spice.
   * - bijou_xor2_1 drawn with two transmission gates could not be routed in Metal1 within 9
       sites: B_bar had to cross the select pair and the buffered B's Metal1, and the only lanes
       past carried A and A_bar.
     - medium
     - While A is high a clocked inverter of B_bar drives the inner node in place of the second
       transmission gate. Its stack node needs no contact, which frees a lane. Both levels stay
       driven and every input still reaches gates only.
     - tests/test_xor2.py (inputs on gates only, full swing at 0.3 pF at both corners); lvs and
       logic of bijou_xor2_1 in `signoff run`; studies/xor, whose row for the drawn cell is 6%
       (tt) and 14% (ss) slower at FO4 than the two-gate schematic.
   * - With the compare written as behaviour the matcher no longer used bijou_aoai211_1 or the
       tie cells, and spare cells added for them were removed by the flow's eliminate_dead_logic
       at the floorplan, so ``routed`` failed uses/ for those cells.
     - medium
     - The spares and their tie cells are dont_touch before the floorplan and released after it
       (blocks/matcher/dont_touch.tcl and release_spares.tcl), because global_connect skips a
       dont_touch instance.
     - ``signoff run`` of the block, routed uses/ of every row cell but bijou_hdrsw_8.
   * - Advances in CMOS Circuits finds the four-stage tree of 2-input gates the fastest 8-input AND.
       With the library's cells and 13.5 fF of load, the two-stage shape of two 4-input NANDs and a
       NOR is as fast at tt and 12% faster at ss.
     - low
     - The library has no 4-input NAND, so the matcher keeps the four-stage tree, which synthesis
       maps from the behaviour.
     - studies/and8 on 2026-12-20.

   * - bijou_aoai211_1's A to Y rise_transition was taken 1.1 ns after A rose, while the MPB
       node held charge.
     - medium
     - Each table edge starts from its own operating point.
     - tests/test_settled_edge.py, both corners, 15% short on the former Liberty.
   * - The block penalty read as the header's cost for the block as its SDC drives it, but its
       bench drives code on ideal 0.33 ns ramps.
     - low
     - The documents say so, and that sharper edges raise it.
     - doc/block.rst, doc/header.rst.
   * - bijou_tiehi's and bijou_tielo's output pin and drain strap were one 0.45 um wide bar over the
       drain column (1.28 and 1.025 um) at the pin margin, so two mirrored ties stood 0.19 um apart,
       under M1.e's 0.22 um.
     - medium
     - The pin bar meets the drain strap only over its two tracks, 0.63 um, within M1.e's run.
     - tests/test_gds.py, every cell's wide Metal1 within M1.e's run.
