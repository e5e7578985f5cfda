// small_regs: a register block for the register-map parser's test.
//
//   addr  name     access  bits
//   0x0   CTRL     rw      [0] go: write 1 to start (reads 0); [2:1] mode
//   0x1   FLAGS    r, w1c  [0] done [1] err (sticky); write 1 clears err
//   0x3   LEVEL    r       [5:0] the level
//   others         r       0
module small_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    input  logic       done,
    input  logic       set_err,
    input  logic [5:0] level,
    output logic       go,
    output logic [1:0] mode
);
    logic err_st;
    logic [1:0] flags;
    assign flags = {err_st, done};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            go     <= 1'b0;
            mode   <= 2'd2;
            err_st <= 1'b0;
        end else begin
            go <= we && addr == 4'h0 && wdata[0];
            if (we && addr == 4'h0) mode <= wdata[2:1];
            err_st <= set_err | (err_st & ~(we && addr == 4'h1 && wdata[1]));
        end
    end

    always_comb begin
        case (addr)
            4'h0:    rdata = {5'd0, mode, 1'b0};
            4'h1:    rdata = {6'd0, flags};
            4'h3:    rdata = {2'd0, level};
            default: rdata = 8'd0;
        endcase
    end
endmodule
