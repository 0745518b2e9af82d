// ----------------------------------------------------------------------------
// lyntap_ctrl_model.sv  cycle-level reference model of the control
// ----------------------------------------------------------------------------

module lyntap_ctrl_model #(
    parameter int CHANNELS = 4
) (
    input  logic                        clk,
    input  logic                        rst_n,
    input  logic [$clog2(CHANNELS)-1:0] select,
    input  logic                        pd,
    output logic [CHANNELS-1:0]         ch,
    output logic                        pd_ana,
    output logic                        park
);

    logic [$clog2(CHANNELS)-1:0] code;
    logic                        enable;

    // registered state
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code   <= '0;
            enable <= 1'b0;
            pd_ana <= 1'b1;
            park   <= 1'b1;
        end else begin
            pd_ana <= pd;
            if (enable) begin
                if (select != code)
                    enable <= 1'b0;
            end else if (select == code) begin
                enable <= 1'b1;
                park   <= 1'b0;
            end else begin
                code <= select;
            end
        end
    end

    // channel decode
    assign ch = enable ? (CHANNELS'(1) << code) : '0;

endmodule
