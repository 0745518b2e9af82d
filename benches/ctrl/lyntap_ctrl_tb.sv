// ----------------------------------------------------------------------------
// lyntap_ctrl_tb.sv  self-checking testbench of the control logic
// ----------------------------------------------------------------------------

`timescale 1ns / 100fs

module lyntap_ctrl_tb #(
    parameter int CHANNELS = 4
);

    localparam int  WIDTH        = $clog2(CHANNELS);
    localparam int  PD_ANA       = CHANNELS;
    localparam int  PARK         = CHANNELS + 1;
    localparam real HALF_PERIOD  = 10.0;     // ns, 50 MHz clock
    localparam real GUARD        = 0.0005;   // ns, samples this far from an edge
    localparam int  SEGMENT      = 200;      // changes between new input profiles
    localparam int  REPORT_LIMIT = 5;        // failures printed for each checker

    localparam logic [CHANNELS+1:0] RESET_STATE = {2'b11, {CHANNELS{1'b0}}};

    // ========================================================================
    // Run settings
    // ========================================================================

    integer      seed_asked;
    integer      seed;
    int unsigned cycles_asked;
    int unsigned fast_cycles;

    initial begin
        if (!$value$plusargs("seed=%d", seed_asked))
            $fatal(1, "ctrl_bench: +seed=N is missing");
        seed = seed_asked;
        if (!$value$plusargs("cycles=%d", cycles_asked) || cycles_asked == 0)
            $fatal(1, "ctrl_bench: +cycles=N is missing or zero");
        if (!$value$plusargs("fast_cycles=%d", fast_cycles) || fast_cycles > cycles_asked)
            $fatal(1, "ctrl_bench: +fast_cycles=N is missing or above +cycles");
    end

    // ========================================================================
    // Device and model
    // ========================================================================

    logic             clk    = 1'b0;
    logic             rst_n  = 1'b1;
    logic [WIDTH-1:0] select = '0;
    logic             pd     = 1'b0;

    logic [CHANNELS-1:0] ch;
    logic                pd_ana;
    logic                park;
    logic [CHANNELS-1:0] model_ch;
    logic                model_pd_ana;
    logic                model_park;

    // The gate netlist has no parameter, so the bench script names its module.
`ifdef GATE_NETLIST
    `GATE_NETLIST dut (
`else
    lyntap_ctrl #(.CHANNELS(CHANNELS)) dut (
`endif
        .clk    (clk),
        .rst_n  (rst_n),
        .sel    (select),
        .pd     (pd),
        .ch     (ch),
        .pd_ana (pd_ana),
        .park   (park)
    );

    lyntap_ctrl_model #(.CHANNELS(CHANNELS)) model (
        .clk    (clk),
        .rst_n  (rst_n),
        .select (select),
        .pd     (pd),
        .ch     (model_ch),
        .pd_ana (model_pd_ana),
        .park   (model_park)
    );

    wire [CHANNELS+1:0] outputs       = {park, pd_ana, ch};
    wire [CHANNELS+1:0] model_outputs = {model_park, model_pd_ana, model_ch};

    always #(HALF_PERIOD) clk = ~clk;

    // ========================================================================
    // Stimulus
    // ========================================================================
    // Every input change falls on an odd picosecond and every clock edge on an
    // even one, so no input ever changes on an edge, and the samples taken
    // half a picosecond off an edge never coincide with a change either.

    int unsigned select_rate;
    int unsigned pd_rate;
    int unsigned reset_rate;
    int unsigned changes;

    function automatic int unsigned draw(input int unsigned limit);
        draw = $unsigned($random(seed)) % limit;
    endfunction

    task automatic new_profile;
        case (draw(4))
            0: select_rate = 100;
            1: select_rate = 50;
            2: select_rate = 20;
            default: select_rate = 5;
        endcase
        case (draw(3))
            0: pd_rate = 50;
            1: pd_rate = 10;
            default: pd_rate = 2;
        endcase
        case (draw(3))
            0: reset_rate = 0;
            1: reset_rate = 1;
            default: reset_rate = 5;
        endcase
    endtask

    task automatic next_inputs;
        if (changes % SEGMENT == 0)
            new_profile();
        changes++;

        if (draw(100) < select_rate)
            select = WIDTH'(draw(CHANNELS));
        if (draw(100) < pd_rate)
            pd = !pd;
        if (!rst_n)
            rst_n = draw(2);
        else if (draw(100) < reset_rate)
            rst_n = 1'b0;
    endtask

    initial begin
        #0.0001;
        changes = 0;
        select  = WIDTH'(draw(CHANNELS));
        pd      = draw(2);

        // power-up reset, flip-flops unknown until here
        #3.0009 rst_n = 1'b0;
        #42.0 rst_n = 1'b1;

        // one change a cycle, a picosecond after the edge
        repeat (fast_cycles) begin
            @(posedge clk);
            #0.001 next_inputs();
        end

        // changes at random times, up to several in a cycle
        forever begin
            if (draw(2))
                #(0.002 * (1 + draw(1000))) next_inputs();
            else
                #(0.002 * (1 + draw(30000))) next_inputs();
        end
    end

    // ========================================================================
    // Checkers
    // ========================================================================

    logic                checking           = 1'b0;
    logic                reset_seen         = 1'b0;
    logic                closed_since_reset = 1'b0;
    logic [CHANNELS+1:0] previous;
    logic [WIDTH-1:0]    edge_select;
    logic                edge_pd;
    logic                edge_rst_n;
    logic [CHANNELS-1:0] last_closed        = '0;
    logic [CHANNELS-1:0] ever_closed        = '0;
    logic [WIDTH-1:0]    steady_select;
    int unsigned         steady_edges       = 0;

    int unsigned cycles               = 0;
    int unsigned model_mismatch       = 0;
    int unsigned one_hot              = 0;
    int unsigned break_before_make    = 0;
    int unsigned break_length         = 0;
    int unsigned power_down_order     = 0;
    int unsigned wake_up_order        = 0;
    int unsigned park_state           = 0;
    int unsigned reset_state          = 0;
    int unsigned unknown_outputs      = 0;
    int unsigned channel_changes      = 0;
    int unsigned changes_powered_down = 0;
    int unsigned power_downs          = 0;
    int unsigned wake_ups             = 0;
    int unsigned park_releases        = 0;
    int unsigned resets               = 0;

    function automatic logic [CHANNELS-1:0] closed(input logic [CHANNELS+1:0] value);
        for (int i = 0; i < CHANNELS; i++)
            closed[i] = (value[i] === 1'b1);
    endfunction

    function automatic int unsigned closed_count(input logic [CHANNELS+1:0] value);
        closed_count = 0;
        for (int i = 0; i < CHANNELS; i++)
            closed_count += (value[i] === 1'b1);
    endfunction

    function automatic logic [CHANNELS-1:0] one_channel(input logic [WIDTH-1:0] index);
        return CHANNELS'(1) << index;
    endfunction

    task automatic report(input string name, input int unsigned count, input string detail);
        if (count <= REPORT_LIMIT)
            $display("FAIL %s at %0.4f ns: %s", name, $realtime, detail);
    endtask

    function automatic string state(input logic [CHANNELS+1:0] value);
        return $sformatf("ch=%b pd_ana=%b park=%b",
                         value[CHANNELS-1:0], value[PD_ANA], value[PARK]);
    endfunction

    task automatic count_unknown(input logic [CHANNELS+1:0] value);
        if ((^value) === 1'bx)
            unknown_outputs++;
    endtask

    task automatic check_reset(input logic [CHANNELS+1:0] value);
        if (value !== RESET_STATE) begin
            reset_state++;
            report("reset_state", reset_state, $sformatf("%s while rst_n is low", state(value)));
        end
    endtask

    task automatic check_model(input logic [CHANNELS+1:0] value, input string when);
        if (value !== model_outputs) begin
            model_mismatch++;
            report("model_mismatch", model_mismatch,
                   $sformatf("%s %s, model %s", state(value), when, state(model_outputs)));
        end
    endtask

    // asynchronous reset
    always @(negedge rst_n) begin
        checking           = 1'b1;
        reset_seen         = 1'b1;
        closed_since_reset = 1'b0;
        resets++;
        #(GUARD);
        count_unknown(outputs);
        check_reset(outputs);
    end

    // just before each rising edge
    // The outputs come from registers alone, so they must still hold the
    // model's values here, half a cycle or more after the last change of an
    // input.
    initial begin
        #(HALF_PERIOD - GUARD);
        forever begin
            if (checking) begin
                previous    = outputs;
                edge_select = select;
                edge_pd     = pd;
                edge_rst_n  = rst_n;
                count_unknown(previous);
                check_model(previous, "before the edge");
                if (!rst_n)
                    check_reset(previous);
            end
            #(2.0 * HALF_PERIOD);
        end
    end

    // just after each rising edge
    initial begin
        #(HALF_PERIOD + GUARD);
        forever begin
            if (checking)
                check_edge();
            if (cycles == cycles_asked)
                finish_run();
            #(2.0 * HALF_PERIOD);
        end
    end

    task automatic check_edge;
        logic [CHANNELS+1:0] present    = outputs;
        logic [CHANNELS-1:0] now_closed = closed(present);
        logic [CHANNELS-1:0] was_closed = closed(previous);
        logic                kept       = (was_closed != one_channel(edge_select))
                                       || (now_closed == was_closed);

        cycles++;
        count_unknown(present);

        // reference model
        check_model(present, "after the edge");

        // one channel at most
        if (closed_count(present) > 1) begin
            one_hot++;
            report("one_hot", one_hot, state(present));
        end

        // break-before-make
        if (was_closed != '0 && now_closed != '0 && was_closed != now_closed) begin
            break_before_make++;
            report("break_before_make", break_before_make,
                   $sformatf("ch=%b straight after ch=%b", now_closed, was_closed));
        end
        if (now_closed != '0) begin
            if (last_closed != '0 && now_closed != last_closed) begin
                channel_changes++;
                changes_powered_down += (present[PD_ANA] === 1'b1);
            end
            last_closed  = now_closed;
            ever_closed |= now_closed;
        end

        // break length
        // Three edges on one select close that channel from any state out of
        // reset, so only reset keeps every channel open for longer.
        if (!edge_rst_n) begin
            steady_edges = 0;
        end else if (reset_seen || steady_edges == 0 || edge_select != steady_select) begin
            steady_edges  = 1;
            steady_select = edge_select;
        end else begin
            steady_edges++;
        end
        if (steady_edges >= 3 && now_closed != one_channel(steady_select)) begin
            break_length++;
            report("break_length", break_length,
                   $sformatf("ch=%b after %0d edges on select %0d",
                             now_closed, steady_edges, steady_select));
        end

        // power-down order
        if (edge_rst_n && edge_pd) begin
            if (previous[PD_ANA] === 1'b0)
                power_downs++;
            if (present[PD_ANA] !== 1'b1 || !kept) begin
                power_down_order++;
                report("power_down_order", power_down_order,
                       $sformatf("%s at an edge that saw pd high, before it %s",
                                 state(present), state(previous)));
            end
        end

        // wake-up order
        if (edge_rst_n && !edge_pd && previous[PD_ANA] === 1'b1) begin
            wake_ups++;
            if (present[PD_ANA] !== 1'b0 || !kept) begin
                wake_up_order++;
                report("wake_up_order", wake_up_order,
                       $sformatf("%s at the first edge out of power-down, before it %s",
                                 state(present), state(previous)));
            end
        end

        // park
        if (rst_n && now_closed != '0 && !closed_since_reset) begin
            closed_since_reset = 1'b1;
            park_releases++;
        end
        if (present[PARK] !== !closed_since_reset) begin
            park_state++;
            report("park_state", park_state,
                   $sformatf("%s, a channel %s closed since reset", state(present),
                             closed_since_reset ? "has" : "has not"));
        end

        // reset state
        if (!rst_n)
            check_reset(present);
        reset_seen = 1'b0;
    endtask

    // ========================================================================
    // Summary
    // ========================================================================

    task automatic finish_run;
        int unsigned failures;
        failures = model_mismatch + one_hot + break_before_make + break_length
                 + power_down_order + wake_up_order + park_state + reset_state;
        $display("ctrl_bench summary begin");
        $display("seed                 = %0d", seed_asked);
        $display("channels             = %0d", CHANNELS);
        $display("cycles               = %0d", cycles);
        $display("fast_cycles          = %0d", fast_cycles);
        $display("model_mismatch       = %0d", model_mismatch);
        $display("one_hot              = %0d", one_hot);
        $display("break_before_make    = %0d", break_before_make);
        $display("break_length         = %0d", break_length);
        $display("power_down_order     = %0d", power_down_order);
        $display("wake_up_order        = %0d", wake_up_order);
        $display("park_state           = %0d", park_state);
        $display("reset_state          = %0d", reset_state);
        $display("failures             = %0d", failures);
        $display("unknown_outputs      = %0d", unknown_outputs);
        $display("channel_changes      = %0d", channel_changes);
        $display("changes_powered_down = %0d", changes_powered_down);
        $display("channels_closed      = %0d", $countones(ever_closed));
        $display("power_downs          = %0d", power_downs);
        $display("wake_ups             = %0d", wake_ups);
        $display("park_releases        = %0d", park_releases);
        $display("resets               = %0d", resets);
        $display("ctrl_bench summary end");
        $finish;
    endtask

endmodule
