// ----------------------------------------------------------------------------
// lyntap_ctrl_model.sv  cycle-level reference model of the control
// ----------------------------------------------------------------------------

module lyntap_ctrl_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] select,
    input  logic       pd,
    output logic [3:0] ch,
    output logic       pd_ana
);

    logic [1:0] code;
    logic       enable;

    // registered state
    // Reset leaves the code unknown on purpose, because only the enable and
    // pd_ana are defined by reset and the first edge out of reset loads the
    // code before the enable can rise.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code   <= 2'bxx;
            enable <= 1'b0;
            pd_ana <= 1'b1;
        end else if (pd) begin
            enable <= 1'b0;
            pd_ana <= 1'b1;
            if (!enable)
                code <= select;
        end else if (pd_ana) begin
            enable <= 1'b0;
            pd_ana <= 1'b0;
            if (!enable)
                code <= select;
        end else if (enable) begin
            if (select != code)
                enable <= 1'b0;
        end else begin
            code   <= select;
            enable <= (code == select);
        end
    end

    // channel decode
    assign ch = enable ? (4'b0001 << code) : 4'b0000;

endmodule
