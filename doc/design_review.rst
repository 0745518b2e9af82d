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
     - boost bench (boost_k, boost_doubles); bad_input bench (tail_ua with the selected node at 0 V)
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
     - Mux NMOS of 0.15/4 um (0.55 nA off at fast_hot)
     - leakage bench at fast_hot with the deselected nodes at both ends of the range; bad_input bench (leak_bad_na with a deselected node at 0 V, a listed miss)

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
     - The model's settling time against the extracted core's for the same step at typical and 20 pF, with every parameter fitted from block runs at the same corner; 5 and 50 pF are compared too
     - fault model_without_boost, which drops the boost from the model. It moves the 20 pF figure by only 7.2 % and is a listed miss (design failures note, section 13)
   * - ctrl_bench (ctrl_bench row)
     - The control against a reference model on every cycle of 20000-cycle random runs at two seeds, on the RTL and on the gate netlist with the kit's cell models: at most one channel closed, break-before-make, power-down and wake-up order, the reset state
     - fault no_break_cycle, which closes the new channel on the edge that opens the old one
   * - ctrl_bench (ctrl_reset row)
     - No X or Z on any output after reset, on the RTL and on the gate netlist
     - none of its own; an X would also fail the reference model's comparison
   * - ctrl_flow (ctrl_derate, ctrl_setup_*, ctrl_hold_*, ctrl_routed)
     - Setup and hold slack of the placed and routed control at the kit's slow and fast Liberty with a 5 % derate, and a route without violations
     - none
