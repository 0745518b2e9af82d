// ----------------------------------------------------------------------------
// lyntap_ctrl.sv  channel select and power-down control
// ----------------------------------------------------------------------------

module lyntap_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic sel0,
    input  logic sel1,
    input  logic pd,
    output logic ch0,
    output logic ch1,
    output logic ch2,
    output logic ch3,
    output logic pd_ana
);

    logic [1:0] select;
    logic [1:0] code;
    logic [1:0] code_next;
    logic       enable;
    logic       enable_next;
    logic       pd_ana_next;
    logic       wake;
    logic       gated_clk;

    assign select = {sel1, sel0};

    // next state
    // The code loads only at an edge where the registered enable is already
    // low, and the enable rises only once the code equals the select, so the
    // code never changes while a switch can be closed. A change of channel
    // therefore opens every switch for two clock cycles, not one.
    assign code_next   = enable ? code : select;
    assign pd_ana_next = pd;
    assign enable_next = !pd && !pd_ana && (code == select);

    // clock gate
    // The registers see a clock edge only while the next state differs from
    // the present one, so a static input costs the gate's own clock load only.
    assign wake = (code_next != code) || (enable_next != enable)
               || (pd_ana_next != pd_ana);

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (wake)
    );

    // state registers
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            code   <= 2'd0;
            enable <= 1'b0;
            pd_ana <= 1'b1;
        end else begin
            code   <= code_next;
            enable <= enable_next;
            pd_ana <= pd_ana_next;
        end
    end

    // channel decode
    assign ch0 = enable && (code == 2'd0);
    assign ch1 = enable && (code == 2'd1);
    assign ch2 = enable && (code == 2'd2);
    assign ch3 = enable && (code == 2'd3);

endmodule
