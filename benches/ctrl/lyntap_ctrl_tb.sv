// ----------------------------------------------------------------------------
// lyntap_ctrl_tb.sv  self-checking testbench of the control logic
// ----------------------------------------------------------------------------

`timescale 1ns / 100fs

module lyntap_ctrl_tb;

    localparam real HALF_PERIOD  = 10.0;     // ns, 50 MHz clock
    localparam real GUARD        = 0.0005;   // ns, samples this far from an edge
    localparam int  SEGMENT      = 200;      // changes between new input profiles
    localparam int  REPORT_LIMIT = 5;        // failures printed for each checker

    localparam logic [4:0] OPEN_POWERED_DOWN = 5'b1_0000;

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

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic sel0  = 1'b0;
    logic sel1  = 1'b0;
    logic pd    = 1'b0;

    logic ch0, ch1, ch2, ch3, pd_ana;
    logic [3:0] model_ch;
    logic       model_pd_ana;

    lyntap_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .sel0   (sel0),
        .sel1   (sel1),
        .pd     (pd),
        .ch0    (ch0),
        .ch1    (ch1),
        .ch2    (ch2),
        .ch3    (ch3),
        .pd_ana (pd_ana)
    );

    lyntap_ctrl_model model (
        .clk    (clk),
        .rst_n  (rst_n),
        .select ({sel1, sel0}),
        .pd     (pd),
        .ch     (model_ch),
        .pd_ana (model_pd_ana)
    );

    wire [4:0] outputs       = {pd_ana, ch3, ch2, ch1, ch0};
    wire [4:0] model_outputs = {model_pd_ana, model_ch};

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
            {sel1, sel0} = 2'(draw(4));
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
        {sel1, sel0} = 2'(draw(4));
        pd = draw(2);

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

    logic        checking   = 1'b0;
    logic        reset_seen = 1'b0;
    logic [4:0]  previous;
    logic [1:0]  edge_select;
    logic        edge_pd;
    logic        edge_rst_n;
    logic        wake_pending = 1'b0;
    logic [1:0]  wake_select;
    logic [3:0]  last_closed  = 4'b0000;

    int unsigned cycles            = 0;
    int unsigned model_mismatch    = 0;
    int unsigned one_hot           = 0;
    int unsigned break_before_make = 0;
    int unsigned power_down_order  = 0;
    int unsigned wake_up_order     = 0;
    int unsigned reset_state       = 0;
    int unsigned unknown_outputs   = 0;
    int unsigned channel_changes   = 0;
    int unsigned power_downs       = 0;
    int unsigned wake_ups          = 0;
    int unsigned resets            = 0;

    function automatic logic [3:0] closed(input logic [4:0] value);
        for (int i = 0; i < 4; i++)
            closed[i] = (value[i] === 1'b1);
    endfunction

    function automatic int unsigned closed_count(input logic [4:0] value);
        closed_count = 0;
        for (int i = 0; i < 4; i++)
            closed_count += (value[i] === 1'b1);
    endfunction

    task automatic report(input string name, input int unsigned count, input string detail);
        if (count <= REPORT_LIMIT)
            $display("FAIL %s at %0.4f ns: %s", name, $realtime, detail);
    endtask

    function automatic string state(input logic [4:0] value);
        return $sformatf("ch=%b pd_ana=%b", value[3:0], value[4]);
    endfunction

    task automatic count_unknown(input logic [4:0] value);
        if ((^value) === 1'bx)
            unknown_outputs++;
    endtask

    task automatic check_reset(input logic [4:0] value);
        if (value !== OPEN_POWERED_DOWN) begin
            reset_state++;
            report("reset_state", reset_state, $sformatf("%s while rst_n is low", state(value)));
        end
    endtask

    // asynchronous reset
    always @(negedge rst_n) begin
        checking   = 1'b1;
        reset_seen = 1'b1;
        resets++;
        #(GUARD);
        count_unknown(outputs);
        check_reset(outputs);
    end

    // just before each rising edge
    initial begin
        #(HALF_PERIOD - GUARD);
        forever begin
            if (checking) begin
                previous    = outputs;
                edge_select = {sel1, sel0};
                edge_pd     = pd;
                edge_rst_n  = rst_n;
                count_unknown(previous);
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
        logic [4:0] present = outputs;
        logic [3:0] now_closed = closed(present);

        cycles++;
        count_unknown(present);

        // reference model
        if (present !== model_outputs) begin
            model_mismatch++;
            report("model_mismatch", model_mismatch,
                   $sformatf("%s, model %s", state(present), state(model_outputs)));
        end

        // one channel at most
        if (closed_count(present) > 1) begin
            one_hot++;
            report("one_hot", one_hot, state(present));
        end

        // break-before-make
        if (closed(previous) != 4'b0000 && now_closed != 4'b0000 && closed(previous) != now_closed) begin
            break_before_make++;
            report("break_before_make", break_before_make,
                   $sformatf("ch=%b straight after ch=%b", now_closed, closed(previous)));
        end
        if (now_closed != 4'b0000) begin
            if (last_closed != 4'b0000 && now_closed != last_closed)
                channel_changes++;
            last_closed = now_closed;
        end

        // power-down order
        if (edge_rst_n && edge_pd) begin
            if (previous[4] === 1'b0)
                power_downs++;
            if (present !== OPEN_POWERED_DOWN) begin
                power_down_order++;
                report("power_down_order", power_down_order,
                       $sformatf("%s at the edge that saw pd high", state(present)));
            end
        end

        // wake-up order, second edge
        if (wake_pending && edge_rst_n && !reset_seen && !edge_pd && edge_select == wake_select
                && present !== {1'b0, 4'b0001 << wake_select}) begin
            wake_up_order++;
            report("wake_up_order", wake_up_order,
                   $sformatf("%s at the second edge out of power-down, select %0d",
                             state(present), wake_select));
        end
        wake_pending = 1'b0;

        // wake-up order, first edge
        if (edge_rst_n && !edge_pd && previous[4] === 1'b1) begin
            wake_ups++;
            wake_pending = 1'b1;
            wake_select  = edge_select;
            if (present !== 5'b0_0000) begin
                wake_up_order++;
                report("wake_up_order", wake_up_order,
                       $sformatf("%s at the first edge out of power-down", state(present)));
            end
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
        failures = model_mismatch + one_hot + break_before_make
                 + power_down_order + wake_up_order + reset_state;
        $display("ctrl_bench summary begin");
        $display("seed              = %0d", seed_asked);
        $display("cycles            = %0d", cycles);
        $display("fast_cycles       = %0d", fast_cycles);
        $display("model_mismatch    = %0d", model_mismatch);
        $display("one_hot           = %0d", one_hot);
        $display("break_before_make = %0d", break_before_make);
        $display("power_down_order  = %0d", power_down_order);
        $display("wake_up_order     = %0d", wake_up_order);
        $display("reset_state       = %0d", reset_state);
        $display("failures          = %0d", failures);
        $display("unknown_outputs   = %0d", unknown_outputs);
        $display("channel_changes   = %0d", channel_changes);
        $display("power_downs       = %0d", power_downs);
        $display("wake_ups          = %0d", wake_ups);
        $display("resets            = %0d", resets);
        $display("ctrl_bench summary end");
        $finish;
    endtask

endmodule
