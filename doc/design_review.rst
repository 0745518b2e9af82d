Lyntap design review
====================

1. Findings
-----------

The plan of the tap was reviewed before design work by working concrete cases through it at the worst corner. The table below lists each finding with its failing case, its severity, the fix taken and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Clock current breaks the quiescent row
     - Typical, clk at 50 MHz, eight free-running flip-flops at about 1 uA each give 17 to 18 uA against 16 uA
     - High
     - Registers behind the kit clock gate sg13g2_lgcp_1, enabled only while an input differs from the registered state; bias start-up timed on vbp
     - quiescent bench (idd_ua and ctrl_ua with clk at 50 MHz); wakeup bench (bias_start_us)
   * - .op, .dc and .ac benches see the reset state
     - No operating point can clock the flip-flops out of reset, so a bench with the control sees a powered-down buffer
     - Medium
     - Benches with the control are transients that release rst_n and clock the state in; .op, .dc and .ac benches hold the analog blocks with static control levels
     - route, settle, wakeup and quiescent benches (transients); stability, boost and operating benches print the tail current
   * - Tail boost runs away when a pair drain loses its V_SD
     - Open-loop sweep or a node below the range moves a side's current into its sense fingers and the boost climbs without bound
     - High
     - Limiter of three tail units in series with the boost caps it at 3 I_B; the boost bench holds out1; the boost gate lines are pulled to vdd in power-down
     - boost bench (boost_k, boost_doubles, and the own row boost_ceiling, which holds tail_ratio to at most 4 and fails under the planted fault limiter_on_vss). The bad_input bench's tail_ua with the selected node at 0 V does not test the limiter, because the loop stays closed there and no boost flows (finding 18)
   * - Phase margin below 55 degrees at fast_hot with 50 pF
     - g_m down by a quarter at 125 C, C_c and R_iso at bcs, a large driver on out1 and a standing boost leave about 51 degrees
     - High
     - Short driver (10/0.4 um in two 5 um fingers, well under 0.5 pF), C_c of 6.5 pF, standing boost held near zero by the dead zone of the PMOS rectifier
     - stability bench at every corner with 5, 20 and 50 pF (61.9 degrees worst, fast_hot and 50 pF, schematic, CI run of signoff run)
   * - Planted shorted nulling resistor is not caught
     - Without R_z the right-half-plane zero sits twenty times above crossover and costs only 2 to 4 degrees
     - Medium
     - The planted slip is one of the two C_c units left out
     - fault one_cc_unit against spec:phase_margin (49.7 degrees at fast_hot and 50 pF, schematic, signoff sim of the stability bench on a patched copy)
   * - CI run misses its time
     - Mismatch samples of whole-circuit transients would take about 8 CPU hours
     - Medium
     - dc_error and offset run on the analog blocks with static enables as .dc and .op; transients stop the clock once the state is set, except the quiescent average
     - CPU time of each bench in the run-time record of the first circuit
   * - First-stage gain and mismatch budget
     - A weak-inversion load leaves M4 without V_DS at slow_hot, and the pair difference carries the square root of two
     - Medium
     - V_GS3 and out1 inside the window at every corner, load of 36 um2 in moderate inversion, budget with the square root of two; the 40 dB target of the first stage is not reached (37 dB typical, 33 dB fast_hot) and the second stage supplies the loop gain
     - dc_error bench at slow_cold, -40 and 125 C; operating bench (V_SD of the pair, V_GS3, out1)
   * - Rising step is not set by the boost alone
     - Both slew limits and the onset of the boost set the step, so a model with the boosted slew alone settles 12 to 25 % early
     - Medium
     - The model carries both slew limits, the boost's onset and release as lags of its gate lines, and the output stage's share, fitted to a transient block run
     - model bench (model_agreement at typical; settling at 5, 20 and 50 pF compared at every corner in the datasheet)
   * - k depends on which currents are read
     - Reading the main devices alone prints 0.94 where the sides give 0.75
     - Low
     - k is the boost current over the difference of each side's main and sense currents together
     - boost bench (k)
   * - Switch leakage budget rested on an estimate
     - A 0.3/1 um lv NMOS leaks 0.90 nA at fast_hot, and a node at 0 V leaks about 15 times more
     - Low
     - Mux NMOS of 0.15/4 um (0.55 nA off at fast_hot), replaced after finding 22 by a thick-oxide NMOS beside a stack of four 0.15/10 um lv NMOS and a 0.3/1 um PMOS
     - leakage bench at fast_hot with the deselected nodes at both ends of the range; bad_input bench (leak_bad_na with a deselected node at 0 V and at vdd)

2. Findings of the first circuit
--------------------------------

The following faults of the plan were found while the first circuit was built. They are recorded in the design failures note.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Case
     - Effect
     - Fix or reason for none
   * - NMOS rectifier of the difference generator at fast_hot
     - Standing boost of 284 nA (28 % of I_B), which raises GBW
     - Side currents compared in the PMOS domain with a dead zone of about 1.4 times
   * - Break of a channel change
     - With edge-triggered registers and the code loading only while the enable is low, every channel is open for two clock cycles, not one
     - Accepted: break-before-make holds. The control bench's reference model expects the two open cycles, and the route bench's bursts cover the analog side
   * - Closed mux switch at fast_hot
     - Gate tunnelling of the closed 0.15/4 um NMOS puts about 4 nA into the selected node, which the plan's leakage budget does not count
     - None needed for the locked rows: the leakage row counts deselected nodes, and the DC error row runs at the slow corner

3. Review of the first circuit
------------------------------

The first circuit, with every locked row met on the schematic at the four corners, was reviewed by reading its netlists and benches and by runs outside CI. The table below lists each finding with its case, severity, the fix taken and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The class-A pull-up limits the rising step, and out1 collapses behind it
     - 0.1 to 0.4 V step into 50 pF: the pad overshoots by 103 mV and settles in 6.4 us at typical
     - High
     - The pull-up shares the boost of the rising side: xmob (four 1.5/1 um fingers on the rise line) sources into out through its own limiter xmol of sixteen 4/2 um units
     - own row overshoot (settle bench at 5, 20 and 50 pF, every corner, extracted core); settle_us at each load and the wakeup bench's glitch_mv recorded
   * - The settling loop runs boosted, where the phase-margin row does not look
     - Tail held at 4 I_B with 50 pF at typical leaves 49.7 deg
     - High
     - The output stage's share of the boost raises g_m6 with the tail, so the second pole moves with GBW. A standing sink on the copy diodes was not added, because it would widen the dead zone of the boost and the overshoot row is met without it
     - stability bench: margins with the tail held at 2 I_B and 4 I_B (a current into the tail node) and with the rise line held (the tail and the output share together), at every corner and load, recorded in the run record
   * - The plan's own latch-up and wide-metal checks would copy signoff's
     - A bare NMOS with no substrate tie already fails signoff's drc through the kit's LU.b
     - Medium
     - No rule check of the project's own; the substrate ties of both stages are placed from one list each
     - fault no_substrate_ties of the core's configuration, which fails drc
   * - The phase-margin row is measured at one input level
     - At 0.1 V and 125 C the driver nears triode; at the top of the range the first stage falls to 25 dB at fast_hot
     - Medium
     - The stability bench measures at 0.1 V, 0.3 V and VDD - 0.65 V and gives the worst margin to the row
     - phase_margin row (phase_margin_deg is the worst of the three levels); a0 and a1 at each level printed
   * - The pair's drain headroom at 0.1 V in rests on ss and ff only
     - sf at 125 C and 1.08 V leaves xm1 121.5 mV of V_SD, under 4 U_T
     - Low
     - The crossings include sf and fs at 125 C and 1.08 V for the operating and dc_error benches. They showed xm1 at 121 mV there, and the driver became 10/0.4 um in two fingers, which keeps 148 mV
     - make crossings, on the schematic and on the extracted core, recorded in the run record

4. Checks of the model and the control
--------------------------------------

The model, the control's testbench and its flow were added with the last parts of the tap. The table below gives each new check, what it guards and the planted case that exercises it.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Check
     - What it guards
     - Planted case
   * - model bench, model_agreement
     - The model's settling time against the extracted core's for the same step at typical, the worst of 5, 20 and 50 pF, with every parameter fitted from block runs at the same corner
     - fault model_without_boost, which drops the boost from the model (33.3 % at 50 pF, caught; design failures note, section 22)
   * - ctrl_bench (ctrl_bench row)
     - The control against a reference model on every cycle of 20000-cycle random runs at two seeds, on the RTL and on the gate netlist with the kit's cell models: at most one channel closed, break-before-make, power-down and wake-up order, the reset state
     - fault no_break_cycle, which closes the new channel on the edge that opens the old one
   * - ctrl_bench (ctrl_reset row)
     - No X or Z on any output after reset, on the RTL and on the gate netlist
     - none of its own; an X would also fail the reference model's comparison
   * - ctrl_flow (ctrl_derate, ctrl_setup_*, ctrl_hold_*, ctrl_routed)
     - Setup and hold slack of the placed and routed control at the kit's slow and fast Liberty with a 5 % derate, and a route without violations
     - none
   * - model_fit bench (the model bench's fit alone), model_margin (own row)
     - The phase margin of the fitted model's own loop with 50 pF at the pad, from an .ac of the compiled model alone, at least 55 deg at every corner. A circuit fault that moves it shows that the model's parameters come from the circuit
     - fault one_cc_unit_model, the one_cc_unit patch planted against this row. The fit reads the halved C_c from the circuit (6.52 to 3.26 pF at typical), and the model's margin falls to 52.3 deg at fast_hot
   * - boost bench, boost_ceiling (own row)
     - The tail at most 4 times its rest current at every corner, the rest current and the 3 I_B that the limiter allows
     - fault limiter_on_vss, whose limiter gates sit on vss (tail_ratio 7.4 to 19.7)
   * - bad_input bench, bad_input_leak (own row)
     - A deselected node at 0 V or at vdd draws at most 2 nA at fast_hot
     - fault first_switch, which gives channel 2 a thin-oxide switch NMOS in the mux's layout and schematic (32.6 nA; the first circuit's single 0.15/4 um NMOS on channel 1 gave 7.79 nA before the mux was drawn)

5. Review of the drawn core and the model
-----------------------------------------

The tap with its drawn core, the model, the control's testbench and flow and the datasheet was reviewed by reading its netlists, benches, layout and run folders, and by runs outside CI on the extracted core. The table below lists each finding with its case, severity, the fix taken and the test or run that covers it. Figures named "CI run" come from the CI run of `.ci/run` on a clean clone of commit c4098a3 (Run record, section 10), extracted core unless a schematic is named.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16. The wake-up row is measured at one input level and one load
     - Waking to a node at 0.1 V, the pad first climbs towards V_GS6, because C_c holds no charge in power-down (170 mV at typical with 5 pF). The bench woke only to the top of the range with 20 pF, where the glitch reads 0 mV
     - Medium
     - The wakeup bench wakes to 0.1 V and to VDD - 0.65 V with 5, 20 and 50 pF at every corner and gives the worst of the six cases to the wakeup row, with the glitch of each case printed. No change removed the glitch at no cost. A 1 pF kick capacitor from pd_n to out1 halved it at typical but left 150 mV at slow_cold and cost 2.3 deg of margin, and holding out1 near V_GS6 would make the pad sink microamps in power-down (design failures note, section 19). The documents state the true worst
     - wakeup row over the six cases (CI run: 5.80 us worst, fast_hot, top of the range, 50 pF); glitch worst 256 mV (slow_cold, 0.1 V, 5 pF), printed for each case
   * - 17. The wake-up bench cannot run at slow_cold with a 0.1 V node and 5 pF
     - The run stopped with 'timestep too small' on ibias at the edge that closes the channel
     - Medium
     - The whole-circuit benches carry 1 pF on the ibias pin for the host mirror's drain and its wire. The stop did not recur on the present circuit with or without the capacitor (wake-up 3.39 us, glitch 257 mV without it), so the capacitor stands as a realistic load and not as a cure
     - wakeup row at slow_cold over the six cases (CI run: every case ran, 5.60 us worst)
   * - 18. No row bounds the boost from above
     - With the limiter's gates on vss the tail runs to 18.8 I_B at typical and every row still passes, because bad_input keeps the loop closed and no boost flows there
     - Medium
     - Own row boost_ceiling holds boost.tail_ratio to at most 4 at every corner, with the planted fault limiter_on_vss. The claims that bad_input covers the runaway are withdrawn
     - boost_ceiling (CI run: 3.13 to 3.50), fault limiter_on_vss (7.36 to 19.7, caught at every corner)
   * - 19. The pad sinks 0.4 uA in power-down at fast_hot
     - The off driver xm6 (10/0.4 um, V_GS = 0) carries 404 nA with the pad at 0.67 V
     - Low
     - The powerdown bench prints the pad current at 0.1 V and at VDD - 0.65 V at every corner, and the datasheet states it. A 20/0.13 um foot switch under xm6 cut it to 31 nA in schematic runs at no visible cost, but it changes the drawn output stage and was not taken in this release (design failures note, section 20)
     - stated row powerdown_pad (CI run: 404 nA at fast_hot, 25 nA at slow_hot, 2.4 nA at typical)
   * - 20. The model row compares one load, and the model misses at 50 pF
     - The model ended the slew 0.3 us late at 50 pF (16.9 % at typical, 20.4 % at fast_hot), and the fault that drops the boost moved the 20 pF figure by only 7.2 %
     - Medium
     - The boost lines hold their diodes' overdrive with a sensed-difference lag, fitted with the output share (design failures note, section 21), and the model bench gives the worst of 5, 20 and 50 pF to model_agreement
     - model_agreement (CI run: 5.5 % at typical, worst at 20 pF); fault model_without_boost (33.3 %, caught); every corner and load recorded against the 5 % aim (Run record, section 10)
   * - 21. No circuit fault moves a figure of the model
     - The circuit faults failed transistor rows only
     - Medium
     - Own row model_margin on the fitted model's own phase margin at 50 pF, and the one_cc_unit patch planted a second time against it as one_cc_unit_model. It shows that the fit takes C_c from the circuit, since the model's margin falls with the circuit's
     - model_margin (CI run: 64.3 to 68.4 deg); fault one_cc_unit_model (52.3 deg at fast_hot, 53.7 deg at typical, caught)
   * - 22. A deselected node at either rail is not isolated
     - A node at 0 V drew 7.7 nA through the off NMOS (V_GS = 0), and one at vdd 3.2 nA through the short off PMOS (V_SG = 0), at fast_hot
     - Medium
     - Each channel is a thick-oxide NMOS of 0.5/0.45 um beside four 0.15/10 um lv NMOS in series and a 0.3/1 um lv PMOS, with its inverter. The mechanism at each rail was found with single devices first (design failures note, sections 16 to 18). The on-resistance is at most 1.69 MOhm (slow_cold, top of the range)
     - bad_input_leak at 0 V and at vdd (CI run: 1.03 nA at fast_hot); leakage 0.11 nA; route, settle and dc_error rows kept; fault first_switch (7.79 nA, caught)

6. Review of the release
------------------------

The released tap was reviewed by reading its netlists, benches and run folders, and by runs outside CI with the core extracted and the mux, bias and isolation resistor on their schematics. Findings 23 to 25 concern the tap as a host chip uses it, with the channel changed and the tap powered down while the host runs. The table below lists each finding with its case, severity, the fix taken and the test or run that covers it. Figures named "CI run" come from the CI run of `.ci/run` on a clean clone recorded in the Run record, section 11, in which every analog block was simulated from its extraction.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23. The closed switch draws 41 nA from the node it observes
     - The four lv NMOS 0.15/10 um of the closed stack carry 6 um2 of thin oxide with vdd on the gate, whose tunnelling current returns only through the host's node: 41.2 nA at fast_hot with the node at 0.1 V
     - High
     - The mechanism was found with single devices (design failures note, section 24). A gate drive that follows the buffer output cannot serve both ends, because the stack needs vdd on its gate at slow_cold and already tunnels 2 nA with it at fast_hot. The lv NMOS stack is removed. Each channel is a thick-oxide NMOS 1/0.45 um beside an lv PMOS 1/1 um in an n-well of its own channel, tied to the node while the channel is closed (no body effect at the top of the range) and to vdd while it is open (no forward-biased drain from a node at vdd). No thin-oxide NMOS touches a node
     - Own row selected_current, at most 2 nA at every corner with the node at 0.1 V and at VDD - 0.65 V (CI run: 0.0018 to 0.58 nA, largest at fast_hot with the node at 0.1 V); bad_input_leak, leakage, route, settling, DC error and the switch resistance kept (largest 1.13 MOhm at slow_cold, 0.375 V)
   * - 24. A channel change kicks the bus below ground and the host's nodes
     - The stack's channel charge left onto the open bus in the break: the bus fell to -170 mV and 36 to 82 fC moved into the host's nodes
     - Medium
     - With the stack gone the change moves a few fC. A change bench, each node behind 10 kOhm with 1 pF, prints the charge into the released and the newly selected node, the bus's lowest and highest level in the break and the pad's excursion at every corner. A change from 0.1 V to the top moves the bus's own charge for the step (23 to 46 fC), which no switch can avoid
     - change bench, stated row change_charge with 20 fC as the aim (CI run: 2.5 to 5.0 fC between nodes at one level, bus at 89 mV or more in the break, pad within 1.2 mV)
   * - 25. Entering power-down drives the pad below ground, and the stated glitch is not the worst
     - xmpd pulled out1 to vss at once and C_c coupled the step into out: -123 mV at the pad with 5 pF, and waking again overshot by 167 mV. The bench woke only after power-up
     - Medium
     - A switch in series with C_c opens in power-down, so C_c keeps its charge (design failures note, section 31). The wakeup bench adds the entry into power-down of the running tap and a 3 us power-down followed by waking, at both ends of the range with 5, 20 and 50 pF, and prints every excursion. The first wake after power-up keeps its excursion, because C_c holds no charge then, and the documents give it as the true worst
     - wakeup bench (CI run: entry at most 22.1 mV, waking again at most 28.7 mV, first wake after power-up up to 249 mV at slow_cold, wake-up at most 5.79 us)
   * - 26. bad_input_leak sees only channel 1
     - The first_switch slip planted on channel 2 read 1.03 nA and passed
     - Medium
     - The bad_input bench takes every deselected node in turn to 0 V and to vdd and gives the largest current to the row. The fault first_switch is planted on channel 2, in the mux's layout as well as its schematic, since the tap's benches simulate the mux from its extraction (its switch NMOS drawn as a thin-oxide device)
     - bad_input_leak (CI run: 0.80 nA at fast_hot); fault first_switch (CI run: 32.6 nA, caught)
   * - 27. The pad current in power-down is stated at one level
     - With the pad at vdd the off driver sank 601 nA at fast_hot
     - Low
     - A foot switch of 20/0.13 um under the driver. Own row powerdown_pad holds the pad current in power-down to 50 nA at every corner with the pad at 0.1 V and at VDD - 0.65 V, and the powerdown bench prints the figure with the pad at vdd, which is stated
     - powerdown_pad (CI run: 31.3 nA at fast_hot; 52.2 nA with the pad at vdd, stated)

Two departures came with the drawing of the blocks. The secondary clamp's lower diode is a dpantenna with its well on out, not the kit's dantenna, because the dantenna model stops ngspice transients when out passes 3 n V_T of reverse bias, inside the input range (design failures note, section 27). The whole-circuit transients take a largest step of 5 ns instead of 2 ns, which gives the same figures in a fraction of the time, and the model's fit runs as a bench of its own for the model_margin row and its fault (Run record, section 11).

7. Review of the drawn tap and of the eight-channel plan
---------------------------------------------------------

The tap with every analog block drawn was reviewed as a host chip uses it, with nodes at either rail on the channels it does not observe and power-downs of milliseconds between tests (findings 28 to 31), and the plan of the eight-channel variant was reviewed once more by reading and hand calculation (findings 32 to 36). The table below lists each finding with its case, severity, the fix taken and the test or run that covers it. Figures named "CI run" come from the CI run of `.ci/run` on a clean clone recorded in the Run record, section 12, extracted blocks, for the four-channel tap unless eight channels are named.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28. Open channels at vdd push their leakage into the selected node
     - Three open nodes at vdd pushed 2.96 nA out of a selected node at 0.1 V at fast_hot, through the open PMOS into a bus whose only return is the closed switch; seven would push 5.6 nA
     - Medium
     - Each channel is a T-switch: a node-side switch of the released kind, a bus-side switch (thick-oxide NMOS 3/0.9 um beside an lv PMOS 1/0.5 um) and a thick-oxide tie that holds the middle node at a guard while the channel is open, the guard being out while the tap runs. An open bus-side switch then has only the buffer's offset across it. Sizes from single devices (design failures note, section 34)
     - selected_current with the open nodes at 0 V, in the range and at vdd, for four and eight channels (CI run: 0.155 nA, and 0.195 nA with eight channels, at fast_hot); bad_input_leak (0.777 nA), leakage (0.419 nA), mux_resistance with both switches in series (1420 kOhm at slow_cold)
   * - 29. The bus floats in power-down and kicks the selected node at every wake
     - Every channel opened in power-down, the bus climbed to 1.0 V within 0.5 ms at fast_hot, and the wake moved 58 to 109 fC into the selected node
     - High
     - The control leaves the selected channel closed in power-down, so the bus follows its node, and a change of select in power-down still passes through the break. The wakeup bench prints the charge moved into the selected node at the power-down entry and at the wake
     - stated row wake_charge, 20 fC as the aim (CI run: 11.4 to 17.2 fC; eight channels 17.3 to 32.4 fC, above the aim at typical and fast_hot, since the charge grows with the count of open channels whose middle nodes the guard moves between vss and out); control bench and reset test for both counts
   * - 30. C_c loses its charge in a real power-down
     - At fast_hot the voltage across C_c fell from 74.6 to -10.5 mV in 0.5 ms, and with a node at the top of the range the top plate was pushed below vss as the pad decayed
     - Medium
     - The hold bench prints, for each corner, the time for C_c's voltage to move by 10 mV in power-down, from a short run of its droop. The claim that a second wake moves the pad by under 30 mV is limited to power-downs shorter than that time, and the first wake after power-up stands for every longer one (design failures note, section 39)
     - stated row cc_hold (CI run: 2.9 us at fast_hot, 13.9 us at typical, 20.6 us at slow_hot and 1356 us at slow_cold, the shorter of the two ends of the range)
   * - 31. The extraction gives no n-well junctions, so the charge per change is low
     - Each channel's well swings from vdd to the node at every change, and the extracted well net carried 1.8 fF of wiring where the drawn well has about 7 fF of junction
     - Medium
     - signoff/pending carries a 'tool:' row naming the omission. The change bench adds each mux well's junction on its extracted net as the kit's zero-bias n-well capacitance, sized by the layout script from each well's area and perimeter (benches/wells.inc, generated), because the kit's n-well diode stops ngspice transients near 0.1 V of reverse bias (design failures note, section 41). Design failures, section 26, was corrected
     - stated row change_charge (CI run: 18.9 to 26.5 fC between nodes at one level, above the 20 fC aim at typical and fast_hot, the same for eight channels); change_charge_deadband at slow_cold (9.9 fC)
   * - 32. A bus-side well on the guard forward-biases at every wake and large step
     - With the bus-side well on out, a wake to a node at 0.67 V or a change from 0.1 V to 0.67 V would forward-bias every bus-side drain by up to 0.67 V at 125 C, 1 to 2 pC out of the host node
     - High
     - The bus-side PMOS's well follows the higher of the bus and the middle node through a selector of two lv PMOS, the middle-node branch switched off in power-down (design failures note, section 35), so no p+ region of a bus-side device rises above its well
     - wakeup bench waking to the top of the range at every corner (CI run: wake charge at most 17.2 fC); change bench from 0.1 V to the top at every corner (the bus's own charge, 27 to 122 fC, and 37 to 192 fC with eight channels; the pad within 1.2 mV at the changes between nodes at one level)
   * - 33. In power-down the open channels load the selected node
     - With the bus-side wells at vdd the seven open bus-side drains would push 1.7 to 2.0 nA into a bus at 0.1 V, and floating middle nodes about 10 nA
     - High
     - In power-down the guard goes to vss, so the middle nodes of the open channels sit at vss, and the bus-side wells follow the bus. The bus-side PMOS was narrowed to 1/0.5 um and its NMOS lengthened to 0.9 um for their leakage in that state (design failures note, sections 34 to 36)
     - selected bench in power-down for both counts, printed with 2 nA as the aim (CI run: 0.618 nA, and 1.22 nA with eight channels, at fast_hot; 1.95 nA with the well junctions' leakage added on a copy of the eight-channel deck)
   * - 34. Reset leaves the bus floating
     - Reset opened every channel for as long as it lasted, so the bus drifted as in finding 29, and the first close moved about 110 fC
     - Medium
     - The control holds park high from reset until the first channel closes, and a thick-oxide NMOS in the mux holds the bus at vss meanwhile. The first close after reset moves the bus's own charge to the node's level, which is stated. Reset released with the clock stopped closes no channel until the next edge
     - wakeup bench, whose first wake is the first close after reset (CI run: bus at 0.04 mV or less at the end of reset; stated row reset_charge 50 to 119 fC, and 67 to 168 fC with eight channels)
   * - 35. C_c cannot be held over a long power-down
     - No kit device can isolate C_c's out plate, and the off devices around both plates drain it within the hold time
     - Medium
     - After a power-down longer than the hold time the tap is in its power-up state, so the first wake's excursions are stated as those of a long power-down (249 mV at slow_cold, 5 pF, against the 50 mV aim). One start-up that lifts out1 before the driver takes the pad was designed and simulated on the schematic at slow_cold (247 to 105 mV at 5 pF, 202 to 24 mV at 20 pF), and is not in this release because the core's layout does not carry it (design failures note, section 40)
     - wakeup bench, first wake (CI run: 248 mV at slow_cold with a node at 0.1 V and 5 pF); hold bench
   * - 36. Both channel counts and a long power-down do not fit CI
     - Running every bench again for eight channels would take about 163 CPU-minutes before any new case, and a power-down of 0.5 ms per case 7 to 22 CPU-hours
     - High
     - No bench simulates a long power-down. The eight-channel configuration runs the rows of the specification and the own rows that its mux and control change, and leaves out the overshoot at 5 and 50 pF, the boost ceiling, the model's own margin, the pad current in power-down and the switch resistance, which the four-channel tap and the mux's own configuration hold for blocks that do not change with the count. Its stability bench closes the loop through the mux
     - CI run (20 minutes 5 seconds on 8 cores and 139.1 CPU minutes for both counts, make sim and make test), each bench's time in the Run record, section 12

Lesser points of the same reviews were mended as follows. The drawing helpers moved into one module, layout/draw.py, which every layout script imports. The change bench's bus windows are fixed spans of three clock cycles from each opening edge in place of `when` measures. The clamp in lyntap_iso sits in a ring of substrate ties (433.6 um2). The powerdown bench prints the pad current with the pad at vdd beside the row. The datasheet's limits of use give the largest continuous pad voltage within the kit's rppd rating (vdd + 4.1 V, 5.2 V at the lowest supply), so R_iso was not widened. The margin was checked with the mux in the loop, in the eight-channel configuration's stability bench (64.7 deg at fast_hot, 50 pF). The model fit's fixed standing boost and the switch resistance taken at 0.4 V only were not addressed.
