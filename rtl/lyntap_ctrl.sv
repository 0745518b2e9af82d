// ----------------------------------------------------------------------------
// lyntap_ctrl.sv  channel select and power-down control
// ----------------------------------------------------------------------------

module lyntap_ctrl #(
    parameter int CHANNELS = 4
) (
    input  logic                        clk,
    input  logic                        rst_n,
    input  logic [$clog2(CHANNELS)-1:0] sel,
    input  logic                        pd,
    output logic [CHANNELS-1:0]         ch,
    output logic                        pd_ana,
    output logic                        park
);

    localparam int WIDTH = $clog2(CHANNELS);

    logic [WIDTH-1:0] code;
    logic [WIDTH-1:0] code_next;
    logic             enable;
    logic             enable_next;
    logic             pd_ana_next;
    logic             park_next;
    logic             wake;
    logic             gated_clk;

    // next state
    // The code loads only at an edge where the registered enable is already
    // low, and the enable rises only once the code equals the select, so the
    // code never changes while a switch can be closed. A change of channel
    // therefore opens every switch for two clock cycles, not one. pd reaches
    // pd_ana alone and leaves the channel as it is.
    assign code_next   = enable ? code : sel;
    assign enable_next = (code == sel);
    assign pd_ana_next = pd;
    assign park_next   = park && !enable_next;

    // clock gate
    // The registers see a clock edge only while the next state differs from
    // the present one, so a static input costs the gate's own clock load only.
    assign wake = (code_next != code) || (enable_next != enable)
               || (pd_ana_next != pd_ana) || (park_next != park);

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (wake)
    );

    // state registers
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            code   <= '0;
            enable <= 1'b0;
            pd_ana <= 1'b1;
            park   <= 1'b1;
        end else begin
            code   <= code_next;
            enable <= enable_next;
            pd_ana <= pd_ana_next;
            park   <= park_next;
        end
    end

    // channel decode
    always_comb begin
        for (int k = 0; k < CHANNELS; k++)
            ch[k] = enable && (code == WIDTH'(k));
    end

endmodule
